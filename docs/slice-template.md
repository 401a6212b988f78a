# The Orvane cell templates: slices and row cells

Generated from `tech/slice.tcl` by `docs/template.tcl`; `make test` fails if this page
and the template disagree. The generators (`gen/orv.tcl`, `gen/row.tcl`), the LEF writer
and this page all read the same numbers. Units are um; rule names are the kit's KLayout
DRC deck.

A cell has one of two faces in one frame (height, rails, ties, NWell). A *slice* is routed
by the generator on a grid of columns and rows in Metal1, Metal2 and Metal3, its pins on
Metal2. A *row cell* (recipe with `face row`) is painted as its recipe draws it, its
columns at the rules' pitches, on Metal1 and GatPoly only, its pins on Metal1 as in the
kit's rows (`docs/pipeline.md`, 'Drawn row cells').

## Cross-section (y, bottom to top), slice face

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

## Columns (x), slice face

Columns are 0.365 um apart: even columns are diffusion (contact or shared
diffusion), odd columns are gates. A slice is a whole number of 0.48 um sites; its
columns are centred with at least 0.30 um to either edge. Metal1 runs vertically on
any column (and as short horizontal bars), Metal2 horizontally on the rows; gates take
their contact on a row of the gap between the diffusions.

## Abutment, slice face

- Rails, ties and NWell run the full slice width, so slices abut each other, themselves
  mirrored and sg13g2_stdcell cells in rows flipped to share rails (checked by the abutment
  array in the kit DRC on every `make test`).
- Nothing but the rails, ties, NWell, pSD stripe and the carry row comes nearer than half
  a spacing rule to the left or right edge.
- Pins are Metal2 runs over at least 3 columns on the rows above; a vertical
  Metal2 track of the kit's OpenROAD platform (0.42 pitch) always crosses them.
- Metal3 is the slices' third routing layer, never on the bus rows (3) and never over a pin,
  so the block's router reaches every pin from above.

## Cross-section (y, bottom to top), row face

