# tclsh gen/netlist.tcl CELL SCHEMATIC OUTDIR [cdl]
# Netlists one xschem schematic in batch (the schematic is the only source)
# and refuses what the generator could not draw: no subcircuit, no devices,
# unnamed nets (a pin left unconnected), missing supplies, nets differing
# only in case.  With cdl: the M-device form the kit's KLayout LVS reads
# (OUTDIR/CELL.cdl), after the same checks.
source [file join [file dirname [file normalize [info script]]] orv.tcl]
lassign $argv cell sch outdir form
set tmp [file join $outdir .tmp.$cell]
proc fail {msg} {
    global tmp
    file delete -force $tmp
    puts stderr "orvane: $msg"
    exit 1
}
if {![file readable $sch]} { fail "$cell: no schematic $sch" }
if {[auto_execok xschem] eq ""} { fail "xschem is not on PATH" }
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
file delete -force $tmp
file mkdir $tmp
set ::env(PDK) ihp-sg13g2
# xschem creates ~/.xschem on start; parallel first runs race on it (a
# clean CI machine): each run gets a home of its own
set ::env(HOME) [file normalize [file join $tmp home]]
file mkdir $::env(HOME)
if {[catch {exec xschem -n -s -q -x --rcfile $rc -o $tmp -N $cell.spice \
        --tcl {set top_is_subckt 1} $sch 2>@1} out]} {
    fail "$cell: xschem failed on $sch: $out"
}
set sp [file join $tmp $cell.spice]
if {![file exists $sp]} { fail "$cell: xschem wrote no netlist for $sch" }
if {[catch {orv::read_netlist $sp $cell} nl]} { fail "[string map {{orvane: } {}} $nl] (schematic $sch)" }
foreach p {VDD VSS} {
    if {$p ni [dict get $nl ports]} { fail "$cell: schematic $sch has no $p pin" }
}
dict for {d dv} [dict get $nl devs] {
    foreach t {d g s b} {
        if {[regexp {^net[0-9]+$} [dict get $dv $t]]} {
            fail "$cell: $d terminal $t is on an unnamed net ([dict get $dv $t]) in $sch: label every net"
        }
    }
}
# SPICE folds case: nets that differ only in case would be one net in a simulator
set nets {}
dict for {d dv} [dict get $nl devs] { foreach t {d g s} { lappend nets [dict get $dv $t] } }
set seen [dict create]
foreach n [lsort -unique [concat $nets [dict get $nl ports]]] {
    set k [string tolower $n]
    if {[dict exists $seen $k] && [dict get $seen $k] ne $n} { fail "$cell: nets '[dict get $seen $k]' and '$n' differ only in case ($sch); SPICE would join them" }
    dict set seen $k $n
}
if {$form eq "cdl"} {
    if {[catch {exec xschem -n -s -q -x --rcfile $rc -o $tmp -N $cell.cdl \
            --tcl {set top_is_subckt 1; set lvs_netlist 1} $sch 2>@1} out]} {
        fail "$cell: xschem failed on $sch: $out"
    }
    file rename -force [file join $tmp $cell.cdl] [file join $outdir $cell.cdl]
} else {
    file rename -force $sp [file join $outdir $cell.spice]
}
file delete -force $tmp
