# tclsh tests/summary.tcl RESULTS TARGETS WORK CHECK/ITEM...
# Prints the gate's table (check, items, passed, failed, undecided, time),
# names every failure and every check that could not decide, the gate's
# work (WORK, tests/cpu.tcl: the ngspice data rows it simulated, the count
# its budget holds; beside it, as information, its CPU time, user + system
# of every process it waited for, and its wall time), the figures and
# deliverables not yet met (TARGETS, as tests/targets.tcl evaluated them),
# and ends with "N passed, M failed, K undecided".  An expected item
# without a result is undecided (a check that did not run has not
# decided), so is a target whose quantity could not be computed; the gate
# passes only with M = K = 0.  The verdict also goes to RESULTS/gate.verdict
# (read by `make release`).
lassign $argv resdir tfile workfile
set rows [dict create]; set order {}; set fails {}
set np 0; set nf 0; set nu 0
foreach ci [lrange $argv 3 end] {
    lassign [split $ci /] check item
    if {$check ni $order} { lappend order $check; dict set rows $check [list 0 0 0 0 0.0] }
    lassign [dict get $rows $check] n p f u t
    set file [file join $resdir $check $item.res]
    if {[file exists $file]} {
        set fh [open $file]; set txt [read $fh]; close $fh
        if {[catch {lassign [string trim $txt] st sec detail}] || $st ni {PASS FAIL UNDECIDED} || ![string is double -strict $sec]} {
            set st UNDECIDED; set sec 0; set detail "unreadable result $file"
        }
    } else { set st UNDECIDED; set sec 0; set detail "no result (the check did not run)" }
    incr n
    switch -- $st {
        PASS    { incr p; incr np }
        FAIL    { incr f; incr nf; lappend fails "FAILED     $check $item: $detail" }
        default { incr u; incr nu; lappend fails "UNDECIDED  $check $item: $detail" }
    }
    dict set rows $check [list $n $p $f $u [expr {$t + $sec}]]
}
# the targets: unmet rows are listed, rows without a value fail
set targets {}
if {[file exists $tfile]} { set fh [open $tfile]; set targets [split [string trim [read $fh]] \n]; close $fh }
if {![llength $targets]} { incr nu; lappend fails "UNDECIDED  targets: no evaluated targets $tfile" }
set unmet {}
foreach r $targets {
    lassign $r name st m b unit ref
    switch -- $st {
        met     { incr np }
        unmet   { incr np; lappend unmet [format "  %-16s %10.4g %-8s bound %.4g (%s)" $name $m $unit $b $ref] }
        default { incr nu; lappend fails "UNDECIDED  target $name: not computed: $m" }
    }
}
puts ""
puts [format "%-14s %6s %7s %7s %9s %9s" check items passed failed undecided "time (s)"]
puts [string repeat - 57]
foreach c $order {
    lassign [dict get $rows $c] n p f u t
    puts [format "%-14s %6d %7d %7d %9d %9.1f" $c $n $p $f $u $t]
}
puts [format "%-14s %6d" targets [llength $targets]]
puts [string repeat - 57]
foreach l $fails { puts $l }
if {[file exists $workfile]} {
    set fh [open $workfile]; set c [read $fh]; close $fh
    if {[dict exists $c rows]} {
        puts [format "gate work: %d ngspice data rows (accepted time points) in %d analyses of %d runs" [dict get $c rows] [dict get $c analyses] [dict get $c runs]]
    }
    puts [format "gate time: %.1f CPU-minutes (user + system), %.1f minutes wall (information: both vary with the machine's load)" [expr {[dict get $c cpu]/60.0}] [expr {[dict get $c wall]/60.0}]]
} else { incr nu; puts "UNDECIDED  gate work: no $workfile (tests/cpu.tcl did not count it)" }
puts "figures not yet met:[expr {[llength $unmet] ? "" : " none"}]"
foreach l $unmet { puts $l }
puts "$np passed, $nf failed, $nu undecided"
set fh [open [file join $resdir gate.verdict] w]; puts $fh [list passed $np failed $nf undecided $nu unmet [llength $unmet]]; close $fh
exit [expr {$nf + $nu > 0}]
