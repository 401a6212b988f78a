# tclsh tests/sumcheck.tcl MODE RESULTS DIR
# The gate's summary (tests/summary.tcl) on a copy in DIR of two results of
# this run (RESULTS: lvs and klvs of orv_xor2_cmos_min), its targets
# evaluated again and its work count, one input damaged (a deliberate test
# bug):
#   remove  one result file gone
#   junk    one result file an unparsable line
#   nowork  the work file gone
# Answers as a checker, from the summary's last line "N passed, M failed,
# K undecided" and its exit status: UNDECIDED (exit 2) when it counts an
# undecided and exits non-zero, FAIL when it counts a failure, PASS when it
# passes; anything else (no such line, an exit that does not match) is an
# error of the summary, reported as FAIL.
lassign $argv mode resdir dir
set here [file dirname [file normalize [info script]]]
set items {lvs/orv_xor2_cmos_min klvs/orv_xor2_cmos_min}
file delete -force $dir; file mkdir $dir
set fh [open [file join $dir DELIBERATE-TEST-BUG.txt] w]
puts $fh "deliberate test bug: a copy of two results for the summary, $mode (tests/sumcheck.tcl)"; close $fh
foreach ci $items {
    set src [file join $resdir $ci.res]
    if {![file exists $src]} { puts "FAIL not planted: no result $src of this run"; exit 1 }
    file mkdir [file join $dir [file dirname $ci]]
    file copy -force $src [file join $dir $ci.res]
}
if {![file exists [file join $resdir gate.work]]} { puts "FAIL not planted: no gate.work in $resdir"; exit 1 }
file copy -force [file join $resdir gate.work] [file join $dir gate.work]
if {[catch {exec tclsh [file join $here targets.tcl] [file join $here cases targets.txt] [file join $dir targets.txt]} err]} { puts "FAIL not planted: targets: $err"; exit 1 }
set victim [file join $dir [lindex $items 1].res]
switch -- $mode {
    remove { file delete $victim }
    junk   {
        set fh [open $victim]; set t [read $fh]; close $fh
        set fh [open $victim w]; puts $fh "@@ deliberate test bug: an unparsable line @@\n$t"; close $fh
    }
    nowork { file delete [file join $dir gate.work] }
    default { puts "FAIL not planted: mode '$mode' is not remove, junk or nowork"; exit 1 }
}
set rc [catch {exec tclsh [file join $here summary.tcl] $dir [file join $dir targets.txt] [file join $dir gate.work] {*}$items} out]
# (exec's own note of a non-zero exit, after the summary's output)
regsub {\n?child process exited abnormally$} $out {} out
set last [lindex [split [string trim $out] \n] end]
if {![regexp {^(\d+) passed, (\d+) failed, (\d+) undecided$} $last -> np nf nu]} { puts "FAIL the summary ends '$last'"; exit 1 }
set why [join [lsearch -all -inline -regexp [split $out \n] {^UNDECIDED }] "; "]
if {$nu > 0 && $rc} { puts "UNDECIDED the summary counts $nu undecided: $why"; exit 2 }
if {$nf > 0 && $rc} { puts "FAIL the summary counts $nf failed"; exit 1 }
if {!$rc && $nf == 0 && $nu == 0} { puts "PASS the summary passes: $last"; exit 0 }
puts "FAIL the summary's exit ($rc) does not match '$last'"; exit 1
