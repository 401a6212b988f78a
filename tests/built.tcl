# tclsh tests/built.tcl CASES OUT [--planted ROW] [ORIG=COPY...]
# The counts behind the rows of deliverables not built yet (tests/targets.tcl:
# unbuilt, verdicts, keyed, techmap, unplaced), on rows that name what this
# run does build (CASES, tests/cases/built.txt): PASS when each counts 0,
# FAIL naming each row that does not.  With --planted ROW (a planted fault:
# one item made missing in a damaged copy, ORIG=COPY): FAIL only when ROW
# alone is open and counts exactly 1, just past its bound of 0 (the fault
# caught for its reason); PASS otherwise.  UNDECIDED when CASES is missing,
# empty or cut short or holds a line that is not a row of six fields, when
# tests/targets.tcl stops or writes OUT short of a row or with a line that
# is not a row, or when a row's count could not be computed (missing).
source [file join [file dirname [file normalize [info script]]] checker.tcl]
set cases [lindex $argv 0]; set out [lindex $argv 1]
if {[llength $argv] < 2} { undecided "usage: built.tcl CASES OUT \[--planted ROW\] \[ORIG=COPY...\]" }
set planted ""; set subst {}
set rest [lrange $argv 2 end]
for {set i 0} {$i < [llength $rest]} {incr i} {
    set a [lindex $rest $i]
    if {$a eq "--planted"} { set planted [lindex $rest [incr i]] } else { lappend subst $a }
}
# CASES read as tests/targets.tcl reads it, and whole: each line a comment
# or a row of six fields, the file ending with a newline
set text [textfile $cases cases]
set names {}; set n 0
foreach line [split $text \n] {
    incr n
    set l [string trim $line]
    if {$l eq "" || [string index $l 0] eq "#"} continue
    if {[catch {llength $l} k] || $k != 6} { undecided "cases $cases line $n is not a row of six fields: '[string range $l 0 60]'" }
    lappend names [lindex $l 0]
}
if {![llength $names]} { undecided "cases $cases has no row" }
set here [file dirname [file normalize [info script]]]
file delete -force $out
if {[catch {exec tclsh [file join $here targets.tcl] $cases $out {*}$subst} err]} { undecided "tests/targets.tcl on $cases stopped: [lindex [split $err \n] 0]" }
if {![file exists $out]} { undecided "tests/targets.tcl wrote no $out" }
set fh [open $out]; set rows [split [string trim [read $fh]] \n]; close $fh
if {[llength $rows] != [llength $names]} { undecided "$out holds [llength $rows] rows, $cases [llength $names]" }
set open {}
foreach r $rows name $names {
    if {[catch {llength $r} k] || $k != 6 || [lindex $r 0] ne $name || [lindex $r 1] ni {met unmet missing}} { undecided "$out: '[string range $r 0 60]' is not the row $name of tests/targets.tcl" }
    lassign $r - st m
    # a count that could not be computed is no count
    if {$st eq "missing"} { undecided "row $name of $cases could not be counted: $m" }
    if {$st ne "met"} { lappend open "$name ($st: $m)" }
}
if {$planted ne ""} {
    set want [lsearch -all -inline $rows "$planted *"]
    if {[llength $open] == 1 && [llength $want] == 1 && [lindex $want 0 1] eq "unmet" && [lindex $want 0 2] == 1} {
        puts "FAIL $planted alone open, counting 1"; exit 1
    }
    puts "PASS not $planted alone by one: [expr {[llength $open] ? [join $open {, }] : "every row met"}]"; exit 0
}
if {[llength $open]} { puts "FAIL [llength $open] of [llength $rows] rows open: [join $open {, }]"; exit 1 }
puts "PASS [llength $rows] rows of what this run builds, each counted 0 ([join [lmap r $rows {lindex $r 0}] {, }])"
