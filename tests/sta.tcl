# sta -no_splash -exit tests/sta.tcl  (with ORV_LIBS, ORV_NETLIST in the environment)
# OpenSTA reads every Liberty file, links a netlist holding every cell and
# times a path through each cell output at every corner: PASS, or FAIL
# naming the cells missing from a Liberty file or the outputs untimed.
# UNDECIDED when a variable is unset, a file is missing, or OpenSTA cannot
# read a Liberty file or the netlist or link it (it read nothing to judge).
# (one printable line: bytes of a garbled file stay out of the verdict)
proc undecided {msg} { puts "UNDECIDED [regsub -all {[^\x20-\x7e]} [regsub {^orvane: } $msg {}] ?]"; exit 2 }
foreach v {ORV_LIBS ORV_NETLIST} { if {![info exists ::env($v)] || [string trim $::env($v)] eq ""} { undecided "$v is not set" } }
set libs $::env(ORV_LIBS)
set netlist $::env(ORV_NETLIST)
set corners {}
foreach l $libs { lappend corners [file rootname [file tail $l]] }
define_corners {*}$corners
foreach l $libs c $corners {
    if {![file isfile $l]} { undecided "no Liberty $l (ORV_LIBS)" }
    if {[catch {read_liberty -corner $c $l} e]} { undecided "OpenSTA cannot read $l (ORV_LIBS): $e" }
}
if {![file isfile $netlist]} { undecided "no netlist $netlist (ORV_NETLIST)" }
if {[catch {read_verilog $netlist} e]} { undecided "OpenSTA cannot read $netlist (ORV_NETLIST): $e" }
if {[catch {link_design allcells} e]} { undecided "OpenSTA cannot link allcells from $netlist (ORV_NETLIST): $e" }
set missing {}
foreach inst [get_cells *] {
    set ref [get_property $inst ref_name]
    if {[llength [get_lib_cells -quiet */$ref]] != [llength $libs]} { lappend missing $ref }
}
if {$missing ne ""} { puts "FAIL cells not in every Liberty: [lsort -unique $missing]"; exit 1 }
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]
set_input_delay 0 [all_inputs]
# every output port: a timed path (finite arrival) at every corner
set n 0; set bad {}
foreach c $corners {
    foreach p [get_ports *] {
        if {[get_property $p direction] ne "output"} continue
        sta::redirect_string_begin
        report_checks -corner $c -to $p -unconstrained -format end -digits 4
        set rep [sta::redirect_string_end]
        incr n
        if {![regexp "[get_full_name $p]\\s+\\(output\\)\\s+\\S+\\s+(\\d+\\.\\d+)" $rep -> arr] || $arr <= 0} {
            lappend bad "$c [get_full_name $p]"
        }
    }
}
if {$bad ne ""} { puts "FAIL [llength $bad] of $n outputs untimed, first: [lindex $bad 0]"; exit 1 }
puts "PASS [llength [get_cells *]] cells linked from [llength $libs] Liberty files; $n output paths timed"