| y (um) | what |
|---|---|
| 0.000 | VSS rail and ptap strip, as the slice face |
| 0.520 | lowest NMOS channel edge (widest finger 0.48; a wider device is drawn as fingers) |
| 0.670 | row `nd`: NMOS diffusion contacts (the widest finger's lowest; more up the column every 0.34); Metal1 wires and pin bars between the contact columns |
| 1.000 | top of every NMOS channel |
| 1.220 | row `ng`: gate contacts next to the NMOS band (Cnt.e 0.14 from Activ); Metal1 wires |
| 1.615 | row `nj`: poly jogs just above a gate pad on `ng` (Gat.b 0.18), clear of a gate pad on `pg` in the column above |
| 1.680 | row `ch`: the channel between the bands: gate contacts and pin bars |
| 1.700 | row `pz`: poly jogs, each joining two gates of one net (Gat.b 0.18 from a gate pad on `ng`) |
| 1.750 | NWell lower edge, as the slice face |
| 1.760 | pSD lower edge of a row cell (as in the kit's rows), full cell width, up to 3.60 |
| 2.045 | row `pg`: gate contacts next to the PMOS band; Metal1 wires (M1.b 0.18 from a pin bar on `ch`) |
| 2.285 | bottom of every PMOS channel |
| 2.435 | row `pd`: PMOS diffusion contacts (more up the column every 0.34) |
| 3.005 | highest PMOS channel edge (widest finger 0.72) |
| 3.225 | row `tp`: gate contacts above the PMOS band (Cnt.e 0.14 from Activ); Metal1 wires and pin bars (M1.e 0.22 from the VDD rail) |
| 3.430 | row `tz`: poly runs above the PMOS band, joining gate lines over the gates between (Gat.b 0.18 over the widest gate's end, Gat.d 0.07 under the ntap Activ); no gate contact on `tp` where one passes |
| 3.780 | VDD rail and ntap strip, as the slice face |

## Columns (x), row face

Even columns are diffusion, odd columns gates, as in a slice, but a row cell's columns sit
at the rules' distances instead of on a pitch: a diffusion contact 0.255 from the next gate
(contacted pitch 0.51), 0.285 where the contact column's Activ reaches past the gate's
band (a dog-bone beside a narrower finger); gate to gate 0.31 across a diffusion
without a contact (uncontacted pitch); 0.255 from a contact to an empty gate column (a
diffusion break); 0.255 from the cell edge to the first and last diffusion column. Where
the metal needs more room than the devices, a recipe's `gap` sets a larger least distance of
a contact or gate column from the one before it, in 0.005 um steps. A diffusion column
without contact sits midway between its gates. The cell is the least whole number of
0.48 um sites that holds its columns (or the recipe's `sites`). Wiring is Metal1 (along
columns and rows) and GatPoly (gate lines, jogs, bridges on a diffusion break) only; pins are horizontal Metal1 bars
0.21 high along a row, each holding the platform's Via1 Metal1 pad (0.29 x 0.21)
anywhere along it.

## Abutment, row face

- The same frame as a slice: rails, ties and NWell run the full cell width, so row cells,
  slices and sg13g2_stdcell cells share rails and the NWell edge in one row.
- pSD runs the full cell width from 1.76, like the kit's rows (a slice's from
  2.28), up to 3.60.
- Activ stays 0.105 (Act.b/2) and Metal1 but the rails 0.09 (M1.b/2) from the left
  and right edge, so row cells abut each other and themselves mirrored.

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
| `r_m1b` | 0.18 | M1.b Metal1 space |
| `r_m1e` | 0.22 | M1.e Metal1 space where one shape is wider than 0.30 over a parallel run above 1.0 (the rails) |
| `r_gatb` | 0.18 | Gat.b GatPoly space |
| `r_gatd` | 0.07 | Gat.d GatPoly space to Activ |
| `r_cnte` | 0.14 | Cnt.e Cont on GatPoly space to Activ |
| `r_cntf` | 0.11 | Cnt.f Cont on Activ space to GatPoly |
| `r_cntb` | 0.18 | Cnt.b Cont space |
| `r_actb` | 0.21 | Act.b Activ space |
| `r_m1c1` | 0.05 | M1.c1 Metal1 end cap over a Cont |
| `r_n_max` | 0.48 | widest NMOS finger of a row cell (wider: fingers) |
| `r_p_max` | 0.72 | widest PMOS finger of a row cell (wider: fingers) |
| `r_cg` | 0.255 | diffusion contact to gate centre: Cnt.a/2 + Cnt.f + half a gate (contacted pitch 0.51) |
| `r_cg_bone` | 0.285 | the same beside a contact whose Activ (0.30) reaches past the gate's channel, along the gate's end cap: act_cont + Gat.d + half a gate |
| `r_gg` | 0.31 | gate to gate across a diffusion without a contact: Gat.b + a gate (uncontacted pitch 0.31) |
| `r_brk` | 0.255 | diffusion contact to an empty gate column (a diffusion break): act_cont + Act.b/2 |
| `r_edge` | 0.255 | cell edge to the first and last diffusion column: act_cont + Act.b/2, so the cell abuts itself |
| `r_m1_edge` | 0.09 | Metal1 (but the rails) to the left and right cell edge: M1.b/2 |
| `r_pin_h` | 0.21 | height of a pin bar: it holds the platform's Via1 Metal1 pad (0.29 x 0.21) anywhere along it |
| `r_cpitch` | 0.34 | diffusion contacts stacked in one column: Cnt.a + Cnt.b |
| `r_n_top` | 1.00 | top of every NMOS channel of a row cell; its band reaches down to 0.52 (nd - act_cont) |
| `r_nd` | 0.67 | row nd: NMOS diffusion contacts (the widest finger's lowest contact) |
| `r_ng` | 1.22 | row ng: gate contacts next to the NMOS band (Cnt.e) |
| `r_ch` | 1.68 | row ch: channel row for pins; 0.46 over ng keeps Gat.b between a gate pad on ng and one on ch of gates 0.395 apart, and M1.b between a contact's end cap on ng and a pin bar |
| `r_nj` | 1.615 | row nj: poly jogs just above a gate pad on ng (Gat.b), where a gate pad on pg in the column above keeps Gat.b too |
| `r_pz` | 1.7 | row pz: poly jogs; 0.48 over ng keeps Gat.b from a gate pad on ng, and Gat.b + Gat.c below the PMOS band |
| `r_pg` | 2.045 | row pg: gate contacts next to the PMOS band; a wire there keeps M1.b from a pin bar on ch |
| `r_pd` | 2.435 | row pd: PMOS diffusion contacts (more up the column at r_cpitch); a contact's end cap keeps M1.b from a wire on pg |
| `r_p_bot` | 2.285 | bottom of every PMOS channel of a row cell (NWell enclosure 0.31 and pSD 0.30 are met below it) |
| `r_tp` | 3.225 | row tp: gate contacts above the PMOS band (Cnt.e); a pin bar there keeps M1.e from the VDD rail |
| `r_tz` | 3.43 | row tz: poly runs above the PMOS band, Gat.b over the end of the widest gate; Gat.d 0.07 under the ntap Activ |
| `r_psd_y0` | 1.76 | pSD lower edge of a row cell, as in the kit's rows, so a row cell and a kit cell share one pSD edge |
