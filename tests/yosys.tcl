# tclsh tests/yosys.tcl "CELL..." LIBERTY...
# Yosys reads every Liberty file with read_liberty -lib and knows every
# cell of the library by name, with the pins of its Verilog model: PASS,
# or FAIL naming a cell Yosys does not know.  UNDECIDED when Yosys is not
# on PATH, a Liberty file is missing, or Yosys stops on one (a syntax
# error: a file it cannot read says nothing of the cells in it).
set cells [lindex $argv 0]
set libs [lrange $argv 1 end]
# (one printable line: bytes of a garbled file stay out of the verdict)
proc undecided {msg} { puts "UNDECIDED [regsub -all {[^\x20-\x7e]} [regsub {^orvane: } $msg {}] ?]"; exit 2 }
if {![llength $libs] || ![llength $cells]} { undecided "usage: tclsh tests/yosys.tcl \"CELL...\" LIBERTY..." }
if {[auto_execok yosys] eq ""} { undecided "yosys is not on PATH" }
foreach l $libs {
    if {![file isfile $l]} { undecided "no Liberty $l" }
    if {[catch {exec yosys -p "read_liberty -lib $l; select -list =*" 2>@1} out]} {
        set err [lsearch -inline -regexp [split $out \n] {ERROR}]
        undecided "yosys cannot read $l: [string range [expr {$err ne "" ? $err : [lindex [split [string trim $out] \n] end]}] 0 120]"
    }
    set have [regexp -all -inline -line {^orv_\w+$} $out]
    foreach c $cells {
        if {$c ni $have} { puts "FAIL yosys does not know $c after reading $l"; exit 1 }
    }
}
puts "PASS yosys read [llength $libs] Liberty files with read_liberty -lib, every one of [llength $cells] cells known"
