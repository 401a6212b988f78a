# tclsh signoff/lvs.tcl CELL LAYOUT_SPICE SCHEMATIC_SPICE REPORT [LAYOUT_CELL]
# netgen LVS of the extracted layout against the xschem netlist.  The
# verdict is read from netgen's report, never from its exit code: PASS when
# every "Final result" says the circuits match uniquely and it reports no
# property (W/L) error; FAIL when it says they do not match (the result
# named) or reports property errors; UNDECIDED when a netlist is missing,
# empty or holds a line that is not SPICE, when CELL's subcircuit is not
# in it (or is not closed by .ends: a cut file), when netgen is missing or
# writes no report, or a report without a final result.  The verdict is
# the last line; exit 0/1/2.
lassign $argv cell lay sch report laycell
if {$laycell eq ""} { set laycell $cell }
proc verdict {ok msg} { puts "[expr {$ok ? {PASS} : {FAIL}}] $msg"; exit [expr {!$ok}] }
source [file join [file dirname [file dirname [file normalize [info script]]]] tests checker.tcl]
if {[llength $argv] < 4 || [llength $argv] > 5} { undecided "usage: lvs.tcl CELL LAYOUT_SPICE SCHEMATIC_SPICE REPORT \[LAYOUT_CELL\]" }
# both netlists read whole and strictly (tests/checker.tcl)
proc netlist {f subckt what} {
    global cell
    spicecheck [textfile $f "$what netlist of $cell" -partial] $f $subckt "$what netlist of $cell"
}
netlist $lay $laycell layout
netlist $sch $cell schematic
if {[auto_execok netgen] eq ""} { undecided "$cell: netgen is not on PATH" }
if {![info exists ::env(PDK_ROOT)]} { undecided "$cell: PDK_ROOT is not set" }
set setup [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
if {![file readable $setup]} { undecided "$cell: no netgen setup $setup" }
file delete -force $report
catch {exec netgen -batch lvs [list $lay $laycell] [list $sch $cell] $setup $report >& $report.log}
if {![file exists $report]} { undecided "$cell: netgen wrote no report $report (see $report.log)" }
set fh [open $report]; set txt [read $fh]; close $fh
if {[string trim $txt] eq ""} { undecided "$cell: netgen's report $report is empty (see $report.log)" }
set devs ""
regexp {Number of devices: (\d+)\s+\|Number of devices: (\d+)} $txt -> dl ds
if {[info exists dl]} { set devs "$dl/$ds devices" }
# every final result netgen gives (one per top-level comparison)
set finals [regexp -all -inline -line {^Final result:\s*(.*?)\s*$} $txt]
if {![llength $finals]} { undecided "$cell: netgen's report $report has no final result (netgen stopped? see $report.log)" }
foreach {- fr} $finals {
    if {$fr eq ""} { undecided "$cell: netgen's report $report has an empty final result" }
    if {$fr ne "Circuits match uniquely."} { verdict 0 "$fr ($devs)" }
}
if {[regexp -nocase {property errors|There were property|mismatched propert} $txt]} { verdict 0 "property errors ($devs)" }
verdict 1 "unique match, no property errors ($devs)"
