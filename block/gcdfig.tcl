# tclsh block/gcdfig.tcl BUILD SET OUT
# ORFS's gcd, one run (SET ours or kit): its figures as a result dict for
# tests/cases/targets.txt, from OpenROAD-flow-scripts' metrics: routed wire
# (um), standard-cell area (um^2), total power at typ (mW), detailed-route
# iterations.  The detailed route's CPU seconds go to stderr (the build
# log), never into the dict: a run time is no limit.
lassign $argv build set out
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set logs [file join $build gcd logs ihp-sg13g2 gcd_$set base]
set d [dict create]
foreach {key file metric scale} {
    wire  5_2_route.json  detailedroute__route__wirelength       1
    area  6_report.json   finish__design__instance__area__stdcell 1
    power 6_report.json   finish__power__total                    1e3
} {
    set f [file join $logs $file]
    if {![file exists $f]} { puts "orvane: gcd ($set): no $f"; exit 1 }
    if {![regexp "\"$metric\": (\[-0-9.eE+\]+)" [slurp $f] -> v]} { puts "orvane: gcd ($set): $file has no $metric"; exit 1 }
    dict set d $key [expr {$v * $scale}]
}
set its [regexp -all -inline {"detailedroute__route__drc_errors__iter:\d+"} [slurp [file join $logs 5_2_route.json]]]
if {![llength $its]} { puts "orvane: gcd ($set): 5_2_route.json names no detailed-route iteration"; exit 1 }
dict set d iters [llength $its]
set rl [file join $logs 5_2_route.log]
if {[file exists $rl] && [regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} [slurp $rl] -> u s]} {
    puts stderr "orvane: gcd ($set): detailed route [format %.0f [expr {$u + $s}]] s CPU"
}
set fh [open $out.tmp w]; puts $fh $d; close $fh
file rename -force $out.tmp $out
