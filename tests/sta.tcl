# sta -no_splash -exit tests/sta.tcl  (with ORV_LIBS, ORV_NETLIST in the environment)
# OpenSTA reads every Liberty file, links a netlist holding every cell and
# times a path through each cell output at every corner.  Prints PASS/FAIL.
set libs $::env(ORV_LIBS)
set netlist $::env(ORV_NETLIST)
set corners {}
foreach l $libs { lappend corners [file rootname [file tail $l]] }
define_corners {*}$corners
foreach l $libs c $corners {
    if {[catch {read_liberty -corner $c $l} e]} { puts "FAIL reading $l: $e"; exit 1 }
}
read_verilog $netlist
link_design allcells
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
