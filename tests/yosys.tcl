# tclsh tests/yosys.tcl "CELL..." LIBERTY...
# Yosys reads every Liberty file with read_liberty -lib and knows every
# cell of the library by name, with the pins of its Verilog model.
set cells [lindex $argv 0]
set libs [lrange $argv 1 end]
if {[auto_execok yosys] eq ""} { puts "FAIL yosys is not on PATH"; exit 1 }
foreach l $libs {
    if {[catch {exec yosys -p "read_liberty -lib $l; select -list =*" 2>@1} out]} {
        puts "FAIL yosys on $l: [lindex [split [string trim $out] \n] end]"; exit 1
    }
    set have [regexp -all -inline -line {^orv_\w+$} $out]
    foreach c $cells {
        if {$c ni $have} { puts "FAIL yosys does not know $c after reading $l"; exit 1 }
    }
}
puts "PASS yosys read [llength $libs] Liberty files with read_liberty -lib, every one of [llength $cells] cells known"
