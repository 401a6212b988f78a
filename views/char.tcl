# tclsh views/char.tcl CELL CORNER BUILD OUT
# Characterizes one extracted cell at one corner for its Liberty view.
# Every arc condition (orv::char_entries: per input, every state of the
# others under which it moves an output) is simulated.  One ngspice
# process holds one copy of the cell and runs, per condition, the 49 points
# of the table (slew x load) as transients of their own, the inputs and
# loads set by `alter`: the models are read once per cell and corner, each
# point gets a window that fits its settling and a time step that follows
# its own edges.  The windows come from a probe of the fastest ramp at the
# lightest and heaviest load; a point that does not settle is run again
# with twice the window.  Measured per point: 50 % delay, 20-80 %
# transition, energy from its own supply, and the charge into each driven
# pin (capacitance, at the lightest load and every slew).  A last run
# settles every input vector (leakage: VDD x the current drawn from the
# supply pin and from the inputs held at VDD).
# ORV_CHAR_FINE=1: the reference (a ten times finer step, tighter
# tolerances) that the benchmark (make bench-char) measures against.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
source [file join $root views charlib.tcl]
lassign $argv cell corner build out
# A cell that states vectors it gets wrong (orv::levels) is not
# characterized as if it worked: its .char says why, and its Liberty
# marks it dont_use with that reason.
if {[set why [orv::notworking $cell]] ne ""} {
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]; puts $fh [dict create cell $cell corner $corner notworking $why]; close $fh
    file rename -force $out.tmp $out
    puts "orvane: char $cell $corner: not characterized, the cell does not work ($why)"
    exit 0
}

# The time step: at most WIN x the window, the rest left to the
# simulator's truncation-error control, made to see femtofarad nodes
# (chgtol: the default 10 fC exceeds the charge a 1 fF load swings) at
# twice the default strictness (trtol); the crossings between time points
# are placed on cubics (orv::char_cross).  Measured by make bench-char.
set WIN 0.05
set OPTS ".option chgtol=1e-17 trtol=2"
if {[info exists ::env(ORV_CHAR_FINE)]} { set WIN 0.005; set OPTS ".option chgtol=1e-18 reltol=1e-4 trtol=1" }

# Runs the points `runs` {{entry slew-index load window} ...} on the
# cell's circuit; returns per point the measures (orv::char_point),
# running again with twice the window the points that did not settle.
proc char_runs {dut head ins runs run tag} {
    global WIN
    set lines [orv::char_circuit $dut $head $ins]
    set done [dict create]
    set todo [lmap r $runs {list [lsearch -exact $runs $r] {*}$r}]
    for {set try 0} {[llength $todo] && $try < 7} {incr try} {
        set t "$tag.$try"
        set rs [lmap r $todo {lassign $r - e i c win; list $e $i $c $win [expr {$WIN * $win}]}]
        set fh [open [file join $run circ$t.cir] w]
        puts $fh [join [concat $lines [orv::char_control $dut $ins $rs $run $t]] \n]
        close $fh
        orv::ngspice $run circ$t.cir
        set again {}
        set n 0
        foreach r $todo {
            lassign $r ri e i c win
            set wf [file join $run wave$t.$n.txt]
            set m [orv::char_point $dut [orv::readwave $wf] $e $i $c $win]
            file delete $wf
            incr n
            if {![lindex $m 0]} { lappend again [list $ri $e $i $c [expr {2 * $win}]]; continue }
            dict set done $ri $m
        }
        set todo $again
    }
    if {[llength $todo]} {
        lassign [lindex $todo 0] ri e i c win
        error "orvane: [dict get $dut cell]: [lindex $e 0] with [join [lindex $e 1] =] does not settle at slew [lindex $::SLEWS $i] ns, $c pF in [orv::sf $win] s"
    }
    lmap i [lsort -integer [dict keys $done]] {dict get $done $i}
}

