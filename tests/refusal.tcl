# tclsh tests/refusal.tcl [--rows ROWS] [--open EVAL --except ROW] [--says TEXT] -- COMMAND...
# A release that must be refused for one reason.  Runs COMMAND
# (views/release.tcl) and prints FAIL "refused for ..." only when its
# verdict is a refusal for that reason:
#   --rows ROWS      the open targets it names are exactly ROWS
#   --open EVAL --except ROW   they are exactly the rows EVAL (this run's
#                    targets, tests/targets.tcl) leaves open but ROW, which
#                    EVAL must leave open (else nothing was planted)
#   --says TEXT      its reason holds TEXT
# Anything else (released, refused for another reason) prints PASS, so that
# run with tests/run.tcl --expect-fail a planted fault counts as caught only
# for the reason it was planted for.  UNDECIDED when the release could not
# decide (its verdict UNDECIDED, no verdict as its last line, output after
# it, an exit status not its verdict's), or when EVAL is missing, empty,
# cut short or holds a line that is not a row of tests/targets.tcl.
source [file join [file dirname [file normalize [info script]]] checker.tcl]
set i [lsearch -exact $argv --]
if {$i < 0} { undecided "usage: refusal.tcl \[--rows ROWS\] \[--open EVAL --except ROW\] \[--says TEXT\] -- COMMAND... (no --)" }
set opts [lrange $argv 0 [expr {$i - 1}]]; set cmd [lrange $argv [expr {$i + 1}] end]
if {[llength $opts] % 2 || ![llength $cmd]} { undecided "usage: refusal.tcl \[--rows ROWS\] \[--open EVAL --except ROW\] \[--says TEXT\] -- COMMAND..." }
dict for {k -} $opts { if {$k ni {--rows --open --except --says}} { undecided "refusal: unknown option $k" } }
if {[dict exists $opts --open] != [dict exists $opts --except]} { undecided "refusal: --open and --except go together" }
set want ""; set says ""
if {[dict exists $opts --rows]} { set want [lsort [dict get $opts --rows]] }
if {[dict exists $opts --says]} { set says [dict get $opts --says] }
if {[dict exists $opts --open]} {
    set ex [dict get $opts --except]
    set f [dict get $opts --open]
    set t [textfile $f "targets evaluation"]
    set rows [split [string trim $t] \n]
    set n 0
    foreach r $rows {
        incr n
        if {[catch {llength $r} k] || $k != 6 || [lindex $r 1] ni {met unmet missing}} { undecided "targets evaluation $f line $n is not a row of tests/targets.tcl: '[string range $r 0 60]'" }
    }
    set open [lmap r $rows {expr {[lindex $r 1] ne "met" ? [lindex $r 0] : [continue]}}]
    if {$ex ni $open} { puts "PASS $ex is met in this run: nothing was planted"; exit 0 }
    set want [lsort [lsearch -all -inline -not -exact $open $ex]]
}
# the release's verdict, read as tests/run.tcl reads a checker's: its last
# line that is not empty, and an exit status that is the verdict's
set status 0
if {[catch {exec {*}$cmd 2>@1} out eo]} {
    set ec [dict get $eo -errorcode]
    # (Tcl's own note of the exit, after the release's output)
    regsub {\n?(child process exited abnormally|child killed: [^\n]*|child suspended: [^\n]*)$} $out {} out
    switch -- [lindex $ec 0] {
        CHILDSTATUS { set status [lindex $ec 2] }
        CHILDKILLED { undecided "the release was killed by [lindex $ec 2]" }
        default     { undecided "the release did not run: [string range $out 0 200]" }
    }
}
set last [string trimright [lindex [lsearch -all -inline -not -regexp [split $out \n] {^\s*$}] end]]
if {![regexp {^(PASS|FAIL|UNDECIDED)\M} $last -> v]} { undecided "the release gave no verdict as its last line: '[string range $last 0 200]' (exit $status)" }
if {$v eq "UNDECIDED"} { undecided "the release could not decide: [string range $last 10 300]" }
if {$status != [dict get {PASS 0 FAIL 1} $v]} { undecided "the release's $v line, but its exit $status: [string range $last 0 200]" }
if {![regexp {^FAIL release refused: (.*)$} $last -> why]} { puts "PASS not refused: [string range $last 0 200]"; exit 0 }
if {$says ne "" && [string first $says $why] < 0} { puts "PASS refused for another reason: [string range $why 0 200]"; exit 0 }
if {[dict exists $opts --rows] || [dict exists $opts --open]} {
    if {![regexp {^figures not yet met \((\d+)\): (.*)$} $why -> n names]} { puts "PASS refused for another reason: [string range $why 0 200]"; exit 0 }
    set named [lsort [split [string map {", " ,} $names] ,]]
    if {$named ne $want} {
        set miss [lmap r $want {expr {$r ni $named ? $r : [continue]}}]
        set more [lmap r $named {expr {$r ni $want ? $r : [continue]}}]
        puts "PASS refused, but not for the planted rows: [expr {[llength $miss] ? "missing [join $miss {, }]" : ""}] [expr {[llength $more] ? "naming also [join $more {, }]" : ""}]"
        exit 0
    }
    puts "FAIL refused for [llength $named] open rows: [string range [join $named {, }] 0 200]"
    exit 1
}
puts "FAIL refused: $why"
exit 1
