# Orvane slice template: the one source of truth for slice geometry.
# Read by the Magic generator (gen/orv.tcl), the LEF writer and the
# docs generator (docs/slice-template.md is written from this file).
# All lengths in um. Rule names refer to the kit's KLayout DRC deck.

namespace eval orv {
    variable T    [dict create]
    variable Tdoc [list]
    proc param {key value why} {
        variable T
        variable Tdoc
        dict set T $key $value
        lappend Tdoc [list $key $value $why]
    }
    proc t {key} { variable T; dict get $T $key }
    # a value computed from others, to the nm (no float noise in the docs)
    proc calc {e} { expr {round([uplevel 1 [list expr $e]] * 1000) / 1000.0} }
}

# --- frame: shared with sg13g2_stdcell rows ------------------------------
orv::param grid        0.005 "manufacturing grid; every coordinate is a multiple"
orv::param height      3.78  "9 tracks of 0.42, equal to the kit's CoreSite height so slices share rows"
orv::param site_w      0.48  "CoreSite width; slice widths are multiples of it"
orv::param site        CoreSite "LEF SITE name of the kit's platform"
orv::param rail_w      0.44  "Metal1 VDD/VSS rail width, centred on y=0 and y=height like kit rows"
orv::param tap_h       0.30  "ptap/ntap Activ strip height, centred on the cell edge, full slice width"
orv::param tap_pitch   0.48  "tie contact pitch along the rails (one per site, so abutted ties stay regular)"
orv::param tap_x0      0.24  "x of the first tie contact (site centre)"
orv::param nwell_y     1.75  "NWell lower edge: equal to kit rows, so a slice and a kit cell form one straight well edge"
orv::param nwell_ovx   0.24  "NWell overhang past the left/right slice edge (NW.e enclosure of the ntap strip)"
orv::param nwell_ovy   0.39  "NWell overhang past the top edge (ntap strip 0.15 + NW.e 0.24)"
orv::param psd_y0      2.28  "pSD stripe lower edge: PMOS band 2.58 - pSD.i 0.30"
orv::param psd_y1      3.60  "pSD stripe upper edge: ntap Activ 3.63 - pSD.d1 0.03"

# --- device bands ---------------------------------------------------------
orv::param n_top       1.20  "top of every NMOS channel (NMOS grow downwards from here)"
orv::param p_bot       2.58  "bottom of every PMOS channel (PMOS grow upwards from here)"
orv::param w_max       0.72  "widest single finger: NMOS to 0.48 (pSD.j 0.30 from the ptap pSD), PMOS to 3.30 (pSD.i)"
orv::param w_min       0.15  "Act.a"
orv::param l_gate      0.13  "drawn gate length of sg13_lv_nmos/pmos"
orv::param poly_end    0.18  "Gat.c gate end cap"
orv::param pc_pad      0.30  "poly pad around a gate contact (Cnt.a 0.16 + Cnt.d 2x0.07)"
orv::param cont        0.16  "Cnt.a"
orv::param act_cont    0.15  "half width of Activ around a diffusion contact (Cnt.c 0.07); a gate's Activ runs from the centre of one neighbour column to the other"

