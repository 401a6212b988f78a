# tclsh tests/gatesim.tcl WORKDIR ROUTED_NETLIST ORVANE_VERILOG
# Gate-level simulation of the routed accumulator in Icarus with our
# Verilog models and the kit's, against the RTL intent (tests/cases).
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv work netlist models
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
file mkdir $work
set srcs [list [file join $root tests cases acc_tb.v] [file join $root tests cases acc_rtl.v] $netlist $models \
    [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]]
foreach s $srcs { if {![file exists $s]} { puts "FAIL no $s"; exit 1 } }
if {[catch {exec iverilog -g2012 -o [file join $work acc.vvp] {*}$srcs 2>@1} out] && ![file exists [file join $work acc.vvp]]} {
    puts "FAIL iverilog: [lindex [lsearch -all -inline -not [split $out \n] {*sorry: ifnone*}] 0]"; exit 1
}
catch {exec vvp -n [file join $work acc.vvp]} out
set v [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL)}]
if {$v eq ""} { puts "FAIL the test bench gave no verdict: [string range $out 0 200]"; exit 1 }
puts $v
