# tclsh tests/summary.tcl RESULTS CHECK/ITEM...
# Prints the gate's table (check, items, passed, failed, time), names every
# failure, and ends with "N passed, M failed".  An expected item without a
# result counts as failed: a check that did not run has not passed.
set resdir [lindex $argv 0]
set rows [dict create]; set order {}; set fails {}
set np 0; set nf 0
foreach ci [lrange $argv 1 end] {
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
puts ""
puts [format "%-14s %6s %7s %7s %9s" check items passed failed "time (s)"]
puts [string repeat - 47]
foreach c $order {
    lassign [dict get $rows $c] n p f t
    puts [format "%-14s %6d %7d %7d %9.1f" $c $n $p $f $t]
}
puts [string repeat - 47]
foreach l $fails { puts "FAILED  $l" }
puts "$np passed, $nf failed"
exit [expr {$nf > 0}]
