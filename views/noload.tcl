# views/noload.tcl -- sourced by block/acc.tcl and macros/choose.tcl.
# Cells of a Liberty file (LIB: the typ Liberty that ORV_LIB names) with an
# output whose max_capacitance is not above its min_capacitance: no load at
# which they meet max_transition (a transmission-gate output passes the
# slowest input edge on), so neither a block nor a macro can use them to
# drive anything.  No Liberty, or one that names no cell, is an error: read
# as "no cell excluded" it would let such a cell in.
proc orv::noload {lib} {
    if {$lib eq ""} { return -code error "orvane: ORV_LIB is not set: the typ Liberty is needed to leave out the cells that can drive no load" }
    if {![file readable $lib]} { return -code error "orvane: no readable Liberty $lib (ORV_LIB): it is needed to leave out the cells that can drive no load" }
    set fh [open $lib]; set t [read $fh]; close $fh
    set out {}
    set cell ""; set minc ""; set ncell 0
    foreach line [split $t \n] {
        if {[regexp {^  cell \((\S+)\)} $line -> cell]} { incr ncell; continue }
        if {[regexp {min_capacitance : ([0-9.eE+-]+);} $line -> minc]} continue
        if {[regexp {max_capacitance : ([0-9.eE+-]+);} $line -> maxc] && $minc ne "" && $maxc <= $minc && $cell ni $out} { lappend out $cell }
    }
    if {!$ncell} { return -code error "orvane: Liberty $lib (ORV_LIB) names no cell" }
    return $out
}
