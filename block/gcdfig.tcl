# tclsh block/gcdfig.tcl run LOGDIR OUT | report REPORT OUT
# ORFS's gcd: one run's figures as a result dict for tests/cases/targets.txt
# (wire um, area um^2, power mW, iters): routed wire, standard-cell area,
# total power at typ and detailed-route iterations.
#   run     from OpenROAD-flow-scripts' metrics of a run (LOGDIR: its
#           logs folder): the `ours` run the gate routes.  The detailed
#           route's CPU seconds go to stderr (the build log), never into
#           the dict: a run time is no limit.
#   report  from the `kit alone` column of reports/gcd.md as committed:
#           `make` writes it from its kit-only run, which the gate does not
#           repeat (it depends on the kit, the flow, block/gcd.mk and the
#           fixture alone, none of them this library)
# Prints PASS with the figures, or FAIL naming the one it cannot read.
lassign $argv mode src out
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc fail {msg} { puts "FAIL $msg"; exit 1 }
set d [dict create]
switch -- $mode {
    run {
        foreach {key file metric scale} {
            wire  5_2_route.json  detailedroute__route__wirelength       1
            area  6_report.json   finish__design__instance__area__stdcell 1
            power 6_report.json   finish__power__total                    1e3
        } {
            set f [file join $src $file]
            if {![file exists $f]} { fail "gcd: no $f" }
            if {![regexp "\"$metric\": (\[-0-9.eE+\]+)" [slurp $f] -> v]} { fail "gcd: $f has no $metric" }
            dict set d $key [expr {$v * $scale}]
        }
        set its [regexp -all -inline {"detailedroute__route__drc_errors__iter:\d+"} [slurp [file join $src 5_2_route.json]]]
        if {![llength $its]} { fail "gcd: [file join $src 5_2_route.json] names no detailed-route iteration" }
        dict set d iters [llength $its]
        set rl [file join $src 5_2_route.log]
        if {[file exists $rl] && [regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} [slurp $rl] -> u s]} {
            puts stderr "orvane: [file tail [file dirname $src]]: detailed route [format %.0f [expr {$u + $s}]] s CPU"
        }
    }
    report {
        if {![file exists $src]} { fail "gcd: no report $src" }
        set col ""
        foreach line [split [slurp $src] \n] {
            set f [lmap x [split [string trim $line |] |] {string trim $x}]
            if {[lindex $f 0] eq "figure" && [set col [lsearch -exact $f "kit alone"]] < 0} { fail "gcd: $src has no column 'kit alone'" }
            if {$col eq ""} continue
            foreach {key row re} {
                wire  "routed wire length"                                      {^([0-9.]+) um$}
                area  "standard-cell area"                                      {^([0-9.]+) um\^2$}
                power "total power (typ 1.20 V 25 C)"                           {^([0-9.]+) mW$}
                iters "detailed-route iterations (violations after the first)"  {^([0-9]+) \(}
            } {
                if {[lindex $f 0] eq $row} {
                    if {![regexp $re [lindex $f $col] -> v]} { fail "gcd: $src row '$row' reads '[lindex $f $col]'" }
                    dict set d $key $v
                }
            }
        }
        foreach key {wire area power iters} { if {![dict exists $d $key]} { fail "gcd: $src gives no kit-alone $key" } }
    }
    default { fail "gcd: mode '$mode' is not run or report" }
}
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts $fh $d; close $fh
file rename -force $out.tmp $out
puts "PASS gcd figures $d"
