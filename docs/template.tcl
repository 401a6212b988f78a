# tclsh docs/template.tcl > docs/slice-template.md
# The cell template page (slices and drawn row cells), written from
# tech/slice.tcl (its one source).
source [file join [file dirname [file normalize [info script]]] .. gen orv.tcl]
set H [orv::t height]
# a cross-section table: {y what} items, sorted bottom to top
proc section {items} {
    puts "| y (um) | what |"
    puts "|---|---|"
    foreach it [lsort -real -index 0 $items] { puts "| [format %.3f [lindex $it 0]] | [lindex $it 1] |" }
}
puts "# The Orvane cell templates: slices and row cells\n"
puts "Generated from `tech/slice.tcl` by `docs/template.tcl`; `make test` fails if this page"
puts "and the template disagree. The generators (`gen/orv.tcl`, `gen/row.tcl`), the LEF writer"
puts "and this page all read the same numbers. Units are um; rule names are the kit's KLayout"
puts "DRC deck.\n"
puts "A cell has one of two faces in one frame (height, rails, ties, NWell). A *slice* is routed"
puts "by the generator on a grid of columns and rows in Metal1, Metal2 and Metal3, its pins on"
puts "Metal2. A *row cell* (recipe with `face row`) is painted as its recipe draws it, its"
puts "columns at the rules' pitches, on Metal1 and GatPoly only, its pins on Metal1 as in the"
puts "kit's rows (`docs/pipeline.md`, 'Drawn row cells').\n"

# --- slice face ---------------------------------------------------------------
puts "## Cross-section (y, bottom to top), slice face\n"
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
section $items
puts "\n## Columns (x), slice face\n"
puts "Columns are [orv::t col_pitch] um apart: even columns are diffusion (contact or shared"
puts "diffusion), odd columns are gates. A slice is a whole number of [orv::t site_w] um sites; its"
puts "columns are centred with at least [orv::t margin] um to either edge. Metal1 runs vertically on"
puts "any column (and as short horizontal bars), Metal2 horizontally on the rows; gates take"
puts "their contact on a row of the gap between the diffusions.\n"
puts "## Abutment, slice face\n"
puts "- Rails, ties and NWell run the full slice width, so slices abut each other, themselves"
puts "  mirrored and sg13g2_stdcell cells in rows flipped to share rails (checked by the abutment"
puts "  array in the kit DRC on every `make test`)."
puts "- Nothing but the rails, ties, NWell, pSD stripe and the carry row comes nearer than half"
puts "  a spacing rule to the left or right edge."
puts "- Pins are Metal2 runs over at least [orv::t pin_cols] columns on the rows above; a vertical"
puts "  Metal2 track of the kit's OpenROAD platform (0.42 pitch) always crosses them."
puts "- Metal3 is the slices' third routing layer, never on the bus rows ([orv::t bus_rows]) and never over a pin,"
puts "  so the block's router reaches every pin from above.\n"

