# Magic entry: the interconnect load of the benches.
#   set argv {OUT GEO...}; source bench/wire.tcl
# Zimmermann & Fichtner load each inter-cell net with "three typical cell
# pitches" of wire.  Here: a Metal2 track (0.20 um) three times the median
# width of the library's gate slices long, drawn alone and extracted by the
# same Magic deck as the slices (area, fringe; no neighbours).  Writes OUT
# as Tcl: wire_um (length), wire_ff (capacitance to substrate).
source [file join [file dirname [file normalize [info script]]] .. gen orv.tcl]
set out [file normalize [lindex $argv 0]]
set work [file normalize $out.d]
if {[catch {
    set ws {}
    foreach g [lmap g [lrange $argv 1 end] {file normalize $g}] {
        set fh [open $g]; lappend ws [dict get [read $fh] W]; close $fh
    }
    if {$ws eq ""} { error "orvane: no slice widths given" }
    set ws [lsort -real $ws]
    set med [lindex $ws [expr {[llength $ws] / 2}]]
    set L [orv::g [expr {3 * $med}]]
    file delete -force $work; file mkdir $work
    cd $work
    load orv_wire -silent
    box values 0 -0.1 $L 0.1
    magic::paint m2
    box values 0 -0.1 0.2 0.1
    label W c m2
    extract do capacitance
    extract all
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o wire.spice
    set fh [open wire.spice]; set txt [read $fh]; close $fh
    set c ""
    foreach l [split $txt \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(f|a|p)?} $l -> n1 n2 v u]} {
            set c [expr {$v * [dict get {f 1.0 a 1e-3 p 1e3 {} 1e15} $u]}]
        }
    }
    if {$c eq ""} { error "orvane: the wire extracted no capacitance" }
    set fh [open $out.tmp w]
    puts $fh "# Metal2, 0.20 x $L um (3 x median gate slice width $med um), extracted by Magic"
    puts $fh "set wire_um $L"
    puts $fh "set wire_ff [format %.3f $c]"
    close $fh
    set new [orv::settle $out.tmp $out]
    cd /
    file delete -force $work
    puts "orvane: inter-cell wire $L um of Metal2 = [format %.2f $c] fF[expr {$new ? "" : " (as before: $out kept)"}]"
} err]} {
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: wire: $err"}]
    exit 1
}
quit -noprompt
