# sta -no_splash -exit block/sta.tcl  (ORV_NETLIST ORV_RC ORV_SDC ORV_TYP ORV_SLOW [ORV_USED])
# The routed block timed with its extracted parasitics at the typical and
# the slow corner, the kit's Liberty and ours side by side.  ORV_RC pairs
# each corner with its parasitics file ("typ FILE slow FILE"); ORV_USED, if
# set, receives what each corner read (liberty, spef), for the check of the
# specification's corner/RC pairs (tests/spec.tcl).  Prints the
# worst setup and hold slack of each corner, then PASS when setup is met
# at both (FAIL otherwise).  Hold is reported, not judged: the flow repairs
# hold at the typical corner only, against the SDC's ideal I/O delays.
define_corners typ slow
foreach l $::env(ORV_TYP)  { read_liberty -corner typ $l }
foreach l $::env(ORV_SLOW) { read_liberty -corner slow $l }
read_verilog $::env(ORV_NETLIST)
link_design acc
read_sdc $::env(ORV_SDC)
set used [dict create]
foreach c {typ slow} {
    if {![dict exists $::env(ORV_RC) $c]} { puts "FAIL no parasitics named for corner $c in ORV_RC"; exit 1 }
    read_spef -corner $c [dict get $::env(ORV_RC) $c]
    dict set used $c [dict create liberty $::env(ORV_[string toupper $c]) spef [dict get $::env(ORV_RC) $c]]
}
if {[info exists ::env(ORV_USED)]} { set fh [open $::env(ORV_USED) w]; puts $fh $used; close $fh }
set ok 1
set msg {}
foreach c {typ slow} {
    foreach {kind var} {max ws min wh} {
        sta::redirect_string_begin
        report_checks -path_delay $kind -corner $c -format end -digits 3 -group_path_count 1000
        set rep [sta::redirect_string_end]
        set sl [lmap {m v} [regexp -all -inline {\s(-?\d+\.\d+) \((?:MET|VIOLATED)\)} $rep] {set v}]
        if {$sl eq ""} { puts "FAIL no $kind slack at $c"; exit 1 }
        set $var [tcl::mathfunc::min {*}$sl]
    }
    puts [format "orvane: block %s: worst setup slack %.3f ns, hold slack %.3f ns" $c $ws $wh]
    lappend msg [format "%s setup %.3f hold %.3f ns" $c $ws $wh]
    if {$ws < 0} { set ok 0 }
}
puts [expr {$ok ? "PASS" : "FAIL"}]\ [join $msg {, }]
