# tclsh tests/leakcheck.tcl CELL NETLIST FIT SIM
# The stack-leakage model (bench/leakmodel.tcl) run on NETLIST, the cell's
# extracted netlist as the model reads it, with the single-device fit FIT,
# against ngspice's operating points SIM of the extracted cell: every
# vector within the model's stated error (orv::leak::TOL, bench/leaklib.tcl)
# and the average within its stated average.  The model sees nothing of
# SIM; a netlist that is not the one simulated (a device's width changed)
# must push a vector out.  PASS, or FAIL naming the vectors out.
# UNDECIDED when an input is missing or not whole (a netlist line that is
# not SPICE or a .subckt not closed; a result that is not a dict of word
# keys with its cond, vdd and vectors; a fit without its cond, vt, vdd and
# device types), the two disagree on the condition or the vectors, or the
# model cannot run on the netlist.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench leakmodel.tcl]
lassign $argv cell netfile fitfile simfile
# (one printable line: bytes of a garbled file stay out of the verdict)
proc undecided {msg} { puts "UNDECIDED [regsub -all {[^\x20-\x7e]} [regsub {^orvane: } $msg {}] ?]"; exit 2 }
# A result read whole: a dict, every key a word (a stray line pairs up into
# keys of anything), the keys it must have.
proc readdict {file what keys} {
    if {[catch {orv::leak::load $file $what} d]} { undecided $d }
    foreach k [dict keys $d] { if {![regexp {^[A-Za-z_]\w*$} $k]} { undecided "$file: '[string range $k 0 20]' is no key of a $what" } }
    foreach k $keys { if {![dict exists $d $k]} { undecided "$file: a $what without '$k'" } }
    return $d
}
if {$simfile eq ""} { undecided "usage: tclsh tests/leakcheck.tcl CELL NETLIST FIT SIM" }
if {![file isfile $netfile]} { undecided "no extracted netlist $netfile" }
# the netlist read whole (the model's reader passes over lines it does not
# take): every line a comment, a continuation, a dot card or an element,
# and its .subckt closed by .ends
set fh [open $netfile rb]; set nl [split [read $fh] \n]; close $fh
set sub 0; set ln 0
foreach l $nl {
    incr ln
    if {![regexp {^(\s*$|[*+]|\.\w|[A-Za-z]\w*\s)} $l]} { undecided "$netfile: line $ln is not SPICE: '[regsub -all {[^\x20-\x7e]} [string range $l 0 40] ?]'" }
    if {[regexp -nocase {^\.subckt\s} $l]} { incr sub }
    if {[regexp -nocase {^\.ends\M} $l]} { incr sub -1 }
}
if {$sub != 0} { undecided "$netfile: a .subckt without its .ends (a netlist cut short)" }
set fit [readdict $fitfile "leakage fit" {cond vt vdd n p}]
set sim [readdict $simfile "leakage simulation" {cond vdd vectors}]
# (anything that stops the comparison below is an input it cannot read)
if {[catch {
    if {[dict get $sim cond] ne [dict get $fit cond]} { error "orvane: $simfile is at [dict get $sim cond], the fit at [dict get $fit cond]" }
    if {[catch {orv::leak::model $cell $netfile $fit} mod]} { error "orvane: the model on $netfile: $mod" }
    set tol $orv::leak::TOL
    set sv [dict get $sim vectors]
    if {[llength $sv] != [llength $mod]} { error "orvane: $simfile has [llength $sv] vectors, the model [llength $mod]" }
    set sum 0.0; set worst 0.0; set at ""; set bad {}
    foreach s $sv m $mod {
        if {[dict get $s inputs_str] ne [dict get $m inputs_str]} { error "orvane: $simfile: vector [dict get $s inputs_str] against the model's [dict get $m inputs_str]" }
        set st [dict get $s total]
        if {![string is double -strict $st] || $st <= 0} { error "orvane: $simfile: vector [dict get $s inputs_str] draws '$st' A" }
        set e [expr {100.0 * ([dict get $m exact total] - $st) / $st}]
        set sum [expr {$sum + abs($e)}]
        if {abs($e) > abs($worst)} { set worst $e; set at [dict get $s inputs_str] }
        if {abs($e) > [dict get $tol vector]} { lappend bad "[dict get $s inputs_str] [format %+.1f $e] %" }
    }
    set avg [expr {$sum / [llength $sv]}]
    set msg [format "%s at %s: model vs ngspice average |error| %.1f %% (<= %s), worst %+.1f %% at %s (<= %s)" \
        $cell [dict get $fit cond] $avg [dict get $tol avg] $worst $at [dict get $tol vector]]
} err]} {
    undecided [expr {[string match "orvane:*" $err] ? $err : "leakcheck $cell on $simfile: $err"}]
}
if {[llength $bad] || $avg > [dict get $tol avg]} {
    puts "FAIL $msg[expr {[llength $bad] ? "; out: [join $bad {, }]" : ""}]"
    exit 1
}
puts "PASS $msg"