if {[catch {
    set t0 [clock milliseconds]
    set cn [orv::corner $corner]
    set vdd [dict get $cn vdd]
    set f [orv::function_of $cell]
    set fd [dict get $orv::F $f]
    set dut [orv::benchcell $cell $build]
    dict set dut vdd $vdd
    set run [file normalize $out.run]
    file delete -force $run; file mkdir $run
    orv::spiceinit $run
    set entries [orv::char_entries $f]
    set head [list "* orvane characterization: $cell at $corner" \
        ".lib cornerMOSlv.lib [dict get $cn lib]" ".include [dict get $dut pex]" \
        ".temp [dict get $cn temp]" $OPTS]
    set ramp [lmap s $SLEWS {expr {$s / 0.6 * 1e-9}}]
    set ins [dict get $fd inputs]
    # probe: every condition at the fastest ramp, lightest and heaviest
    # load (a first guess of the settling: 60 ps per fF past the ramp)
    set c0 [lindex $LOADS 0]; set c6 [lindex $LOADS end]
    set probe {}
    foreach e $entries { foreach c [list $c0 $c6] { lappend probe [list $e 0 $c [expr {[lindex $ramp 0] + 1e-9 + 60e-12 * $c * 1000}]] } }
    set settle [dict create]
    foreach r $probe m [char_runs $dut $head $ins $probe $run probe] { dict set settle [lindex $r 0] [lindex $r 2] [lindex $m 2] }
    # every point: its condition's settling interpolated in the load, plus the ramp
    set runs {}
    foreach e $entries {
        set s0 [dict get $settle $e $c0]; set s6 [dict get $settle $e $c6]
        foreach i [lsearch -all $SLEWS *] {
            set extra [expr {[lindex $ramp $i] - [lindex $ramp 0]}]
            foreach c $LOADS {
                set a [expr {($c - $c0) / ($c6 - $c0)}]
                lappend runs [list $e $i $c [expr {1.3 * ($s0 + ($s6 - $s0) * $a) + 1.5 * $extra + 0.1e-9}]]
            }
        }
    }
    set meas [dict create]
    foreach r $runs m [char_runs $dut $head $ins $runs $run pt] { dict set meas [lrange $r 0 2] $m }
    # per entry: tables by load (columns) and slew (rows); pin charges at
    # the lightest load, the largest over the slews
    set results {}
    set ntab 0
    foreach e $entries {
        lassign $e x cond outs
        set tab [dict create]
        foreach c $LOADS {
            set col [dict create]
            foreach i [lsearch -all $SLEWS *] {
                dict for {k v} [lindex [dict get $meas [list $e $i $c]] 1] { dict lappend col $k $v }
            }
            dict for {k v} $col { dict lappend tab $k $v }
        }
        set caps [dict create]
        foreach i [lsearch -all $SLEWS *] {
            dict for {p qq} [lindex [dict get $meas [list $e $i $c0]] 3] {
                dict for {d v} $qq {
                    set cp [expr {$v / $vdd * 1e12}]
                    if {![dict exists $caps $p $d] || $cp > [dict get $caps $p $d]} { dict set caps $p $d $cp }
                }
            }
        }
        incr ntab [expr {[llength [orv::char_rails $dut $outs]] / 2}]
        lappend results [dict create from $x cond $cond outs $outs tables $tab caps $caps]
        puts "orvane: char $cell $corner $x with [expr {$cond eq "" ? "-" : [join $cond =]}]: [join [lmap os $outs {lindex $os 0}] { }] ([llength $SLEWS]x[llength $LOADS])"
    }
    # leakage: every input vector, settled (DC): the power drawn from the
    # high level, the supply pin's and that of the inputs held at VDD (the
    # gate current a driver feeds, which the kit's Liberty counts too)
    set ins [dict get $fd inputs]
    set n [llength $ins]
    set d [lrange $head 0 end-1]
    set names {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        lappend names "i(vdd_$v)" "i(vhi_$v)"
        set map [dict create]
        foreach {p b} [orv::vec $ins $v] {
            dict set map $p [expr {$b ? "hi_$v" : 0}]; dict set map ${p}n [expr {$b ? 0 : "hi_$v"}]
        }
        set keep {}
        dict for {p nd} $map { if {[orv::haspin $dut $p]} { lappend keep $p $nd } }
        lappend d "Vdd_$v vdd_$v 0 $vdd" "Vhi_$v hi_$v 0 $vdd"
        lappend d "X_$v [orv::instpins $dut $keep vdd_$v l$v] [dict get $dut subckt]"
    }
    # tight tolerances: leakage currents are pA, near the default abstol
    lappend d ".option reltol=1e-6 abstol=1e-16 vntol=1e-9"
    lappend d ".control" "op" "print [join $names { }]" ".endc" ".end"
    set fh [open [file join $run leak.cir] w]; puts $fh [join $d \n]; close $fh
    set log [orv::ngspice $run leak.cir]
    set leak {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {![regexp -nocase "i\\(vdd_$v\\) = (\\S+)" $log -> iv] || ![regexp -nocase "i\\(vhi_$v\\) = (\\S+)" $log -> ih]} {
            error "orvane: $cell $corner: no leakage for vector $v"
        }
        lappend leak $v [expr {-($iv + $ih) * $vdd * 1e12}]
    }
    set res [dict create cell $cell corner $corner vdd $vdd temp [dict get $cn temp] \
        slews $SLEWS loads $LOADS entries $results leakage $leak tables $ntab \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set fh [open $out.tmp w]; puts $fh $res; close $fh
    file rename -force $out.tmp $out
    orv::tidy $run
    puts [format "orvane: characterized %s at %s: %d arc-condition tables from %d conditions in %.1f s" $cell $corner $ntab [llength $entries] [dict get $res seconds]]
} err]} {
    catch {file delete -force $out.tmp}
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: char $cell $corner: $err\n$::errorInfo"}]
    exit 1
}
