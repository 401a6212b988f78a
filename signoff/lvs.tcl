# tclsh signoff/lvs.tcl CELL LAYOUT_SPICE SCHEMATIC_SPICE REPORT [LAYOUT_CELL]
# netgen LVS of the extracted layout against the xschem netlist.  The
# verdict is read from netgen's report, never from its exit code: it must
# say the circuits match uniquely and report no property (W/L) error.
# Prints "PASS ..." or "FAIL ..." and exits 0/1.
lassign $argv cell lay sch report laycell
if {$laycell eq ""} { set laycell $cell }
proc verdict {ok msg} { puts "[expr {$ok ? {PASS} : {FAIL}}] $msg"; exit [expr {!$ok}] }
foreach f [list $lay $sch] {
    if {![file readable $f]} { puts stderr "orvane: $cell: no netlist $f"; exit 2 }
}
if {[auto_execok netgen] eq ""} { puts stderr "orvane: netgen is not on PATH"; exit 2 }
set setup [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
file delete -force $report
catch {exec netgen -batch lvs [list $lay $laycell] [list $sch $cell] $setup $report >& $report.log}
if {![file exists $report]} { verdict 0 "netgen wrote no report (see $report.log)" }
set fh [open $report]; set txt [read $fh]; close $fh
set uniq [regexp {Final result: Circuits match uniquely\.} $txt]
set prop [regexp -nocase {property errors|There were property|mismatched propert} $txt]
set devs ""
regexp {Number of devices: (\d+)\s+\|Number of devices: (\d+)} $txt -> dl ds
if {[info exists dl]} { set devs "$dl/$ds devices" }
if {!$uniq} {
    set why "circuits do not match"
    if {[regexp {Final result:\s*(.*?)\n} $txt -> fr]} { set why $fr }
    verdict 0 "$why ($devs)"
}
if {$prop} { verdict 0 "property errors ($devs)" }
verdict 1 "unique match, no property errors ($devs)"
