# tclsh tests/run.tcl RESULTS CHECK ITEM [--expect-fail REASON | --expect-undecided [REASON]] -- COMMAND...
# Runs one checker and records one of three outcomes with its wall time:
#   PASS       the checker ran and found nothing: its last line "PASS ...", exit 0
#   FAIL       it ran and found a fault: its last line "FAIL ...", exit 1
#   UNDECIDED  it could not decide: its last line "UNDECIDED ..." (a missing
#              tool, file or section, an unparsed line), or no verdict line,
#              output after the verdict (a crash after it), an exit status
#              that is not the verdict's, a signal, a command not found.
# A planted fault (--expect-fail REASON) is recorded PASS only when the
# checker fails and its verdict matches REASON (a regular expression): a
# FAIL for another reason is FAIL, an undecided checker is UNDECIDED.  A
# removed or garbled input (--expect-undecided) is recorded PASS only when
# the checker could not decide (and its verdict matches REASON, if given:
# it names the damaged input).  The command and the ORV_* environment go
# beside the result (ITEM.cmd), for tests/inputfault.tcl to run it again on
# a damaged input.  Exits 0 once an outcome is recorded.
source [file join [file dirname [file normalize [info script]]] result.tcl]
set i [lsearch -exact $argv --]
if {$i < 3} { puts stderr "usage: tclsh tests/run.tcl RESULTS CHECK ITEM \[--expect-fail REASON | --expect-undecided\] -- COMMAND..."; exit 2 }
set opts [lrange $argv 3 [expr {$i-1}]]
lassign $argv resdir check item
set cmd [lrange $argv [expr {$i+1}] end]
set mode plain; set reason ""
switch -- [lindex $opts 0] {
    ""                 { if {[llength $opts]} { set mode bad } }
    --expect-fail      { set mode fault; set reason [lindex $opts 1]; if {[llength $opts] != 2 || $reason in {"" -}} { set mode bad } }
    --expect-undecided { set mode undecided; set reason [lindex $opts 1]; if {[llength $opts] > 2} { set mode bad } }
    default            { set mode bad }
}
if {$mode eq "bad"} { puts stderr "orvane: $check $item: bad options '$opts' (a fault names the reason it must fail for)"; exit 2 }
if {![llength $cmd]} { puts stderr "orvane: $check $item: no command"; exit 2 }
set env_used [dict create]
foreach k [lsort [array names ::env ORV_*]] { dict set env_used $k $::env($k) }
result_cmd $resdir $check $item [list env $env_used cmd $cmd]

set t0 [clock milliseconds]
set rc [catch {exec {*}$cmd 2>@1} out eo]
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
# the checker's exit: 0, its status, or how it ended otherwise
set status 0
if {$rc} {
    set ec [dict get $eo -errorcode]
    switch -- [lindex $ec 0] {
        CHILDSTATUS { set status [lindex $ec 2] }
        CHILDKILLED { set status "killed by [lindex $ec 2]" }
        default     { set status "not run: $out"; set out "" }
    }
    # (exec's own note of the exit, after the checker's output)
    regsub {\n?(child process exited abnormally|child killed: [^\n]*|child suspended: [^\n]*)$} $out {} out
}
# the verdict: the last line that is not empty, and nothing after it
set lines [lsearch -all -inline -not -regexp [split $out \n] {^\s*$}]
set last [string trimright [lindex $lines end]]
set verdict ""; set detail ""
if {[regexp {^(PASS|FAIL|UNDECIDED)\M\s*(.*)$} $last -> verdict detail]} {
    set want [dict get {PASS 0 FAIL 1 UNDECIDED 2} $verdict]
    if {$verdict ne "UNDECIDED" && $status ne $want} {
        set detail "$verdict line, but the checker's exit was $status: $detail"
        set verdict UNDECIDED
    }
} else {
    set prior [lsearch -inline -regexp -all $lines {^(PASS|FAIL|UNDECIDED)\M}]
    set detail [expr {[llength $prior] ? "output after its verdict '[string range [lindex $prior end] 0 80]': " : "no verdict: "}]
    append detail "[string range $last 0 160] (exit $status)"
    set verdict UNDECIDED
}
if {$verdict eq "UNDECIDED" && $mode ne "undecided"} {
    puts stderr "orvane: $check $item: could not decide:\n$out"
}
switch -- $mode {
    plain { set st $verdict }
    fault {
        switch -- $verdict {
            PASS      { set st FAIL; set detail "NOT caught: $detail" }
            UNDECIDED { set st UNDECIDED }
            FAIL {
                if {[catch {regexp -- $reason $detail} hit]} { set st UNDECIDED; set detail "reason '$reason' is no regular expression" } \
                elseif {$hit} { set st PASS; set detail "caught: $detail" } \
                else { set st FAIL; set detail "caught for another reason than '$reason': $detail" }
            }
        }
    }
    undecided {
        if {$verdict ne "UNDECIDED"} { set st FAIL; set detail "decided ($verdict) on a removed or garbled input: $detail" } \
        elseif {$reason ne "" && ![regexp -- $reason $detail]} { set st FAIL; set detail "undecided, but not naming '$reason': $detail" } \
        else { set st PASS; set detail "could not decide, as it must: $detail" }
    }
}
result $resdir $check $item $st $dt $detail [list exit $status verdict [string range $last 0 300]]
puts [format "orvane: %-5s %-12s %-28s %5.1f s  %s" [dict get {PASS ok FAIL FAIL UNDECIDED UNDEC} $st] $check $item $dt $detail]
