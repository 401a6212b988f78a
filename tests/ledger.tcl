# tclsh tests/ledger.tcl LIB RUNDIR [--planted]
# The gate's work count counts what ngspice simulated: bench/lib.tcl, with
# its orv::ledger taken from LIB (bench/lib.tcl itself, or a damaged copy),
# runs two analyses through orv::ngspice with the ledger pointed at
# RUNDIR/ledger.txt: an operating point and a transient of an RC (a ramp
# into 1 kOhm and 1 pF, the time step left to ngspice), each transient
# point written out by wrdata.  PASS when the ledger holds one line of two
# analyses whose rows are the transient's written points plus the
# operating point's one: counted from ngspice's own output file, not from
# the log the ledger reads; FAIL for a count that differs, a ledger line
# missing, several or not two counts.  --planted (a damaged LIB): FAIL only
# for a count that differs, PASS for any other fault (not the planted
# reason).  UNDECIDED when LIB is missing or empty, is not bench/lib.tcl
# outside its orv::ledger, comment lines aside (a cut or garbled copy: the
# check would run another orv::ledger than LIB's, or none), or when the
# run stops (ngspice, or an error in the run) or writes no transient point.
source [file join [file dirname [file normalize [info script]]] checker.tcl]
if {[llength $argv] < 2 || [llength $argv] > 3 || [lindex $argv 2] ni {"" --planted}} { undecided "usage: ledger.tcl LIB RUNDIR \[--planted\]" }
lassign $argv lib run planted
proc other {msg} {
    if {$::planted eq "--planted"} { puts "PASS not a miscount: $msg"; exit 0 }
    puts "FAIL $msg"; exit 1
}
set ref [file join [file dirname [file dirname [file normalize [info script]]]] bench lib.tcl]
# a Tcl source: whole, no NUL byte
proc source_text {f what} {
    set t [textfile $f $what -partial]
    if {![info complete $t]} { undecided "$what $f is not a complete Tcl script (cut short?)" }
    return $t
}
# its proc orv::ledger: from "proc orv::ledger " to the end of the command;
# returns {before definition after}
proc ledger_of {text f} {
    set at [string first "\nproc orv::ledger " $text]
    if {$at < 0} { undecided "no proc orv::ledger in $f" }
    incr at
    set def ""
    foreach l [split [string range $text $at end] \n] {
        append def $l \n
        if {[info complete $def]} break
    }
    if {![info complete $def]} { undecided "proc orv::ledger in $f does not end" }
    list [string range $text 0 [expr {$at - 1}]] $def [string range $text [expr {$at + [string length $def]}] end]
}
set text [source_text $lib "ledger source"]
lassign [ledger_of $text $lib] pre def post
if {[file normalize $lib] ne $ref} {
    lassign [ledger_of [source_text $ref "bench library"] $ref] rpre - rpost
    # (comment lines aside: a planted copy may say on its first line
    # that it is one)
    set code {t {lsearch -all -inline -not -regexp [split $t \n] {^\s*(#.*)?$}}}
    foreach a [list $pre $post] b [list $rpre $rpost] where {before after} {
        set la [apply $code $a]; set lb [apply $code $b]
        if {$la ne $lb} {
            for {set i 0} {$i < [llength $la] && [lindex $la $i] eq [lindex $lb $i]} {incr i} {}
            undecided "$lib is not $ref outside orv::ledger ($where it, at '[string range [string trim [lindex $la $i]] 0 50]')"
        }
    }
}
source $ref
# LIB's orv::ledger over the one just read (a copy elsewhere cannot be
# sourced whole: bench/lib.tcl finds its neighbours from its own place)
if {[catch {eval $def} err]} { undecided "proc orv::ledger of $lib: $err" }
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
if {[catch {orv::ngspice $run rc.cir} err]} { undecided "the run stopped: [lindex [split $err \n] 0] (in $run)" }
if {[catch {llength [orv::col [orv::readwave [file join $run tran.txt]] time]} pts]} { undecided "ngspice's transient: $pts" }
if {!$pts} { undecided "ngspice wrote no transient point to [file join $run tran.txt]" }
if {![file exists $::env(ORV_LEDGER)]} { other "no ledger line for a run of $pts transient points" }
set fh [open $::env(ORV_LEDGER)]; set lines [split [string trim [read $fh]] \n]; close $fh
if {[llength $lines] != 1} { other "[llength $lines] ledger lines for one run" }
if {[catch {lassign [lindex $lines 0] rows n}] || ![string is digit -strict $rows] || ![string is digit -strict $n]} { other "the ledger line '[string range [lindex $lines 0] 0 60]' is not two counts" }
if {$n != 2 || $rows != $pts + 1} { puts "FAIL the ledger counts $rows rows in $n analyses, ngspice wrote $pts transient points and one operating point"; exit 1 }
puts "PASS the ledger counts $rows rows in $n analyses: $pts transient points written by ngspice and one operating point"