# --- routing grid -----------------------------------------------------------
orv::param col_pitch   0.365 "column pitch: even columns diffusion, odd columns gates; a Via1 pad (0.21) beside a Metal1 wire (0.16) on the next column keeps M1.b 0.18, so any column can take a via"
orv::param margin      0.30  "least distance from the slice edge to the first/last column (half spacings of Activ, M1, M2)"
orv::param row_y0      0.63  "y of routing row 0; rows are the Metal2 tracks and the contact positions"
orv::param row_pitch   0.42  "row pitch (M2 0.20 + M2.b 0.21, rounded to the track)"
orv::param rows        7     "rows 0..6 at 0.63 .. 3.15; row 0/6 via pads keep M1.e 0.22 from the rails"
orv::param n_rows      {0 1} "rows that can hold NMOS diffusion contacts"
orv::param p_rows      {5 6} "rows that can hold PMOS diffusion contacts"
orv::param g_shared    {2 3 4} "gate-contact rows for a poly line shared by an NMOS and a PMOS gate"
orv::param g_nonly     {2 3} "gate-contact rows for an NMOS gate with no PMOS gate in its column"
orv::param g_ponly     {3 4} "gate-contact rows for a PMOS gate with no NMOS gate in its column"
orv::param g_nsplit    {2}   "gate-contact row of an NMOS gate whose column also has another PMOS gate"
orv::param g_psplit    {4}   "gate-contact row of a PMOS gate whose column also has another NMOS gate"
orv::param carry_row   3     "row reserved for the carry: on Metal2 the carry (full adders: carry-in from the left edge, carry-out to the right), on Metal3 the complement carry of dual-rail adders; other slices leave both free to pass over"
orv::param bus_rows    {3}   "Metal3 rows kept for buses: no slice draws there but a dual-rail adder's complement carry, so a bus passes over every other slice (Metal3 elsewhere is the slices' third routing layer)"
orv::param pin_cols    3     "a signal pin is a Metal2 run over at least 3 columns (0.97 um), so a 0.42-pitch Metal2 track always crosses it"

# --- metal shapes -----------------------------------------------------------
orv::param m1_w        0.16  "M1.a"
orv::param m1_end      0.08  "M1 wire end beyond a plain grid node"
orv::param m1_cend     0.13  "M1 end beyond a contact centre (0.08 + M1.c1 end cap 0.05)"
orv::param via         0.20  "Via1 as drawn in Magic (0.19 cut + 0.005 border of the kit's cifoutput)"
orv::param pad_w       0.21  "M1 pad under Via1 across the wire (0.19 + 2 x V1.c 0.01)"
orv::param pad_h       0.29  "M1 pad under Via1 along the wire (0.19 + 2 x V1.c1 0.05)"
orv::param m2_w        0.20  "M2.a"
orv::param m2_end      0.145 "M2 end beyond a via centre (0.095 + M2.c1 0.05)"
orv::param m2_end_short 0.19 "M2 end of a one-column run, so it meets M2.d 0.144 um2"

