# tclsh tests/tools.tcl TOOL...
# Every tool the build and the gate run, each with the version it reports
# (one "orvane: tool" line each); a tool missing from PATH, or one that
# gives no version, is one clear "orvane:" error line naming it, and the
# exit status is 1.  A TOOL that is a path ($PYTHON) must also import the
# klayout module (the kit's run_drc.py and run_lvs.py need it).
# FLOW_HOME must hold OpenROAD-flow-scripts with the ihp-sg13g2 platform.
set ver {
    magic    {--version}           netgen  {-batch quit}  klayout {-v}
    xschem   {--version}           ngspice {-v}           openroad {-version}
    sta      {-version}            yosys   {-V}           iverilog {-V}
    vvp      {-V}                  git     {--version}    make    {--version}
}
set bad 0
proc nope {msg} { puts stderr "orvane: $msg"; incr ::bad }
foreach t $argv {
    set name [file tail $t]
    if {$name eq "tclsh"} { puts "orvane: tool [format %-9s tclsh] [info patchlevel] ([info nameofexecutable])"; continue }
    set path [auto_execok $t]
    if {$path eq ""} { nope "required tool '$t' is not on PATH"; continue }
    if {[string match *python* $name]} {
        set args {-c {import sys, klayout.db as k; print("Python", sys.version.split()[0], "klayout", k.__version__)}}
    } elseif {[dict exists $ver $name]} {
        set args [dict get $ver $name]
    } else { nope "tests/tools.tcl knows no version option of '$t'"; continue }
    # the first line that holds a version number (ngspice starts with stars,
    # netgen prints warnings after it)
    catch {exec {*}$path {*}$args < /dev/null 2>@1} out
    set v [lsearch -inline -regexp [split $out \n] {\d+\.\d+|\d+Q\d|-\d+ :}]
    if {$v eq ""} { nope "'$t' gives no version ([string range [string trim $out] 0 80])"; continue }
    puts "orvane: tool [format %-9s $name] [string trim $v { *}] ([lindex $path 0])"
}
if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    nope "no OpenROAD-flow-scripts: FLOW_HOME ([expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "unset"}]) holds no Makefile"
} elseif {![file isdirectory [file join $::env(FLOW_HOME) platforms ihp-sg13g2]]} {
    nope "OpenROAD-flow-scripts at $::env(FLOW_HOME) has no ihp-sg13g2 platform"
}
exit [expr {$bad > 0}]
