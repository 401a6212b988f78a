# tclsh tests/ledgerprobe.tcl RUNDIR
# The gate's first simulation: one operating point of a divider through
# orv::ngspice (bench/lib.tcl), with the ledger `make test` names
# (ORV_LEDGER).  Its line in the ledger shows that ORV_LEDGER reached
# ngspice, so that tests/cpu.tcl can refuse a ledger that is absent or
# empty, even on a build so up to date that the gate simulates nothing else.
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(ORV_LEDGER)]} { puts stderr "orvane: ledger probe: ORV_LEDGER is not set"; exit 1 }
source [file join $root bench lib.tcl]
set run [lindex $argv 0]
file delete -force $run; file mkdir $run
orv::spiceinit $run
set fh [open [file join $run probe.cir] w]
puts $fh [join {
    "* the gate's ledger probe: a divider's operating point"
    "V1 in 0 1.2"
    "R1 in out 1k"
    "R2 out 0 1k"
    ".control"
    "op"
    ".endc"
    ".end"
} \n]
close $fh
if {[catch {orv::ngspice $run probe.cir} err]} { puts stderr $err; exit 1 }