# --- row face: cells drawn by hand as row cells (gen/row.tcl) -----------------
# The frame above (height, rails, ties, NWell) is shared; inside it a row cell
# packs its devices at the rules' pitches and routes on Metal1 and poly only,
# so the block's router passes over it on Metal2.  Rows are named y levels.
orv::param r_m1b       0.18  "M1.b Metal1 space"
orv::param r_m1e       0.22  "M1.e Metal1 space where one shape is wider than 0.30 over a parallel run above 1.0 (the rails)"
orv::param r_gatb      0.18  "Gat.b GatPoly space"
orv::param r_gatd      0.07  "Gat.d GatPoly space to Activ"
orv::param r_cnte      0.14  "Cnt.e Cont on GatPoly space to Activ"
orv::param r_cntf      0.11  "Cnt.f Cont on Activ space to GatPoly"
orv::param r_cntb      0.18  "Cnt.b Cont space"
orv::param r_actb      0.21  "Act.b Activ space"
orv::param r_m1c1      0.05  "M1.c1 Metal1 end cap over a Cont"
orv::param r_n_max     0.48  "widest NMOS finger of a row cell (wider: fingers)"
orv::param r_p_max     0.72  "widest PMOS finger of a row cell (wider: fingers)"
orv::param r_cg        [orv::calc {[orv::t cont]/2 + [orv::t r_cntf] + [orv::t l_gate]/2}] "diffusion contact to gate centre: Cnt.a/2 + Cnt.f + half a gate (contacted pitch 0.51)"
orv::param r_cg_bone   [orv::calc {[orv::t act_cont] + [orv::t r_gatd] + [orv::t l_gate]/2}] "the same beside a contact whose Activ (0.30) reaches past the gate's channel, along the gate's end cap: act_cont + Gat.d + half a gate"
orv::param r_gg        [orv::calc {[orv::t r_gatb] + [orv::t l_gate]}] "gate to gate across a diffusion without a contact: Gat.b + a gate (uncontacted pitch 0.31)"
orv::param r_brk       [orv::calc {[orv::t act_cont] + [orv::t r_actb]/2}] "diffusion contact to an empty gate column (a diffusion break): act_cont + Act.b/2"
orv::param r_edge      [orv::calc {[orv::t act_cont] + [orv::t r_actb]/2}] "cell edge to the first and last diffusion column: act_cont + Act.b/2, so the cell abuts itself"
orv::param r_m1_edge   [orv::calc {[orv::t r_m1b]/2}] "Metal1 (but the rails) to the left and right cell edge: M1.b/2"
orv::param r_pin_h     0.21  "height of a pin bar: it holds the platform's Via1 Metal1 pad (0.29 x 0.21) anywhere along it"
orv::param r_cpitch    [orv::calc {[orv::t cont] + [orv::t r_cntb]}] "diffusion contacts stacked in one column: Cnt.a + Cnt.b"
orv::param r_n_top     1.00  "top of every NMOS channel of a row cell; its band reaches down to 0.52 (nd - act_cont)"
orv::param r_nd        [orv::calc {[orv::t r_n_top] - [orv::t r_n_max] + [orv::t act_cont]}] "row nd: NMOS diffusion contacts (the widest finger's lowest contact)"
orv::param r_ng        [orv::calc {[orv::t r_n_top] + [orv::t r_cnte] + [orv::t cont]/2}] "row ng: gate contacts next to the NMOS band (Cnt.e)"
orv::param r_ch        [orv::calc {[orv::t r_ng] + 0.46}] "row ch: channel row for pins; 0.46 over ng keeps Gat.b between a gate pad on ng and one on ch of gates 0.395 apart, and M1.b between a contact's end cap on ng and a pin bar"
orv::param r_nj        [orv::calc {[orv::t r_ng] + [orv::t pc_pad]/2 + [orv::t r_gatb] + [orv::t l_gate]/2}] "row nj: poly jogs just above a gate pad on ng (Gat.b), where a gate pad on pg in the column above keeps Gat.b too"
orv::param r_pz        [orv::calc {[orv::t r_ng] + 0.48}] "row pz: poly jogs; 0.48 over ng keeps Gat.b from a gate pad on ng, and Gat.b + Gat.c below the PMOS band"
orv::param r_pg        [orv::calc {[orv::t r_ch] + [orv::t r_pin_h]/2 + [orv::t r_m1b] + [orv::t m1_w]/2}] "row pg: gate contacts next to the PMOS band; a wire there keeps M1.b from a pin bar on ch"
orv::param r_pd        [orv::calc {[orv::t r_pg] + [orv::t m1_w]/2 + [orv::t r_m1b] + [orv::t m1_cend]}] "row pd: PMOS diffusion contacts (more up the column at r_cpitch); a contact's end cap keeps M1.b from a wire on pg"
orv::param r_p_bot     [orv::calc {[orv::t r_pd] - [orv::t act_cont]}] "bottom of every PMOS channel of a row cell (NWell enclosure 0.31 and pSD 0.30 are met below it)"
orv::param r_tp        [orv::calc {[orv::t r_p_bot] + [orv::t r_p_max] + [orv::t r_cnte] + [orv::t cont]/2}] "row tp: gate contacts above the PMOS band (Cnt.e); a pin bar there keeps M1.e from the VDD rail"
orv::param r_tz        [orv::calc {[orv::t r_p_bot] + [orv::t r_p_max] + [orv::t poly_end] + [orv::t r_gatb] + [orv::t l_gate]/2}] "row tz: poly runs above the PMOS band, Gat.b over the end of the widest gate; Gat.d 0.07 under the ntap Activ"
orv::param r_psd_y0    1.76  "pSD lower edge of a row cell, as in the kit's rows, so a row cell and a kit cell share one pSD edge"
