# tclsh tests/drcitem.tcl OUTDIR [--abut] GDS...
# The kit's DRC of a few cells by signoff/drc.py (the library's DRC check,
# which records one result per cell and the abutment array itself), as one
# checker: runs it into OUTDIR and answers with the verdict of the first
# GDS's cell (with --abut: of the abutment array of these cells), as
# drc.py recorded it: PASS (exit 0), FAIL (1) or UNDECIDED (2).  A result
# drc.py did not record is UNDECIDED.  The gate records this command for
# each cell's and the array's DRC (drc/CELL.cmd, drc/abutment.cmd), so that
# tests/inputfault.tcl can run it again on a removed or garbled layout.
set here [file dirname [file normalize [info script]]]
set out [lindex $argv 0]; set abut 0; set gds [lrange $argv 1 end]
if {[lindex $gds 0] eq "--abut"} { set abut 1; set gds [lrange $gds 1 end] }
if {![llength $gds]} { puts "UNDECIDED usage: tclsh tests/drcitem.tcl OUTDIR \[--abut\] GDS..."; exit 2 }
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "/opt/eda/bin/python"}]
file delete -force $out; file mkdir $out
set cmd [list $python [file join [file dirname $here] signoff drc.py] --out $out --name item --results [file join $out results] --check drc]
if {$abut} { lappend cmd --abut }
catch {exec {*}$cmd {*}$gds 2>@1} log
set item [expr {$abut ? "abutment" : [file rootname [file tail [lindex $gds 0]]]}]
set rf [file join $out results drc $item.res]
if {![file exists $rf]} { puts "UNDECIDED drc.py recorded no result of $item ([lindex [split [string trim $log] \n] end])"; exit 2 }
set fh [open $rf]; set r [read $fh]; close $fh
if {[catch {lassign $r st sec detail}] || $st ni {PASS FAIL UNDECIDED}} { puts "UNDECIDED drc.py's result $rf is unreadable"; exit 2 }
puts "$st $item: $detail"
exit [dict get {PASS 0 FAIL 1 UNDECIDED 2} $st]
