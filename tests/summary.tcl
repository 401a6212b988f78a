# tclsh tests/summary.tcl RESULTS TARGETS WORK CHECK/ITEM...
# Prints the gate's table (check, items, passed, failed, time), names every
# failure, the gate's work (WORK, tests/cpu.tcl: the ngspice data rows it
# simulated, the count its budget holds; beside it, as information, its CPU
# time, user + system of every process it waited for, and its wall time),
# the figures and deliverables not yet met (TARGETS, as tests/targets.tcl
# evaluated them), and ends with
# "N passed, M failed".  An expected item without a result counts as
# failed: a check that did not run has not passed; so does a target whose
# quantity could not be computed.  The verdict also goes to RESULTS/gate.verdict
# (read by `make release`).
lassign $argv resdir tfile workfile
set rows [dict create]; set order {}; set fails {}
set np 0; set nf 0
foreach ci [lrange $argv 3 end] {
    lassign [split $ci /] check item
    if {$check ni $order} { lappend order $check; dict set rows $check [list 0 0 0 0.0] }
    lassign [dict get $rows $check] n p f t
    set file [file join $resdir $check $item.res]
    if {[file exists $file]} {
        set fh [open $file]; lassign [string trim [read $fh]] st sec detail; close $fh
    } else { set st MISSING; set sec 0; set detail "no result (check did not run)" }
    incr n
    if {$st eq "PASS"} { incr p; incr np } else { incr f; incr nf; lappend fails "$check $item: $detail" }
    dict set rows $check [list $n $p $f [expr {$t + $sec}]]
}
# the targets: unmet rows are listed, rows without a value fail
set targets {}
if {[file exists $tfile]} { set fh [open $tfile]; set targets [split [string trim [read $fh]] \n]; close $fh }
if {![llength $targets]} { incr nf; lappend fails "targets: no evaluated targets $tfile" }
set unmet {}
foreach r $targets {
    lassign $r name st m b unit ref
    switch -- $st {
        met     { incr np }
        unmet   { incr np; lappend unmet [format "  %-16s %10.4g %-8s bound %.4g (%s)" $name $m $unit $b $ref] }
        default { incr nf; lappend fails "target $name: not computed: $m" }
    }
}
puts ""
puts [format "%-14s %6s %7s %7s %9s" check items passed failed "time (s)"]
puts [string repeat - 47]
foreach c $order {
    lassign [dict get $rows $c] n p f t
    puts [format "%-14s %6d %7d %7d %9.1f" $c $n $p $f $t]
}
puts [format "%-14s %6d" targets [llength $targets]]
puts [string repeat - 47]
foreach l $fails { puts "FAILED  $l" }
if {[file exists $workfile]} {
    set fh [open $workfile]; set c [read $fh]; close $fh
    if {[dict exists $c rows]} {
        puts [format "gate work: %d ngspice data rows (accepted time points) in %d analyses of %d runs" [dict get $c rows] [dict get $c analyses] [dict get $c runs]]
    }
    puts [format "gate time: %.1f CPU-minutes (user + system), %.1f minutes wall (information: both vary with the machine's load)" [expr {[dict get $c cpu]/60.0}] [expr {[dict get $c wall]/60.0}]]
}
puts "figures not yet met:[expr {[llength $unmet] ? "" : " none"}]"
foreach l $unmet { puts $l }
puts "$np passed, $nf failed"
set fh [open [file join $resdir gate.verdict] w]; puts $fh [list passed $np failed $nf unmet [llength $unmet]]; close $fh
exit [expr {$nf > 0}]
