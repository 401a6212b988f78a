# tclsh tests/gatesim.tcl WORKDIR ROUTED_NETLIST ORVANE_VERILOG
# Gate-level simulation of the routed accumulator in Icarus with our
# Verilog models and the kit's, against the RTL intent (tests/cases).
# PASS or FAIL is the test bench's verdict; UNDECIDED when an input is
# missing, Icarus does not compile or run, or the bench gives no verdict.
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv work netlist models
proc undecided {msg} { puts "UNDECIDED $msg"; exit 2 }
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set srcs [list [file join $root tests cases acc_tb.v] [file join $root tests cases acc_rtl.v] $netlist $models \
    [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]]
foreach s $srcs { if {![file exists $s] || [file size $s] == 0} { undecided "no input $s (missing or empty)" } }
foreach t {iverilog vvp} { if {[auto_execok $t] eq ""} { undecided "$t is not on PATH" } }
file mkdir $work
# a program left by an earlier run is not this run's: compile afresh
set vvp [file join $work acc.vvp]
file delete -force $vvp
if {[catch {exec iverilog -g2012 -o $vvp {*}$srcs 2>@1} out] || ![file exists $vvp]} {
    # the kit's models draw "sorry: ifnone" notes on every compile: name the first other line
    set why [lindex [lsearch -all -inline -not [split [string trim $out] \n] {*sorry: ifnone*}] 0]
    undecided "iverilog: [expr {$why eq "" ? "no program written" : $why}] (compiling $netlist)"
}
if {[catch {exec vvp -n $vvp 2>@1} out opts]} {
    regsub {\n?(child process exited abnormally|child killed: [^\n]*)$} $out {} out
    undecided "vvp $vvp did not run through: [string range [lindex [split [string trim $out] \n] end] 0 200] ([dict get $opts -errorcode])"
}
set v [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL)\M}]
if {$v eq ""} { undecided "the test bench [file join $root tests cases acc_tb.v] gave no verdict on $netlist: [string range [string trim $out] 0 200]" }
puts $v
exit [expr {[string match PASS* $v] ? 0 : 1}]
