# sta -no_splash -exit block/sta.tcl  (ORV_NETLIST ORV_RC ORV_SDC ORV_TYP ORV_SLOW [ORV_USED])
# The routed block timed with its extracted parasitics at the typical and
# the slow corner, the kit's Liberty and ours side by side.  ORV_RC pairs
# each corner with its parasitics file ("typ FILE slow FILE"); ORV_USED, if
# set, receives what each corner read (liberty, spef), for the check of the
# specification's corner/RC pairs (tests/spec.tcl).  Prints the
# worst setup and hold slack of each corner, then PASS when setup is met
# at both (FAIL otherwise).  Hold is reported, not judged: the flow repairs
# hold at the typical corner only, against the SDC's ideal I/O delays.
# UNDECIDED when a variable is unset, a file is missing, OpenSTA cannot
# read one (Liberty, netlist, SDC, SPEF) or link the block, or it reports
# no slack at a corner (nothing was timed).
# (one printable line: bytes of a garbled file stay out of the verdict)
proc undecided {msg} { puts "UNDECIDED [regsub -all {[^\x20-\x7e]} [regsub {^orvane: } $msg {}] ?]"; exit 2 }
# one input read by OpenSTA, or undecided naming it and its variable
proc readin {var cmd file args} {
    if {![file isfile $file]} { undecided "no file $file ($var)" }
    if {[catch {$cmd {*}$args $file} e]} { undecided "OpenSTA cannot read $file ($var): $e" }
}
foreach v {ORV_NETLIST ORV_RC ORV_SDC ORV_TYP ORV_SLOW} { if {![info exists ::env($v)] || [string trim $::env($v)] eq ""} { undecided "$v is not set" } }
if {[catch {dict size $::env(ORV_RC)}]} { undecided "ORV_RC is not pairs of corner and file: $::env(ORV_RC)" }
foreach c {typ slow} { if {![dict exists $::env(ORV_RC) $c]} { undecided "no parasitics named for corner $c in ORV_RC" } }
define_corners typ slow
foreach l $::env(ORV_TYP)  { readin ORV_TYP read_liberty $l -corner typ }
foreach l $::env(ORV_SLOW) { readin ORV_SLOW read_liberty $l -corner slow }
readin ORV_NETLIST read_verilog $::env(ORV_NETLIST)
if {[catch {link_design acc} e]} { undecided "OpenSTA cannot link acc from $::env(ORV_NETLIST) (ORV_NETLIST): $e" }
readin ORV_SDC read_sdc $::env(ORV_SDC)
set used [dict create]
foreach c {typ slow} {
    readin ORV_RC read_spef [dict get $::env(ORV_RC) $c] -corner $c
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
        if {$sl eq ""} { undecided "no $kind slack at $c: nothing timed against $::env(ORV_SDC) (ORV_SDC)" }
        set $var [tcl::mathfunc::min {*}$sl]
    }
    puts [format "orvane: block %s: worst setup slack %.3f ns, hold slack %.3f ns" $c $ws $wh]
    lappend msg [format "%s setup %.3f hold %.3f ns" $c $ws $wh]
    if {$ws < 0} { set ok 0 }
}
if {!$ok} { puts "FAIL setup not met: [join $msg {, }]"; exit 1 }
puts "PASS [join $msg {, }]"
