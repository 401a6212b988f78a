# tclsh views/char.tcl CELL CORNER BUILD OUT
# Characterizes one extracted cell at one corner for its Liberty view, with
# ngspice in batch.  Per timing arc (orv::char_arcs: one sensitizing
# condition of each sense per input and output) and per output load of the
# kit's table indices, one deck holds seven copies of the cell, one per
# input slew; the related input ramps up and then down, the others are
# static.  Measured per copy: 50 % delay, 20-80 % output transition, energy
# from the copy's own supply (internal power = that less the load's share),
# and on the fastest ramp the charge into the input (pin capacitance).  A
# last deck settles every input vector (leakage per state).  Writes OUT.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen orv.tcl]
source [file join $root cells functions.tcl]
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
    lassign [orv::char_arcs $f] arcs groups
    set head [list "* orvane characterization: $cell at $corner" \
        ".lib cornerMOSlv.lib [dict get $cn lib]" ".include [dict get $dut pex]" \
        ".temp [dict get $cn temp]" "Vhi vhi 0 $vdd"]
    set results {}
    set ai 0
    foreach a $arcs {
        lassign $a x o sense cond
        incr ai
        set tab [dict create]
        set cin 0
        # one deck per output load (the seven slews side by side): a small
        # load needs a short window, so the slow copies do not hold up the fast
        # the first window holds the slowest ramp; the next ones follow the
        # settling time measured so far, extrapolated linearly in the load
        set win [expr {[lindex $SLEWS end] / 0.6 * 1e-9 + 2e-9}]
        set hist {}
        foreach c $LOADS {
            if {[llength $hist] == 1} { set win [expr {2.0 * [lindex $hist 0 1]}] }
            if {[llength $hist] >= 2} {
                lassign [lindex $hist end-1] ca sa; lassign [lindex $hist end] cb sb
                set win [expr {1.3 * ($sb + ($sb - $sa) / ($cb - $ca) * ($c - $cb))}]
            }
            set col [orv::char_column $dut $head $run "$ai.[lsearch $LOADS $c]" $x $o $sense $cond $c $win $vdd]
            lassign $col ctab win span q
            lappend hist [list $c $span]
            dict for {k v} $ctab { dict set tab $k [concat [expr {[dict exists $tab $k] ? [dict get $tab $k] : {}}] [list $v]] }
            if {$c == [lindex $LOADS 0]} { set cin [expr {$q / $vdd * 1e12}] }
        }
        lappend results [dict create from $x to $o sense $sense cond $cond \
            conds [lindex $groups [lsearch -exact -index 0 $groups [list $x $o $sense]] 1] tables $tab cin $cin]
        puts "orvane: char $cell $corner arc $x->$o $sense ([llength $SLEWS]x[llength $LOADS], last window [format %.0f [expr {$win*1e9}]] ns)"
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
    puts [format "orvane: characterized %s at %s: %d arcs in %.1f s" $cell $corner [llength $arcs] [dict get $res seconds]]
} err]} {
    catch {file delete -force $out.tmp}
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: char $cell $corner: $err\n$::errorInfo"}]
    exit 1
}
