# tclsh tests/ledger.tcl LIB RUNDIR [--planted]
# The gate's work count counts what ngspice simulated: bench/lib.tcl, with
# its orv::ledger taken from LIB (bench/lib.tcl itself, or a damaged copy),
# runs two analyses through orv::ngspice with the ledger pointed at
# RUNDIR/ledger.txt: an operating point and a transient of an RC (a ramp
# into 1 kOhm and 1 pF, the time step left to ngspice), each transient
# point written out by wrdata.  PASS when the ledger holds one line of two
# analyses whose rows are the transient's written points plus the
# operating point's one: counted from ngspice's own output file, not from
# the log the ledger reads.  --planted (a damaged LIB): FAIL only for a
# count that differs, PASS for any other failure (not the planted reason).
lassign $argv lib run planted
proc other {msg} {
    if {$::planted eq "--planted"} { puts "PASS not a miscount: $msg" } else { puts "FAIL $msg" }
    exit 1
}
source [file join [file dirname [file dirname [file normalize [info script]]]] bench lib.tcl]
# LIB's orv::ledger over the one just read (a copy elsewhere cannot be
# sourced whole: bench/lib.tcl finds its neighbours from its own place)
set fh [open $lib]; set text [read $fh]; close $fh
set at [string first "proc orv::ledger " $text]
if {$at < 0} { other "no proc orv::ledger in $lib" }
set def ""
foreach l [split [string range $text $at end] \n] {
    append def $l \n
    if {[info complete $def]} break
}
eval $def
file delete -force $run; file mkdir $run
orv::spiceinit $run
set ::env(ORV_LEDGER) [file normalize [file join $run ledger.txt]]
set fh [open [file join $run rc.cir] w]
puts $fh [join {
    "* the ledger's check: a ramp into an RC"
    "V1 in 0 PWL(0 0 0.1n 0 0.3n 1.2)"
    "R1 in out 1k"
    "C1 out 0 1p"
    ".control"
    "set wr_singlescale"
    "set wr_vecnames"
    "op"
    "tran 10p 5n"
    "wrdata tran.txt v(out)"
    ".endc"
    ".end"
} \n]
close $fh
if {[catch {orv::ngspice $run rc.cir} err]} { other "ngspice: $err" }
set pts [llength [orv::col [orv::readwave [file join $run tran.txt]] time]]
if {![file exists $::env(ORV_LEDGER)]} { other "no ledger line for a run of $pts transient points" }
set fh [open $::env(ORV_LEDGER)]; set lines [split [string trim [read $fh]] \n]; close $fh
if {[llength $lines] != 1} { other "[llength $lines] ledger lines for one run" }
lassign [lindex $lines 0] rows n
if {$n != 2 || $rows != $pts + 1} { puts "FAIL the ledger counts $rows rows in $n analyses, ngspice wrote $pts transient points and one operating point"; exit 1 }
puts "PASS the ledger counts $rows rows in $n analyses: $pts transient points written by ngspice and one operating point"
