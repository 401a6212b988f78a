# tclsh tests/built.tcl CASES OUT [--planted ROW] [ORIG=COPY...]
# The counts behind the rows of deliverables not built yet (tests/targets.tcl:
# unbuilt, verdicts, keyed, techmap, unplaced), on rows that name what this
# run does build (CASES, tests/cases/built.txt): PASS when each counts 0.
# With --planted ROW (a planted fault: one item made missing in a damaged
# copy, ORIG=COPY): FAIL only when ROW alone is open and counts exactly 1,
# just past its bound of 0 (the fault caught for its reason); PASS otherwise.
set cases [lindex $argv 0]; set out [lindex $argv 1]
set planted ""; set subst {}
set rest [lrange $argv 2 end]
for {set i 0} {$i < [llength $rest]} {incr i} {
    set a [lindex $rest $i]
    if {$a eq "--planted"} { set planted [lindex $rest [incr i]] } else { lappend subst $a }
}
set here [file dirname [file normalize [info script]]]
if {[catch {exec tclsh [file join $here targets.tcl] $cases $out {*}$subst} err]} { puts "FAIL targets: $err"; exit 1 }
set fh [open $out]; set rows [split [string trim [read $fh]] \n]; close $fh
set open {}
foreach r $rows {
    lassign $r name st m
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
