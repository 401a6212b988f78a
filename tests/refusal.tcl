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
# for the reason it was planted for.
set i [lsearch -exact $argv --]
if {$i < 0} { puts stderr "orvane: refusal: no -- before the command"; exit 2 }
set opts [lrange $argv 0 [expr {$i - 1}]]; set cmd [lrange $argv [expr {$i + 1}] end]
set want ""; set says ""
if {[dict exists $opts --rows]} { set want [lsort [dict get $opts --rows]] }
if {[dict exists $opts --says]} { set says [dict get $opts --says] }
if {[dict exists $opts --open]} {
    set ex [dict get $opts --except]
    set fh [open [dict get $opts --open]]; set rows [split [string trim [read $fh]] \n]; close $fh
    set open [lmap r $rows {expr {[lindex $r 1] ne "met" ? [lindex $r 0] : [continue]}}]
    if {$ex ni $open} { puts "PASS $ex is met in this run: nothing was planted"; exit 0 }
    set want [lsort [lsearch -all -inline -not -exact $open $ex]]
}
catch {exec {*}$cmd 2>@1} out
set last ""
foreach l [split $out \n] { if {[regexp {^(PASS|FAIL)\M} $l]} { set last $l } }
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
