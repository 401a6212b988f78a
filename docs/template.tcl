# tclsh docs/template.tcl > docs/slice-template.md
# The slice template page, written from tech/slice.tcl (its one source).
source [file join [file dirname [file normalize [info script]]] .. gen orv.tcl]
set H [orv::t height]
puts "# The Orvane slice template\n"
puts "Generated from `tech/slice.tcl` by `docs/template.tcl`; `make test` fails if this page"
puts "and the template disagree. The generator (`gen/orv.tcl`), the LEF writer and this page"
puts "all read the same numbers. Units are um; rule names are the kit's KLayout DRC deck.\n"
puts "## Cross-section (y, bottom to top)\n"
puts "| y (um) | what |"
puts "|---|---|"
set rw [expr {[orv::t rail_w]/2.0}]
set items [list \
    [list 0 "VSS rail, Metal1 [orv::t rail_w] wide centred on the edge; ptap Activ strip [orv::t tap_h] high, pSD, one Cont per [orv::t tap_pitch] um"] \
    [list [orv::g [expr {[orv::t n_top]-[orv::t w_max]}]] "lowest NMOS channel edge (widest finger [orv::t w_max])"] \
    [list [orv::t n_top] "top of every NMOS channel"] \
    [list [orv::t nwell_y] "NWell lower edge (extends [orv::t nwell_ovx] past both sides and [orv::t nwell_ovy] past the top)"] \
    [list [orv::t psd_y0] "pSD stripe, full slice width, up to [orv::t psd_y1]"] \
    [list [orv::t p_bot] "bottom of every PMOS channel"] \
    [list [orv::g [expr {[orv::t p_bot]+[orv::t w_max]}]] "highest PMOS channel edge"] \
    [list $H "VDD rail, Metal1 [orv::t rail_w] wide centred on the edge; ntap Activ strip, one Cont per [orv::t tap_pitch] um"]]
for {set r 0} {$r < [orv::t rows]} {incr r} {
    set what "routing row $r: Metal2 track"
    if {$r in [orv::t n_rows]} { append what ", NMOS diffusion contacts" }
    if {$r in [orv::t p_rows]} { append what ", PMOS diffusion contacts" }
    if {$r in [orv::t g_shared]} { append what ", gate contacts" }
    if {$r == [orv::t carry_row]} { append what "; **reserved for the carry**: Metal2 the carry (carry-in from the left edge, carry-out to the right edge), Metal3 the complement carry of dual-rail adders" }
    if {$r in [orv::t bus_rows]} { append what "; **Metal3 kept for buses** (no slice draws there but a dual-rail adder's complement carry)" }
    lappend items [list [orv::rowy $r] $what]
}
foreach it [lsort -real -index 0 $items] { puts "| [format %.3f [lindex $it 0]] | [lindex $it 1] |" }
puts "\n## Columns (x)\n"
puts "Columns are [orv::t col_pitch] um apart: even columns are diffusion (contact or shared"
puts "diffusion), odd columns are gates. A slice is a whole number of [orv::t site_w] um sites; its"
puts "columns are centred with at least [orv::t margin] um to either edge. Metal1 runs vertically on"
puts "any column (and as short horizontal bars), Metal2 horizontally on the rows; gates take"
puts "their contact on a row of the gap between the diffusions.\n"
puts "## Abutment\n"
puts "- Rails, ties and NWell run the full slice width, so slices abut each other, themselves"
puts "  mirrored and sg13g2_stdcell cells in rows flipped to share rails (checked by the abutment"
puts "  array in the kit DRC on every `make test`)."
puts "- Nothing but the rails, ties, NWell, pSD stripe and the carry row comes nearer than half"
puts "  a spacing rule to the left or right edge."
puts "- Pins are Metal2 runs over at least [orv::t pin_cols] columns on the rows above; a vertical"
puts "  Metal2 track of the kit's OpenROAD platform (0.42 pitch) always crosses them."
puts "- Metal3 is the slices' third routing layer, never on the bus rows ([orv::t bus_rows]) and never over a pin,"
puts "  so the block's router reaches every pin from above.\n"
puts "## Every template value\n"
puts "| key | value | why |"
puts "|---|---|---|"
foreach d $orv::Tdoc {
    lassign $d k v why
    puts "| `$k` | $v | $why |"
}
