# tclsh views/char.tcl CELL CORNER BUILD OUT
# Characterizes one extracted cell at one corner for its Liberty view, with
# ngspice in batch.  Per input and condition of the others (orv::char_plan:
# the fewest that make every output switch in each of its senses), per
# output load of the kit's table indices and per half of the slew index,
# one deck holds a copy of the cell per input slew; the related input ramps
# up and then down, the others are static.  Measured per copy: 50 % delay, 20-80 % output transition, energy
# from the copy's own supply (internal power = that less the load's share),
# and on the fastest ramp the charge into the input (pin capacitance).  A
# last deck settles every input vector (leakage per state).  Writes OUT.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
lassign $argv cell corner build out

source [file join $root views charlib.tcl]

if {[catch {
    set t0 [clock milliseconds]
    set cn [orv::corner $corner]
    set vdd [dict get $cn vdd]
    set f [orv::function_of $cell]
    set fd [dict get $orv::F $f]
    set dut [orv::benchcell $cell $build]
    set run [file normalize $out.run]
    file delete -force $run; file mkdir $run
    orv::spiceinit $run
    lassign [orv::char_plan $f] decks groups
    set head [list "* orvane characterization: $cell at $corner" \
        ".lib cornerMOSlv.lib [dict get $cn lib]" ".include [dict get $dut pex]" \
        ".temp [dict get $cn temp]" "Vhi vhi 0 $vdd"]
    # the slews in two decks per load: the fast ramps in a short window with
    # a fine step, the slow ramps in a long one with a coarser step
    set groupsi {{0 1 2 3} {4 5 6}}
    set results {}
    set di 0
    # each group's first time step: found on the cell's first deck (a coarse
    # pass, then a fine one), reused for its other decks (same output stages)
    set tmax0 [dict create]
    foreach dk $decks {
        lassign $dk x cond outs
        incr di
        set tab [dict create]
        set cin 0
        foreach si $groupsi {
            set gi [lsearch $groupsi $si]
            # the first window holds the group's slowest ramp; the next ones
            # follow the settling measured so far, extrapolated in the load
            set win [expr {[lindex $SLEWS [lindex $si end]] / 0.6 * 1e-9 + 1e-9}]
            set hist {}
            set tmax [expr {[dict exists $tmax0 $gi] ? [dict get $tmax0 $gi] : ""}]
            set gtab [dict create]
            foreach c $LOADS {
                if {[llength $hist] == 1} { set win [expr {2.0 * [lindex $hist 0 1]}] }
                if {[llength $hist] >= 2} {
                    lassign [lindex $hist end-1] ca sa; lassign [lindex $hist end] cb sb
                    set win [expr {1.3 * ($sb + ($sb - $sa) / ($cb - $ca) * ($c - $cb))}]
                }
                lassign [orv::char_deck $dut $head $run "$di.$gi.[lsearch $LOADS $c]" $x $cond $outs $si $c $win $vdd $tmax] ctab win span q fastest
                set tmax [expr {max(1e-12, $fastest / 5.0)}]
                if {$c == [lindex $LOADS 0] && ![dict exists $tmax0 $gi]} { dict set tmax0 $gi $tmax }
                lappend hist [list $c $span]
                # per load: this group's slews
                dict for {k v} $ctab { dict lappend gtab $k $v }
                if {$c == [lindex $LOADS 0] && $gi == 0} { set cin [expr {$q / $vdd * 1e12}] }
            }
            # join the groups: per load column, the slews in order
            dict for {k cols} $gtab {
                if {![dict exists $tab $k]} { dict set tab $k [lrepeat [llength $LOADS] {}] }
                set old [dict get $tab $k]
                dict set tab $k [lmap o $old n $cols {concat $o $n}]
            }
        }
        foreach os $outs {
            lassign $os o sense
            set g [lsearch -exact -index 0 $groups [list $x $o $sense]]
            lappend results [dict create from $x to $o sense $sense cond $cond conds [lindex $groups $g 1] tables $tab cin $cin]
        }
        puts "orvane: char $cell $corner $x with [join $cond {=}]: [join [lmap os $outs {lindex $os 0}] { }] ([llength $SLEWS]x[llength $LOADS])"
    }
    # leakage: every input vector, settled (DC)
    set ins [dict get $fd inputs]
    set n [llength $ins]
    set d $head
    set names {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        lappend names "i(vdd_$v)"
        set map [dict create]
        foreach {p b} [orv::vec $ins $v] { dict set map $p [lvl $b]; dict set map ${p}n [lvl [expr {!$b}]] }
        set keep {}
        dict for {p nd} $map { if {[orv::haspin $dut $p]} { lappend keep $p $nd } }
        lappend d "Vdd_$v vdd_$v 0 $vdd"
        lappend d "X_$v [orv::instpins $dut $keep vdd_$v l$v] [dict get $dut subckt]"
    }
    # tight tolerances: leakage currents are pA, near the default abstol
    lappend d ".option reltol=1e-6 abstol=1e-16 vntol=1e-9"
    lappend d ".control" "op" "print [join $names { }]" ".endc" ".end"
    set fh [open [file join $run leak.cir] w]; puts $fh [join $d \n]; close $fh
    set log [orv::ngspice $run leak.cir]
    set leak {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {![regexp -nocase "i\\(vdd_$v\\) = (\\S+)" $log -> iv]} { error "orvane: $cell $corner: no leakage for vector $v" }
        lappend leak $v [expr {-$iv * $vdd * 1e12}]
    }
    set res [dict create cell $cell corner $corner vdd $vdd temp [dict get $cn temp] \
        slews $SLEWS loads $LOADS arcs $results leakage $leak \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set fh [open $out.tmp w]; puts $fh $res; close $fh
    file rename -force $out.tmp $out
    if {![info exists ::env(ORV_KEEP)]} { file delete -force $run }
    puts [format "orvane: characterized %s at %s: %d arcs from %d decks in %.1f s" $cell $corner [llength $results] [llength $decks] [dict get $res seconds]]
} err]} {
    catch {file delete -force $out.tmp}
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: char $cell $corner: $err\n$::errorInfo"}]
    exit 1
}