# --- row face -----------------------------------------------------------------
puts "## Cross-section (y, bottom to top), row face\n"
set nlo [orv::g [expr {[orv::t r_n_top]-[orv::t r_n_max]}]]
set phi [orv::g [expr {[orv::t r_p_bot]+[orv::t r_p_max]}]]
set items [list \
    [list 0 "VSS rail and ptap strip, as the slice face"] \
    [list $nlo "lowest NMOS channel edge (widest finger [orv::t r_n_max]; a wider device is drawn as fingers)"] \
    [list [orv::t r_nd] "row `nd`: NMOS diffusion contacts (the widest finger's lowest; more up the column every [orv::t r_cpitch]); Metal1 wires and pin bars between the contact columns"] \
    [list [orv::t r_n_top] "top of every NMOS channel"] \
    [list [orv::t r_ng] "row `ng`: gate contacts next to the NMOS band (Cnt.e [orv::t r_cnte] from Activ); Metal1 wires"] \
    [list [orv::t r_nj] "row `nj`: poly jogs just above a gate pad on `ng` (Gat.b [orv::t r_gatb]), clear of a gate pad on `pg` in the column above"] \
    [list [orv::t r_ch] "row `ch`: the channel between the bands: gate contacts and pin bars"] \
    [list [orv::t r_pz] "row `pz`: poly jogs, each joining two gates of one net (Gat.b [orv::t r_gatb] from a gate pad on `ng`)"] \
    [list [orv::t nwell_y] "NWell lower edge, as the slice face"] \
    [list [orv::t r_psd_y0] "pSD lower edge of a row cell (as in the kit's rows), full cell width, up to [orv::t psd_y1]"] \
    [list [orv::t r_pg] "row `pg`: gate contacts next to the PMOS band; Metal1 wires (M1.b [orv::t r_m1b] from a pin bar on `ch`)"] \
    [list [orv::t r_p_bot] "bottom of every PMOS channel"] \
    [list [orv::t r_pd] "row `pd`: PMOS diffusion contacts (more up the column every [orv::t r_cpitch])"] \
    [list $phi "highest PMOS channel edge (widest finger [orv::t r_p_max])"] \
    [list [orv::t r_tp] "row `tp`: gate contacts above the PMOS band (Cnt.e [orv::t r_cnte] from Activ); Metal1 wires and pin bars (M1.e [orv::t r_m1e] from the VDD rail)"] \
    [list [orv::t r_tz] "row `tz`: poly runs above the PMOS band, joining gate lines over the gates between (Gat.b [orv::t r_gatb] over the widest gate's end, Gat.d [orv::t r_gatd] under the ntap Activ); no gate contact on `tp` where one passes"] \
    [list $H "VDD rail and ntap strip, as the slice face"]]
section $items
puts "\n## Columns (x), row face\n"
puts "Even columns are diffusion, odd columns gates, as in a slice, but a row cell's columns sit"
puts "at the rules' distances instead of on a pitch: a diffusion contact [orv::t r_cg] from the next gate"
puts "(contacted pitch [orv::calc {2*[orv::t r_cg]}]), [orv::t r_cg_bone] where the contact column's Activ reaches past the gate's"
puts "band (a dog-bone beside a narrower finger); gate to gate [orv::t r_gg] across a diffusion"
puts "without a contact (uncontacted pitch); [orv::t r_brk] from a contact to an empty gate column (a"
puts "diffusion break); [orv::t r_edge] from the cell edge to the first and last diffusion column. Where"
puts "the metal needs more room than the devices, a recipe's `gap` sets a larger least distance of"
puts "a contact or gate column from the one before it, in [orv::t grid] um steps. A diffusion column"
puts "without contact sits midway between its gates. The cell is the least whole number of"
puts "[orv::t site_w] um sites that holds its columns (or the recipe's `sites`). Wiring is Metal1 (along"
puts "columns and rows) and GatPoly (gate lines, jogs, bridges on a diffusion break) only; pins are horizontal Metal1 bars"
puts "[orv::t r_pin_h] high along a row, each holding the platform's Via1 Metal1 pad ([orv::t pad_h] x [orv::t pad_w])"
puts "anywhere along it.\n"
puts "## Abutment, row face\n"
puts "- The same frame as a slice: rails, ties and NWell run the full cell width, so row cells,"
puts "  slices and sg13g2_stdcell cells share rails and the NWell edge in one row."
puts "- pSD runs the full cell width from [orv::t r_psd_y0], like the kit's rows (a slice's from"
puts "  [orv::t psd_y0]), up to [orv::t psd_y1]."
puts "- Activ stays [orv::calc {[orv::t r_edge]-[orv::t act_cont]}] (Act.b/2) and Metal1 but the rails [orv::t r_m1_edge] (M1.b/2) from the left"
puts "  and right edge, so row cells abut each other and themselves mirrored.\n"

puts "## Every template value\n"
puts "| key | value | why |"
puts "|---|---|---|"
foreach d $orv::Tdoc {
    lassign $d k v why
    puts "| `$k` | $v | $why |"
}
