# The Orvane slice template

Generated from `tech/slice.tcl` by `docs/template.tcl`; `make test` fails if this page
and the template disagree. The generator (`gen/orv.tcl`), the LEF writer and this page
all read the same numbers. Units are um; rule names are the kit's KLayout DRC deck.

## Cross-section (y, bottom to top)

| y (um) | what |
|---|---|
| 0.000 | VSS rail, Metal1 0.44 wide centred on the edge; ptap Activ strip 0.30 high, pSD, one Cont per 0.48 um |
| 0.480 | lowest NMOS channel edge (widest finger 0.72) |
| 0.630 | routing row 0: Metal2 track, NMOS diffusion contacts |
| 1.050 | routing row 1: Metal2 track, NMOS diffusion contacts |
| 1.200 | top of every NMOS channel |
| 1.470 | routing row 2: Metal2 track, gate contacts |
| 1.750 | NWell lower edge (extends 0.24 past both sides and 0.39 past the top) |
| 1.890 | routing row 3: Metal2 track, gate contacts; **reserved for the carry**: Metal2 the carry (carry-in from the left edge, carry-out to the right edge), Metal3 the complement carry of dual-rail adders; **Metal3 kept for buses** (no slice draws there but a dual-rail adder's complement carry) |
| 2.280 | pSD stripe, full slice width, up to 3.60 |
| 2.310 | routing row 4: Metal2 track, gate contacts |
| 2.580 | bottom of every PMOS channel |
| 2.730 | routing row 5: Metal2 track, PMOS diffusion contacts |
| 3.150 | routing row 6: Metal2 track, PMOS diffusion contacts |
| 3.300 | highest PMOS channel edge |
| 3.780 | VDD rail, Metal1 0.44 wide centred on the edge; ntap Activ strip, one Cont per 0.48 um |

## Columns (x)

Columns are 0.365 um apart: even columns are diffusion (contact or shared
diffusion), odd columns are gates. A slice is a whole number of 0.48 um sites; its
columns are centred with at least 0.30 um to either edge. Metal1 runs vertically on
any column (and as short horizontal bars), Metal2 horizontally on the rows; gates take
their contact on a row of the gap between the diffusions.

## Abutment

- Rails, ties and NWell run the full slice width, so slices abut each other, themselves
  mirrored and sg13g2_stdcell cells in rows flipped to share rails (checked by the abutment
  array in the kit DRC on every `make test`).
- Nothing but the rails, ties, NWell, pSD stripe and the carry row comes nearer than half
  a spacing rule to the left or right edge.
- Pins are Metal2 runs over at least 3 columns on the rows above; a vertical
  Metal2 track of the kit's OpenROAD platform (0.42 pitch) always crosses them.
- Metal3 is the slices' third routing layer, never on the bus rows (3) and never over a pin,
  so the block's router reaches every pin from above.

## Every template value

| key | value | why |
|---|---|---|
| `grid` | 0.005 | manufacturing grid; every coordinate is a multiple |
| `height` | 3.78 | 9 tracks of 0.42, equal to the kit's CoreSite height so slices share rows |
| `site_w` | 0.48 | CoreSite width; slice widths are multiples of it |
| `site` | CoreSite | LEF SITE name of the kit's platform |
| `rail_w` | 0.44 | Metal1 VDD/VSS rail width, centred on y=0 and y=height like kit rows |
| `tap_h` | 0.30 | ptap/ntap Activ strip height, centred on the cell edge, full slice width |
| `tap_pitch` | 0.48 | tie contact pitch along the rails (one per site, so abutted ties stay regular) |
| `tap_x0` | 0.24 | x of the first tie contact (site centre) |
| `nwell_y` | 1.75 | NWell lower edge: equal to kit rows, so a slice and a kit cell form one straight well edge |
| `nwell_ovx` | 0.24 | NWell overhang past the left/right slice edge (NW.e enclosure of the ntap strip) |
| `nwell_ovy` | 0.39 | NWell overhang past the top edge (ntap strip 0.15 + NW.e 0.24) |
| `psd_y0` | 2.28 | pSD stripe lower edge: PMOS band 2.58 - pSD.i 0.30 |
| `psd_y1` | 3.60 | pSD stripe upper edge: ntap Activ 3.63 - pSD.d1 0.03 |
| `n_top` | 1.20 | top of every NMOS channel (NMOS grow downwards from here) |
| `p_bot` | 2.58 | bottom of every PMOS channel (PMOS grow upwards from here) |
| `w_max` | 0.72 | widest single finger: NMOS to 0.48 (pSD.j 0.30 from the ptap pSD), PMOS to 3.30 (pSD.i) |
| `w_min` | 0.15 | Act.a |
| `l_gate` | 0.13 | drawn gate length of sg13_lv_nmos/pmos |
| `poly_end` | 0.18 | Gat.c gate end cap |
| `pc_pad` | 0.30 | poly pad around a gate contact (Cnt.a 0.16 + Cnt.d 2x0.07) |
| `cont` | 0.16 | Cnt.a |
| `act_cont` | 0.15 | half width of Activ around a diffusion contact (Cnt.c 0.07); a gate's Activ runs from the centre of one neighbour column to the other |
| `col_pitch` | 0.365 | column pitch: even columns diffusion, odd columns gates; a Via1 pad (0.21) beside a Metal1 wire (0.16) on the next column keeps M1.b 0.18, so any column can take a via |
| `margin` | 0.30 | least distance from the slice edge to the first/last column (half spacings of Activ, M1, M2) |
| `row_y0` | 0.63 | y of routing row 0; rows are the Metal2 tracks and the contact positions |
| `row_pitch` | 0.42 | row pitch (M2 0.20 + M2.b 0.21, rounded to the track) |
| `rows` | 7 | rows 0..6 at 0.63 .. 3.15; row 0/6 via pads keep M1.e 0.22 from the rails |
| `n_rows` | 0 1 | rows that can hold NMOS diffusion contacts |
| `p_rows` | 5 6 | rows that can hold PMOS diffusion contacts |
| `g_shared` | 2 3 4 | gate-contact rows for a poly line shared by an NMOS and a PMOS gate |
| `g_nonly` | 2 3 | gate-contact rows for an NMOS gate with no PMOS gate in its column |
| `g_ponly` | 3 4 | gate-contact rows for a PMOS gate with no NMOS gate in its column |
| `g_nsplit` | 2 | gate-contact row of an NMOS gate whose column also has another PMOS gate |
| `g_psplit` | 4 | gate-contact row of a PMOS gate whose column also has another NMOS gate |
| `carry_row` | 3 | row reserved for the carry: on Metal2 the carry (full adders: carry-in from the left edge, carry-out to the right), on Metal3 the complement carry of dual-rail adders; other slices leave both free to pass over |
| `bus_rows` | 3 | Metal3 rows kept for buses: no slice draws there but a dual-rail adder's complement carry, so a bus passes over every other slice (Metal3 elsewhere is the slices' third routing layer) |
| `pin_cols` | 3 | a signal pin is a Metal2 run over at least 3 columns (0.97 um), so a 0.42-pitch Metal2 track always crosses it |
| `m1_w` | 0.16 | M1.a |
| `m1_end` | 0.08 | M1 wire end beyond a plain grid node |
| `m1_cend` | 0.13 | M1 end beyond a contact centre (0.08 + M1.c1 end cap 0.05) |
| `via` | 0.20 | Via1 as drawn in Magic (0.19 cut + 0.005 border of the kit's cifoutput) |
| `pad_w` | 0.21 | M1 pad under Via1 across the wire (0.19 + 2 x V1.c 0.01) |
| `pad_h` | 0.29 | M1 pad under Via1 along the wire (0.19 + 2 x V1.c1 0.05) |
| `m2_w` | 0.20 | M2.a |
| `m2_end` | 0.145 | M2 end beyond a via centre (0.095 + M2.c1 0.05) |
| `m2_end_short` | 0.19 | M2 end of a one-column run, so it meets M2.d 0.144 um2 |
