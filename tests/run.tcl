# tclsh tests/run.tcl RESULTS CHECK ITEM [--expect-fail] -- COMMAND...
# Runs one checker, whose last output line is "PASS ..." or "FAIL ...", and
# records the verdict with its wall time.  With --expect-fail (planted
# faults) the record is PASS only when the checker reported FAIL.  Exits 0
# once a verdict is recorded; a checker that gives none is an error.
source [file join [file dirname [file normalize [info script]]] result.tcl]
set i [lsearch -exact $argv --]
lassign [lrange $argv 0 [expr {$i-1}]] resdir check item flag
set cmd [lrange $argv [expr {$i+1}] end]
set t0 [clock milliseconds]
catch {exec {*}$cmd 2>@1} out
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
set last ""
foreach l [split $out \n] { if {[regexp {^(PASS|FAIL)\M} $l]} { set last $l } }
if {$last eq ""} {
    puts stderr "orvane: $check $item: checker gave no verdict:\n$out"
    result $resdir $check $item 0 $dt "no verdict: [lindex [split [string trim $out] \n] end]"
    exit 1
}
set ok [string match PASS* $last]
set detail [string trim [string range $last 4 end]]
if {$flag eq "--expect-fail"} {
    set detail [expr {$ok ? "NOT caught: $detail" : "caught: $detail"}]
    set ok [expr {!$ok}]
}
result $resdir $check $item $ok $dt $detail
puts [format "orvane: %-5s %-12s %-28s %5.1f s  %s" [expr {$ok ? "ok" : "FAIL"}] $check $item $dt $detail]
