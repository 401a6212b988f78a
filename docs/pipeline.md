# How Orvane is built

The pipeline, one folder per stage, driven by the top-level `Makefile`:

```
cells/*.sch --xschem--> build/netlist --gen/ (Magic)--> build/layout (.mag .gds .geo)
     |                                                      |
     |                 signoff/: netgen LVS, kit DRC <------+--> build/pex (Magic, all C)
     |                                                                 |
     +--> cells/functions.tcl --> views/verilog.tcl              bench/ (ngspice) --> reports/logic-styles.md
                                                                 views/char.tcl --> Liberty --> dist/
                                                                 block/ (OpenROAD) --> reports/block.md
```

## Adding a cell

1. Draw the schematic(s) in xschem with the kit's `sg13_lv_nmos`/`sg13_lv_pmos`
   symbols, one per sizing, named `orv_<function>_<style>_<min|le>.sch`, in
   `cells/<function>_<style>/`. Label every net; put the topology's source in a
   text note. A new function also needs its entry in `cells/functions.tcl`.
2. Write `cells/<function>_<style>/recipe.tcl`. A cell is either a generated
   slice, routed by the generator from its recipe as below, or a drawn row
   cell: a recipe that starts with `face row` and draws its own gate
   contacts, poly jogs, Metal1 and pin bars ('Drawn row cells' below; both
   faces in `docs/slice-template.md`). Either way the recipe holds the stick
   diagram of the two diffusion rows (`p {...}`, `n {...}`: diffusion net,
   gate net, diffusion net, ..., `.` for nothing). A device repeated in a row
   is drawn as fingers. Optional: `edge {C left Co right}` (a slice's carry
   on the reserved row), `swing {..}`
   (internal nodes stated full swing), `le {p {..} n {..}}` (a different stick
   diagram for the logical-effort sizing), `levels {tt {S {hi lo} .. wrong
   {vector output ..}} ss {..}}` (under `min`/`le` where the sizings differ:
   the output levels the cell states at tt 1.20 V and ss 1.08 V, per output
   the lowest high and highest low, and the vectors it gets wrong; without
   it a cell states full swing, every output within 10 % of a rail). The
   truth check holds the cell to its statement and the datasheet prints it;
   a cell that states wrong vectors is not characterized: its Liberty marks
   it `dont_use` with the reason, untimed, and the block leaves it out.
3. `make test`. The generator refuses a recipe that does not match the
   schematic (a missing device, a gate between the wrong nets), or a drawn
   row cell that breaks a rule it checks, with the reason.

Nothing else: the benches, the characterization, the views and the block take
every cell found in `cells/`. A full adder of a new style also needs its class
(complementary CMOS or pass-transistor) in `macros/choose.tcl`: the RCA8
macros rank every full adder, and the build stops at a style it cannot place.

## The generator

`gen/orv.tcl` reads the netlist and the recipe and plans the slice: even
columns are diffusion (contacted where a node needs metal), odd columns gates;
NMOS channels grow down from `n_top`, PMOS up from `p_bot`; shared gates are one
poly line, split gates take their contact rows in the gap. `gen/route.tcl`
connects the nets on a grid of columns x rows in Metal1 (vertical, short
horizontal bars), Metal2 and Metal3 (horizontal) by negotiated congestion: each
net is routed alone on costs that rise where nets overlap or break a spacing
rule, and all again until nothing conflicts. `gen/shapes.tcl` turns the result
into rectangles, `gen/magic.tcl` paints them in Magic. A recipe with `face row`
goes to `gen/row.tcl` instead, which paints the cell as drawn (below). Every
number comes from `tech/slice.tcl`.

### Drawn row cells

The column router puts a slice's pins on Metal2 and its Metal2 across most of
its width, where the kit's row cells have Metal1 pins and leave Metal2 to the
block. Attempts at Metal1 pins from the router (measured 2026-12-16: a denser
grid, pin bars over 3 or 4 columns, Metal2 jumpers) routed none of the 22
slices of the time, or the CMOS MUX2 and MUX2I only at +27 % and +33 % area.
The crossings these topologies need take a hand layout's poly jogs, so a row
cell is drawn.

`gen/row.tcl` paints a row cell as its recipe draws it. The recipe keeps the
slice's stick diagram (`p {..} n {..}`: even columns diffusion, odd columns
gates, `.` nothing, a repeated device as fingers; `min`/`le`, `swing` and
`levels` as for a slice) and adds, in columns and named rows:

- `face row`: the cell is drawn, not routed;
- `gap {COL STEPS ..}`: the least distance of a contact or gate column from
  the one before it, in 5 nm steps, where the metal needs more room than the
  devices;
- `poly {{NET COL ROW} ..}`: gate contacts; COL is a column, or `COLn` /
  `COLp` for the NMOS / PMOS half of a split column; on an empty gate column
  (a diffusion break, no gate near) a contact on NET's poly run over it, the
  pad touching the run (a `tz` run takes one on `tp`);
- `jog {{NET FROM TO ROW} ..}`: a poly run on ROW joining two gates of NET
  (FROM and TO are `COLn` / `COLp` for a gate half, `COL` for a whole gate
  line);
- `bridge {{NET COL ROW ROW} ..}`: a poly line on an empty gate column (a
  diffusion break) with a contact on each of the two rows, so that Metal1 of
  other nets crosses NET between them;
- `m1 {{NET {COL ROW} {COL ROW} ..} ..}`: Metal1 wires as polylines, each
  segment along a column or along a row;
- `pins {{NET {COL ROW} {COL ROW}} ..}`: one pin bar per signal port (below);
- `sites N`: the width in sites, when wider than the devices need.

Columns are placed left to right at the rules' distances (contact to gate,
the same beside a dog-bone contact, gate to gate across an uncontacted
diffusion, the diffusion break, the cell edge: `docs/slice-template.md`,
'Columns (x), row face'); a diffusion column without contact sits midway
between its gates. A diffusion node that needs metal gets its contacts up
the column over the widest neighbouring finger and a Metal1 strap over them
(a supply's strap runs into its rail). Where a wire, a contact's end cap or
a gate pad needs more room than the devices, `gap` widens that one column's
distance, in 5 nm steps; say in the recipe's comment which rule each gap
keeps. The cell is the least whole number of sites that holds the columns.

Rows are the named levels `nd ng nj ch pz pg pd tp tz`
(`docs/slice-template.md`, 'Cross-section (y, bottom to top), row face'):
`nd` and `pd` the diffusion contacts, `ng` and `pg` gate contacts next to the
NMOS and PMOS bands, `ch` the channel between them (gate contacts, pin bars),
`nj` and `pz` poly jogs (`nj` just above a gate pad on `ng`, clear of one on
`pg`), `tp` gate contacts, wires and pin bars above the PMOS band, `tz` poly
runs above the PMOS band that join gate lines over the gates between them
(no gate contact on `tp` where one passes). A gate takes its contact
next to its band unless a neighbour's pad or the other half of a split
column is in the way; an input whose pin bar runs on `ch` takes its contact
there too. Wires run on any row and column where they keep M1.b from the
other nets.

A worked example, `cells/mux2i_cmos/recipe.tcl` (orv_mux2i_cmos_min/_le; its
comments left out, its lists on fewer lines): the S inverter at the left,
then the two tristate inverters sharing Y.

```
face row
p {Sn S VDD A0 p0 S  Y Sn p1 A1 VDD}
n {Sn S VSS A0 n0 Sn Y S  n1 A1 VSS}
gap {1 78 5 79 6 68 7 68 9 79}
poly {{S 1 pg} {A0 3 ch} {Sn 5n ng} {S 5p tp} {S 7n ng} {A1 9 ch}}
jog {{Sn 5n 7p pz}}
m1 {{Sn {0 nd} {0 pd}} {Sn {0 ng} {5 ng}}
    {S {1 pg} {4 pg} {4 tp} {7 tp} {7 ng}} {Y {6 nd} {6 pd}}}
pins {{A0 {0 ch} {6 ch}} {A1 {9 ch} {E ch}} {S {2 tp} {10 tp}} {Y {2 nd} {10 nd}}}
```

The select gates cross: Sn drives the NMOS gate of column 5 and the PMOS gate
of column 7, S the other halves, so both columns are split. Sn, the
inverter's output on column 0, runs along `ng` to its contact on the NMOS
half of column 5; that gate line goes on up to `pz`, where a poly jog takes
Sn under Y (column 6) to the PMOS half of column 7. S, from its contact on
`pg` at column 1, runs along `pg` to column 4 (the p0/n0 node has no
contact, so the column is free), up to `tp` above the PMOS band, along `tp`
over the PMOS gate of column 5 (its contact is there) to column 7, and down
column 7, over the jog, to its NMOS gate on `ng`. A0 and A1 take their
contacts on `ch`, where their pin bars run; S's bar lies on its own wire
along `tp`, Y's along `nd` between the VSS straps of columns 2 and 10. The
gaps keep M1.b and Gat.b where the devices alone would sit closer. The cell
is 7 sites, 3.36 x 3.78 um = 12.70 um^2, with Metal1 pins and no Metal2.

Two more cells are drawn so, each taking one of the new means:

- `cells/xor2_cmos/recipe.tcl` (orv_xor2_cmos_min/_le, 12 transistors): the
  A inverter at the left, the B inverter at the right, the complex gate
  between them with Y in the middle. Its A/An pair crosses around Y as the
  MUX2I's select does (a jog on `nj` takes A under Y; An reaches its other
  half on Metal1 over Y's strap on `tp`), and its outer gates B and Bn are
  whole lines. B's two lines (columns 3 and 11) are joined by a poly run on
  `tz`, under the An wire, because Metal1 has no third way over Y. 8 sites,
  3.84 x 3.78 um = 14.52 um^2, the area of `sg13g2_xor2_1` (10 transistors).
- `cells/mux2i_tg/recipe.tcl` (orv_mux2i_tg_min/_le, 8 transistors): the
  output inverter, the two transmission gates and the S inverter, set apart
  by two diffusion breaks. Every net that has NMOS and PMOS diffusion (Y, m,
  A0, A1, Sn) is a Metal1 strap from bottom to top, five of them in one
  row. S runs on poly (`tz` from its inverter, a jog on `nj` between the
  pass gates), its contact on the `tz` run over the second break, where no
  gate is near; Sn on Metal1 along `ch` and over m's strap on `tp`; m and Sn
  cross the A1 and A0 straps where a `bridge` on each break carries the
  input under them. No order with one break was found: there m's gate and
  m's strap lie two straps apart and the select pair needs the row over m's
  strap. With two breaks the minimum sizing's devices alone need 3.81 um of
  the 3.84 of 8 sites (every contact beside a 0.15 um finger is a
  dog-bone, 0.285 from its gate), so the cell is 9 sites, 4.32 x 3.78 um =
  16.33 um^2, the area it had as a slice: drawing it moved its pins to
  Metal1 and took its Metal2 away, not its area (rows mux2i-tg-area and
  mux2i-tg-area-goal stay open).

Pins: each signal port has one horizontal Metal1 bar along one row. An end
at a column stops M1.b short of another net's metal there, or flush with
the net's own; `W` and `E` are the cell edges (M1.b/2 in). The LEF port is
the Metal1 of the net that the bar reaches in Metal1, as in the kit's cells
(`views/lef.tcl`; metal of the net joined to it only through poly, a
bridge, is OBS: a router must not connect there). A bar holds
the platform's Via1 Metal1 pad (0.29 x 0.21) anywhere along it, so its
length sets how many Metal2 tracks (0.42 apart) reach it: a via lands where
a track crosses the bar at least half the pad from both ends, so a bar of
at least 0.71 um (0.29 + 0.42) is reached by one track wherever the cell
sits, one of 1.13 um by two; a shorter bar may be missed at some offsets
(a usable stretch shorter than 0.42 um can fall between two tracks).
Give a bar a row that is free of other nets for that length.

The generator checks its own shapes for M1.b and M1.e (Metal1 beside the
rails), Gat.b, Gat.d, Cnt.b, Cnt.e, Cnt.f and shorts between nets; a gate
contact's Metal1 end caps are turned across the wire where that keeps M1.b,
and otherwise the recipe is refused, naming the rule and the two shapes. It
also refuses a finger wider than the row face's band (draw fingers), a gate
contact or jog on a gate of another net, a wire off the columns and rows, a
port without a pin bar and a bar without room. A drawn cell is then checked
like any other: kit DRC (alone and in the abutment array, where every cell
stands beside itself in R0, MX and MY and beside sg13g2_inv_1, sg13g2_xor2_1
and sg13g2_dfrbpq_1 on both sides), netgen LVS, the truth check, pin access
(`views/pinaccess.tcl`, below) and the characterization; and the kit's
KLayout LVS (`signoff/celllvs.py`, the gate's `klvs/CELL`: the cell as the
top with its port labels only, since the deck makes every top-level label a
port; the deck pairs nets by topology with names as a hint, so that two
inputs' labels swapped still match, and the check also wants each port's
net to carry the port's name). Planted faults: a copy of the MUX2I's recipe with the
gap before column 6 one 5 nm step short (Sn's wire 0.175 from Y: refused
naming M1.b) beside the gap as drawn (drawn); a Metal1 space cut (kit DRC),
S and A0 swapped (netgen and kit LVS), a gate contact removed (kit LVS), and
one pin under an OBS in a copy of the LEF (pin access, naming that pin).
On the XOR2: a copy of its recipe with the pin bars of A and B exchanged,
which the generator refuses naming the short (A's bar lies on B's metal:
the generator checks its shapes' nets before any LVS sees them, and names a
short before a spacing a turned pad may have caused); A and B exchanged on
the drawn layout (netgen and kit LVS); a Metal1 space cut (kit DRC); a gate
contact removed and An's longest Metal1 run cut (netgen). On the pass-gate
MUX2I: one pin (A0) under an OBS in a copy of the LEF (pin access, naming
that pin alone).

`signoff/rowcell.tcl` measures every cell, slice or drawn, as a block
designer meets it in a row of kit cells (`reports/signoff.md`): its area per
transistor beside the kit cell it is held to (`sg13g2_xor2_1` for XOR2 and
the adders, `sg13g2_mux2_1` for the MUX2s), how many signal pins are on
Metal1 (the kit's row convention), and the fraction of its width where a
vertical Metal2 track of the platform (0.20 um wide, M2.b 0.21) would meet
the cell's own Metal2. Rows of `tests/cases/targets.txt` hold these to the
kit's own row cells: an adder's area per transistor at most that of
`sg13g2_xor2_1` (its LEF SIZE over the 10 transistors of its CDL; the mirror
adder's 28 at that rate), every signal pin on Metal1 and no Metal2 over the
XOR2, MUX2 and MUX2I cells, as in the LEF of `sg13g2_xor2_1` and
`sg13g2_mux2_1`; and each drawn cell's area and pin access, each with a
bound and a goal.

## The benches and the characterization

`bench/bench.tcl` is the chain arrangement of Zimmermann and Fichtner over
every ordered pair of input vectors; `bench/truth.tcl` the light exhaustive
truth-table run the gate makes at tt and ss.

`views/char.tcl` characterizes a cell at one corner for its Liberty view:

- **What is simulated.** Every arc condition: per input, every state of the
  other inputs under which it moves an output (`orv::char_entries`). A
  Liberty `when` names a condition that was simulated with exactly that
  condition's tables; where an arc has several, the unconditional group is
  the worst of them entry by entry (`non_unate` where the senses differ).
- **How.** One ngspice process per cell and corner holds one copy of the
  cell, every input on a source of its own. Per condition it runs the 49
  points of the kit's 7x7 slew x load index as transients of their own
  (`alter` sets the ramps, static levels and loads), so the models are read
  once and each point's time step follows its own edges. A probe of the
  fastest ramp at the lightest and heaviest load gives each condition's
  settling time; every point's window is that, interpolated in the load,
  plus its ramp; a point that has not settled within 2 % of its rail is run
  again with twice the window.
- **Time step.** Left to ngspice's truncation-error control, made to see
  femtofarad nodes (`chgtol=1e-17`: the default 10 fC is more than a 1 fF
  load swings) at twice the default strictness (`trtol=2`), at most 1/20 of
  the window. Crossings (50 %, 20 %, 80 %) are placed on the cubic through
  the two time points around them with the slopes the load current gives
  (dv/dt = i/C), not on a straight line.
- **Energy.** From the copy's own supply (its charge integrated by the
  simulator), less C_load x VDD x dV on every output rail that rises, over
  the edge's window; split evenly over the output rails the edge moves, so
  the rails' values add up to the supply's. A related pin selects a power
  group, it adds nothing: a complement input's groups carry the same
  energy as its true pin's. Negative entries are kept where the simulation
  shows them (the input driver, not VDD, charges part of the load through a
  pass transistor); the datasheet says so.
- **Pins and limits.** Each input's charge over its own edge, at the
  lightest load, on every condition that makes it move an output, complement
  pins included: `rise_capacitance` / `fall_capacitance` the largest (with
  the range), `capacitance` the larger of the two. Inputs carry the largest
  slew index as `max_transition`; each output's `max_capacitance` is the
  load at which its slowest transition at the largest slew reaches it.
- **Rounding.** Magic's coupling capacitors are put in one order and every
  simulated value is rounded to 4 significant digits (leakage 3), beyond
  which ngspice's tolerances leave only noise that differs between CPUs, so
  every machine regenerates the committed Liberty byte for byte.

Dual-rail cells are `dont_use`: their `function` reads the true inputs only.

### The characterization benchmark

`make bench-char` characterizes orv_xor2_cmos_min, orv_mux2_cmos_min,
orv_mux2_cpl_min, orv_fa_mirror_min and orv_fa_cmos_min at the three corners
three ways: the baseline characterizer (commit f419351, run from a git
archive), the present one, and a reference (`ORV_CHAR_FINE=1`: a step cap ten
times finer, `reltol=1e-4`, `trtol=1`, `chgtol=1e-18`). It prints CPU-seconds
per cell-corner and per arc-condition table (a condition's delay/transition
set on one output rail) and every method's largest deviation from the
reference: |value - reference| / max(|reference|, floor), the floor 10 ps for
delay and transition, 5 % of the table's largest magnitude for energy.

Run on 2026-12-16 on the development machine (8-core Intel Xeon VM, one
thread per core; the fifteen cell-corners of each method ran in parallel with
other work, seven jobs):

| cell | corner | base CPU s | base tables | base s/table | new CPU s | new tables | new s/table | ratio | new vs fine: delay/tran | energy | base vs fine: delay/tran | energy |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| orv_xor2_cmos_min | tt | 33.4 | 4 | 8.35 | 14.4 | 4 | 3.60 | 0.43 | 1.15 % | 3.69 % | 2.32 % | 69.42 % |
| orv_xor2_cmos_min | ss | 40.2 | 4 | 10.05 | 15.0 | 4 | 3.75 | 0.37 | 1.00 % | 2.83 % | 2.73 % | 21.60 % |
| orv_xor2_cmos_min | ff | 34.9 | 4 | 8.72 | 13.8 | 4 | 3.45 | 0.40 | 1.00 % | 2.34 % | 1.96 % | 67.55 % |
| orv_mux2_cmos_min | tt | 37.8 | 4 | 9.45 | 19.4 | 6 | 3.23 | 0.34 | 3.45 % | 1.97 % | 2.38 % | 35.70 % |
| orv_mux2_cmos_min | ss | 33.5 | 4 | 8.38 | 19.7 | 6 | 3.28 | 0.39 | 3.05 % | 2.04 % | 2.21 % | 11.71 % |
| orv_mux2_cmos_min | ff | 42.6 | 4 | 10.65 | 19.6 | 6 | 3.27 | 0.31 | 2.71 % | 1.20 % | 2.56 % | 31.99 % |
| orv_mux2_cpl_min | tt | 35.4 | 8 | 4.42 | 18.6 | 12 | 1.55 | 0.35 | 2.96 % | 1.59 % | 4.45 % | 117.22 % |
| orv_mux2_cpl_min | ss | 32.0 | 8 | 4.00 | 19.2 | 12 | 1.60 | 0.40 | 2.49 % | 0.72 % | 2.99 % | 111.26 % |
| orv_mux2_cpl_min | ff | 38.9 | 8 | 4.86 | 18.7 | 12 | 1.56 | 0.32 | 2.13 % | 2.48 % | 7.17 % | 109.74 % |
| orv_fa_mirror_min | tt | 103.0 | 9 | 11.44 | 101.9 | 18 | 5.66 | 0.49 | 3.13 % | 2.84 % | 2.08 % | 113.81 % |
| orv_fa_mirror_min | ss | 99.3 | 9 | 11.03 | 103.6 | 18 | 5.76 | 0.52 | 2.97 % | 2.71 % | 1.74 % | 106.69 % |
| orv_fa_mirror_min | ff | 109.3 | 9 | 12.14 | 101.2 | 18 | 5.62 | 0.46 | 3.79 % | 1.24 % | 2.56 % | 133.03 % |
| orv_fa_cmos_min | tt | 146.8 | 9 | 16.31 | 193.1 | 18 | 10.73 | 0.66 | 0.85 % | 0.42 % | 2.00 % | 105.90 % |
| orv_fa_cmos_min | ss | 144.8 | 9 | 16.09 | 189.7 | 18 | 10.54 | 0.66 | 0.96 % | 0.29 % | 2.56 % | 105.34 % |
| orv_fa_cmos_min | ff | 147.1 | 9 | 16.34 | 195.2 | 18 | 10.84 | 0.66 | 0.76 % | 0.41 % | 2.25 % | 113.31 % |

- CPU-seconds per arc-condition table: base 10.58, new 5.99 (0.57 of base)
- largest time deviation from fine, new: 3.79 % (B A=1=C=0 Co,tran_rise slew 1.263 load 0.001: 0.062165 vs 0.059895)
- largest energy deviation from fine, new: 3.69 % (A B=1 Y,energy_fall slew 0.6408 load 0.0234: 0.0010437 vs 0.0010066)
- largest time deviation from fine, base: 7.17 % (S A1=0=A0=1 Y,delay_fall slew 0.6408 load 0.3: 1.7787 vs 1.916)
- largest energy deviation from fine, base: 133.03 % (B A=0=C=1 S,energy_fall slew 0.6408 load 0.18: 0.0088828 vs 0.0038119)

Where the time goes (orv_xor2_cmos_min, tt, 196 transients in one process):
ngspice takes about 92 % of the CPU, 88 % of that in device evaluation (PSP
through OSDI); the Tcl measuring the waveforms 8 %. A transient averages
about 160 accepted and 37 rejected time points at 2.9 Newton iterations
each; the operating point before each transient is 7.6 % of the iterations;
the four corners of the input ramps take about a third of the points (the
step restarts small after each breakpoint). The window length hardly
matters: the step cap (1/20 of the window) binds only on flat stretches.
Tried and measured, not kept: several conditions as parallel copies in one
circuit (their edges fall at different times, so every copy pays for the
union of the time points: 1.3x the CPU for the XOR2's four), the seven slews
of a condition and load in one transient (5 % less CPU, but each edge starts
from the last one's 2 % tail and the small fall energies drift by up to 9 %),
a `chgtol` growing with the load (energy at heavy loads off by 10-60 %),
`method=gear`, `reltol=2e-3`, `trtol` 3 and a larger first step (within a few
per cent of the CPU, or less accurate). The baseline spent its time on a
model reload per deck (14 per condition), a grid shared by four slews and a
coarse pass before the fine one; it was also less accurate (energy up to
133 %, delay 7 % from the reference).

Against the characterizer's own goal, set for the gate (the specification,
CI: every Liberty regenerated and equal to the committed one, an arc
re-simulated within 10 % of its table, all within 60 minutes): a third of
the baseline's CPU per table, every entry within 2 % for delay and
transition and 5 % for energy. The
present characterizer is at 0.57 of the baseline per table, within 5 %
for energy, and within 3.8 % for delay and transition (the largest
deviations are 2-3 ps on 60 ps transitions at the lightest load). A third,
at 2 %, is not reached.

### Standby leakage

`bench/leaksim.tcl` runs a cell's DC operating point per input vector with
every device terminal metered; `bench/leakfit.tcl` fits the subthreshold law
to single devices of the widths the MUX2 cells use; `bench/leakmodel.tcl`
predicts each vector's leakage from the extracted netlist and that fit
alone; `bench/leakreport.tcl` writes `reports/leakage.md`
([leakage.md](leakage.md) derives the model). The gate checks the model on
every MUX2 cell at tt 100 C (`tests/leakcheck.tcl`).

## The RCA8 macros

`make` builds two 8-bit ripple-carry macros, `orv_rca8_<style>_<sizing>`, from
the full-adder slices (the specification, Option: 8-bit ripple-carry macros
tiled from the best CMOS and the best pass-transistor adder slice; their
LEF block and the accumulator that places them are still to come):

- **Choice** (`macros/choose.tcl`): every full adder's bench at tt 1.20 V
  (`build/bench/CELL/tt_1.20.res`, kit compositions included) ranked by
  average EDP, the ranking of `reports/logic-styles.md`; per class the best
  of our cells that is functional and single-rail: `cmos` complementary CMOS
  (styles cmos, mirror), `pass` pass-transistor (tg, cpl, dpl). A new style
  must be classified there (the build stops otherwise). Dual-rail adders are
  passed over, with the reason in the report: the macro's interface is
  A[i], B[i], Ci -> S[i], Co. The choice is rebuilt whenever a bench result
  changes, and with it everything below. Files per class in
  `build/rca8/{cmos,pass}/`; the macro's own name is in `choice`.
- **Schematic** (`cells/rca8/rca8.sch`, the only source): eight instances of
  `rca8/fa.sym` whose `schematic` attribute reads `ORV_SLICE_SCH`;
  `macros/netlist.tcl` sets it to the chosen slice's schematic, runs xschem
  and names the subcircuit (SPICE for netgen, CDL for KLayout).
- **Tiling** (`macros/tile.tcl`, Magic): the slice's GDS read as drawn
  (readonly, so its pSD hint is kept), placed at x = i x W as x0..x7; the
  slices' pin shapes painted again in the macro and labelled A[i], B[i],
  S[i], Ci (slice 0's C), Co (slice 7's Co), VDD and VSS over the rails.
- **Sign-off**: the kit's DRC (`signoff/kit.py drc`, no density, flat mode),
  netgen (`signoff/lvs.tcl`, hierarchical: the slice and the macro) and the
  kit's KLayout LVS (`signoff/kit.py lvs`, deep, verdict from its database).
- **Benches** (`bench/rca8.tcl` on the Magic extraction with all
  capacitances): the 16 all-carry-chain vectors give the carry-propagate
  delays and the all-propagate energy; seeded random adds give the energy
  per add; every step is checked against A + B + Ci. `reports/rca8.md`
  (`bench/rca8report.tcl`) holds the figures.

The gate runs DRC, both LVS tools and the random check (the chain vectors and
100 random vectors at tt 1.20 V and ss 1.08 V) on both macros; `make` runs
2000 at those corners and 1001 (1000 adds after the first) at the other four. Planted faults
(`tests/cases/faults.txt`, kind `tilegap`): slices 4..7 tiled 0.10 um off
(M2.b), or one site off, which cuts the carry between slice 3 and 4 and
nothing else (both LVS tools, the random check).

What the gate pays for the macros, measured on 2026-12-16 (bash `times` of a
`make` of the eight checks and the eight planted faults, two jobs on two
cores of the development machine, with the slices, benches and the macros'
tiling and extraction already built): 5.8 CPU-minutes, 5.8 wall-minutes
beside other work; the tiling, both netlists and both extractions of the two
macros add 4 CPU-seconds. Most of it is ngspice, six bench runs of about 45
CPU-seconds each (the four 100-add samples and the two planted carry cuts,
whose adds take the chain's long step since the chain stalls); the four kit
DRC runs take about 16 CPU-seconds each, the four KLayout LVS runs about 5.

`make`'s study of the two macros (twelve bench runs: 2000 random vectors at
tt 1.20 V and ss 1.08 V, 1001 at the four other corners) took 114 process-minutes
on 2026-12-16, two at a time on two cores (about an hour of wall time): 12-17
minutes per 2000-vector run, 6-9 per 1001-vector run.

Time step of the macro benches: the carry-chain run of the study takes the
characterizer's control (chgtol=1e-17, trtol=2, a step of at most 1/20 of
the add), the random adds and the gate's sample ngspice's default with a step
of at most 1/4 of the add. Measured on orv_rca8_tg_min at tt 1.20 V, the
default control moves the chain delays by 6 % and the all-propagate energy
by 1 % at a sixth of the CPU. Source times are written with 12 digits (with
six, beyond 10 us of simulated time the 20 ps input edges rounded away and
the adds went wrong).

## Findings on the kit's own cells

`make` writes `reports/kit-findings.md`: the cells of `sg13g2_stdcell` through
the flow that signs off ours, as a calibration of both.

- **DRC**, `signoff/kitcells.py drc`: every kit cell placed 10 um apart in one
  top cell, one run of the kit's `run_drc.py --no_density` (main and extra
  rules); a marker belongs to the cell it is reported in (deep mode) or falls
  in. With `--abut` the abutment array instead: per kit cell K a row
  `K K K(MY) K S1 K ... Sn K` (itself, its mirror image, every slice on both
  sides) and a stack `K / K(MX) / K` (flipped rows sharing VDD, then VSS); a
  marker belongs to the pair whose shared edge is nearest.
- **KLayout LVS**, `signoff/kitcells.py lvs`: one run of `run_lvs.py
  --run_mode=deep` over a top cell holding every kit cell, each instance's pin
  labels repeated at the top under names of their own (VSS joined, as the
  substrate joins it), against the kit's CDL with a top subcircuit on the same
  nets; deep LVS compares every cell as a circuit of its own, and a cell's
  verdict is its circuit pair's status.
- **netgen**: `signoff/kitextract.tcl` extracts every kit cell in one Magic
  (the procedure `signoff/extract.tcl` uses for a slice), `signoff/kitnetgen.tcl`
  compares all of them in one netgen against the kit's CDL (its `M`/`D` device
  lines read as the `X` subcircuit calls Magic writes for the same devices).
- **LEF**: `views/lefcheck.py` on the kit's LEF and GDS (pins on the drawn,
  labelled metal; SIZE equal to the prBoundary).
- **Characterization**: `views/char.tcl` on five kit cells as our flow
  extracts them, at tt/ss/ff; `views/kitchar.tcl` compares every arc condition
  with the kit's Liberty at the same 49 points, and where the two differ by
  more than 10 % runs a deck of its own (ngspice `.meas`) on the extracted cell
  and on the kit's CDL netlist to say which side the simulation supports.

The DRC runs use the deck's flat mode: its latch-up rules grow every tie in
hundreds of small steps, which deep mode repeats cell by cell (the catalogue
takes about a quarter of the deep-mode time, with the same markers). The gate
runs the per-cell part only (one DRC run, one KLayout LVS run, one Magic, one
netgen: under a CPU-minute; the abutment array, several CPU-minutes, and the
characterization comparison are `make`'s) and checks that the committed report's
per-cell table is this run's (`kit/current`) and that every kit cell the block
uses and our flow finds unclean is named unclean in `reports/block.md`
(`kit/glue`).

## Pin access and a design from elsewhere

`views/pinaccess.tcl` (OpenROAD Tcl, the gate's `views/pinaccess`) reads the
platform's tech LEF, the kit's cell LEF and `build/views/orvane.lef`, writes a
netlist with every signal pin on a net of its own, and places every cell of
the LEF in the four row orientations (R0 and MY in an R0 row, MX and R180 in
an MX row) at seven x positions, one for each offset of the 0.48 um site
against the 0.42 um Metal2 tracks (7 x 0.48 = 8 x 0.42), far apart, with the
platform's `make_tracks.tcl` and routing layers. OpenROAD's `pin_access` (the
detailed router's first stage, what ORFS runs before global routing) then
looks for access points; the check fails when any signal pin has none in any
placement (the router names them, `DRT-0073`). The router looks past an OBS
that covers a Metal1 pin (tried on a copy of the kit's XOR2: access points
kept on the covered pin; on Metal2 it does not), so the check also wants, on
every pin that is on Metal1 alone, one Via1 landing somewhere (any x on the
5 nm grid) whose pads and cut keep their spacing from every other shape of
the cell, OBS included. Its planted fault (`lefobs`) is a LEF copy in which
one pin is enclosed by an OBS on its own layer, run on that cell alone:
caught by the router on the slices' Metal2 pins, by the landing on Metal1
pins; on the drawn MUX2I (Metal1 pins) the check must name that pin and no
other. Beside the router's verdict it counts, per pin and placement,
the Metal2 tracks from which one of the platform's single-cut Via1 vias lands
with its whole Metal1 pad on the pin's Metal1 (the pads keeping the Metal1 and
Metal2 spacing, the cut the Via1 spacing, from every other shape of the cell):
`build/pinaccess/CELL.tracks` feeds the target `pin-m2-tracks`: at least 2
per pin with the cell origin on a track, R0 and MY; and, for the drawn row
cells, the targets `mux2i-tracks`, `xor2-tracks` and `mux2i-tg-tracks` (at
least 1 per pin at the worst of the seven offsets) and their goals (2). The bound is ours, not the
kit's (its XOR2, XNOR2 and MUX2 reach 0 to 3): a pin that one track alone
reaches is lost as soon as a neighbouring pin's or a passing net's wire takes
that track, while a second track leaves the router a choice. The kit's cells of
the same functions are counted the same way for reference
(`reports/pin-access.md`). One OpenROAD run per cell (`pinaccess/CELL`).
Its cost grows with the access points a pin offers: a copy of the kit's
XOR2 (Metal1 pins) takes 1.5 CPU-s for its 28 placements, while the slices'
Metal2 bar pins cost about 2500 CPU-s for the 22 cells measured before the
SERF and 14T adders were added: 15-35
s per XOR2/MUX2I, 60-170 s per dual-rail MUX2, 95-270 s per full adder (and
the planted fault 70 s against 5 s on the kit-like copy). So the gate checks
the cells synthesis places in rows (the single-rail XOR2, MUX2 and MUX2I,
about 4 CPU-min) and `make` sweeps every cell for the report (every pin of
every cell has an access point in every placement; the drawn row cells'
Metal1 pins cost a few CPU-seconds, like the kit's).

The second block is OpenROAD-flow-scripts' own gcd (`tests/fixtures/gcd/`,
its Verilog, SDC and README unchanged, with the repository's licence), run
twice by `block/gcd.mk`: `ours` with our views beside the kit's and the kit's
XOR2, XNOR2 and MUX2 `dont_use` (Yosys/ABC then maps every XOR, XNOR and 2:1
multiplexer it wants to our single-rail cells; the dual-rail ones are
`dont_use` in our Liberty, our full adders in the configuration, since their
carry runs reach the cell edges), and `kit` on the whole kit alone, both at
CORE_UTILIZATION 60: at least 60 % of the core in cells before repair.
ORFS's own gcd runs at 20, where the cells stand far apart; at 60 they stand
close in their rows, so the router has to reach our pins and pass our Metal2
beside their neighbours, the use the pin-access bounds above are for. The
gate checks `ours`: router violations 0
(`block/gcd-route`), kit DRC and kit LVS of the merged GDS (`block/gcd-drc`,
`block/gcd-lvs`, the routed netlist written as CDL with its fillers, as for the
accumulator); planted faults: the router's count bumped, two nets of one of
our XOR2 instances swapped in the CDL. `make` runs `kit` too, and
`block/gcdreport.tcl` writes `reports/gcd.md`: the cells ABC took from us
(after synthesis and after repair) against the kit cells it takes for the
same functions alone, and both runs' area, utilisation, wire length, typ
power, slack and the detailed router's iterations, beside the `ours` figures
of `reports/slices/gcd.md` (the same flow when every cell of ours was a
generated slice, kept frozen); the router's CPU time varies with the machine
and goes to the build log. `block/gcdfig.tcl` writes the routed wire,
standard-cell area, typical power and detailed-route iterations of this
run's `ours` (`build/gcd/ours.res`, from the flow's metrics) and of the
kit alone as `make` committed them (`build/gcd/kit.res`, from the `kit
alone` column of `reports/gcd.md`: the gate does not route the kit alone,
whose run depends on the kit, the flow, `block/gcd.mk` and the fixture,
none of them this library), and the targets `gcd-wire`, `gcd-area`,
`gcd-power` and `gcd-route-iters` hold `ours` to at most the kit's. Copies
of the report with the wire row's name garbled and the kit's power without
its unit are refused; the wire respelled with a decimal is read. The
router's work enters as its iterations, a count: its CPU time is a run
time, printed in the build log, never a limit. Both blocks route with the access
points the global-route step's pin access stored: the detailed router does
not compute them again (`DETAILED_ROUTE_ARGS` with `-no_pin_access` in
`block/config.mk` and `block/gcd.mk`; on the accumulator the same routes,
wire and vias as with a second pin access, which took 200 of the
detailed route's 209 CPU-seconds).

## The gate

`make test` runs every check and every planted fault of
`tests/cases/faults.txt` (damaged copies in `build/faults/`, never committed),
then `tests/summary.tcl` prints the table, the gate's work (the ngspice data
rows it simulated, below) with its CPU and wall time beside it as
information (bash `times` of the shell that ran it), the rows of
`tests/cases/targets.txt` not yet met (evaluated by `tests/targets.tcl` on
this run's results), and `N passed, M failed, K undecided`. A check without
a result counts as undecided, and so does a figure whose quantity could not
be computed; the gate passes only with M = K = 0.
The gate writes only into `build/`: it regenerates the sign-off and block
reports and every datasheet there and compares each with the committed copy
(`reports/same-*`, `views/same-sheet-*`), which only `make` writes.

The Liberty is checked by re-simulation, not by re-reading what the
characterizer wrote: `tests/resim.tcl` writes its own decks (ngspice `.meas`,
tolerances tighter than the characterizer's: `reltol=1e-4`, `trtol=1`, `chgtol=1e-18`, a step at most 1/200 of the window) for every timing group of
a cell's first input (an adder's A, a MUX2's S), on every output rail, at
every condition its `when` covers (an unconditional group: the worst of them),
at three table points (both extreme corners of the table and the inner point
slew index 4, load index 2), at all three corners, and holds delay and
transition within 10 %. It reads the Liberty with its own parser
(`tests/libparse.tcl`), as a tool would. The release checks run after
the gate, since one target is the gate's own work count.

### Three outcomes, and a fault caught for its reason

Every check ends in one of three outcomes, which `tests/run.tcl` records
(`build/results/CHECK/ITEM.res`, with the checker's exit status and its
verdict line; the command and its `ORV_*` environment beside it, `ITEM.cmd`):
it passed (its last line `PASS ...`, exit 0), it failed, having run and
found a fault (`FAIL ...`, exit 1), or it could not decide (`UNDECIDED ...`,
exit 2: a missing tool, file or report section, an unparsed line, a
sub-tool that crashed or exited non-zero). A checker that gives no verdict
line, prints after its verdict (a crash after it), exits otherwise than its
verdict says, is killed by a signal or is not found is undecided too.
Undecided fails the gate, names the check and its input, and is never a
pass, a zero or a caught fault.

A planted fault names, in the last field of its row of
`tests/cases/faults.txt`, the reason it must produce: a regular expression
on the checker's FAIL line (for DRC the rule that must fire, for pin access
the pin the verdict must name alone, for the specification's values and the
counts of what is built the row itself). It is caught only when its check
fails for that reason; a FAIL for another reason fails the gate, and so does
a check that could not decide on the damaged copy.

Every check of the gate also has two planted cases of its own input
(`tests/inputfault.tcl`, rows of kind `remove`, `truncate`, `junk` or `nul`
with the check `input`): its command as this run recorded it, run again with
one input replaced by a copy in `build/faults/input/` that is missing,
holds the first half of its bytes, or has an unparsable line (printable, or
of NUL and 0xFF bytes) at its middle; the check must answer undecided. The
copy's first line says it is a deliberate test bug where its format has
comments, and `DELIBERATE-TEST-BUG.txt` beside it says so for every case;
the damaged copies of `tests/damage.tcl` carry the same note beside them
(`COPY.bug.txt`). The library's DRC records its own results
(`signoff/drc.py`): its cases run one cell's DRC, and the array of two cells,
alone (`tests/drcitem.tcl`). The summary has its cases too
(`tests/sumcheck.tcl`: a result removed, one garbled, the work count
removed), and so has the runner: four planted checkers in
`tests/cases/bad/` (PASS then exit 1, PASS then an error, PASS then killed,
FAIL with exit 0) must each be recorded undecided for that reason.

Read by the kit's own scripts, a verdict needs more than their exit status:
`run_drc.py` runs the extra rules in a second KLayout run whose failure it
does not always report, so `signoff/drc.py` (used by `signoff/kit.py` and
`signoff/kitcells.py` too) holds the exit, the printed verdict, each
KLayout run's own log ("completed in") and the merged report together, and
anything missing is undecided (planted: a copy of the kit's DRC folder whose
extra rules deck stops with an error, `tests/gdsdamage.py --extra-rules`,
given by `--drc-dir`). `run_lvs.py` likewise (its exit, its database and the
deck's log). ngspice's exit status is read (`orv::ngspice`: a run that exits
non-zero or is killed is refused, naming its deck), a waveform row of the
wrong width or a time past the last sample is refused (a cut-off run is not
settled levels), the mean of no delay is no figure (no `avg_edp`, never 0),
the gate-level simulation compiles anew every time, and the cells left out
for want of a load range are read from a Liberty that must be there
(`ORV_LIB`); the bad-input cases of `tests/cases/badinput.txt` hold each.

### What is not built yet

`tests/cases/targets.txt` holds, beside the figures, one row per deliverable
the specification or a library goal asks for that this run may lack, each
a count of what is missing, computed from what the run finds: the views of
a cell or macro (its MACRO in the LEF, its cell in each corner's Liberty,
its module in the Verilog, its datasheet), the verdicts of a routed block,
the keys of a result file, a techmap in `dist/`, the cells a routed netlist
instantiates. Rows: the RCA8 macros' views (the specification, Option and
Deliverable 5), the client's accumulator built four ways and signed off, its
energy per accumulate for each, the full-adder techmap, the 14T adders in
the block that uses every cell (the specification, CI), every cell of the
second gate set in each sizing (Zimmermann and Fichtner, Low-Power Logic
Styles, Sec. III-D, Fig. 4), the CMOS XNOR2, and the `_x1`/`_x2` drives of
the cells synthesis places. A row is met when its count is 0; `figures not
yet met:` is empty only when every row is, and `make release` refuses while
one is open. The names these rows expect (the cell names, the result
folders `build/results/acc-*` and `build/acc/*/energy.res`, the techmap
`dist/techmap/orvane_fa.v`) are the ones the work that builds them uses.
The counts themselves are checked on rows of each kind that name what this
run does build (`tests/cases/built.txt`, `tests/built.tcl`): each must count
0, and in a damaged copy one item made missing (a cell gone from a Liberty,
a block check failed, a result key renamed, the techmap's cell type changed,
a cell of the routed netlist renamed) must make that row alone count 1.

A figure that is the least or greatest over result files is taken over the
files of this run only: `make test` lists them (`build/results/gate.files`:
each cell's geometry, bench result and sign-off record, the pin-access
results of the cells the gate sweeps, the gate's work, the gcd figures of
both runs), and
a file an earlier `make` left, of a cell this run did not build or sweep, is
not read. Planted: a pin-access result with no track standing as a cell the
gate swept (the row `xor2-tracks`, its bound set at this run's value, is
refused) and as one this run does not build (ignored: released); a bench result
without `avg_edp`, as a bench whose delays all failed writes it (the row
`xor2-edp` not computed, never 0).

### The gate's budget

The gate's budget is a count, not a time: CPU and wall time grow with the
machine's load, the work does not. Every ngspice run goes through
`orv::ngspice` (`bench/lib.tcl`), which appends to the ledger `make test`
names (`build/results/gate.ledger`) the run's data rows (ngspice's `No. of
Data Rows`: the accepted time points of each transient, one per operating
point) and its analyses; `tests/cpu.tcl` sums them into
`build/results/gate.work`, and the row `gate-sims` holds the sum to its
budget. The gate's first simulation is a probe (`tests/ledgerprobe.tcl`,
one operating point), so that even a gate with nothing else to simulate
writes a ledger line: an absent or empty ledger means `ORV_LEDGER` never
reached ngspice and is refused, never counted 0, and so is a ledger line
that does not parse (planted: the work counted from an absent ledger and
from one with an unparsable line, each leaving the row not computed; the
release is refused naming it). The count is what this run simulated: a gate on a build that is up
to date simulates less than one from a clean clone, which CI runs.
`tests/ledger.tcl` (`ledger/count`) holds the counter to what ngspice writes:
an operating point and a transient of an RC through `orv::ngspice`, whose
ledger line must be the transient's written points plus one; in copies of
the counter, one row too few, one too many and a log line no longer found
are each caught.

The budget, 7 000 000 rows, comes from a gate from a clean clone on two
cores (`taskset -c 0,1 bash .ci/run`, the machine otherwise idle): it
simulated 6 094 976 rows (30 766 analyses in 665 ngspice runs; the count is
the same on every machine) and took 50.5 minutes (`.ci/run` whole; the gate
99.9 CPU-minutes, 71 % of them in ngspice). The rest of the gate (drawing,
extraction, DRC and LVS, the two routed blocks, pin access) does not grow
with the count, so a gate at the budget takes at most 50.5 x 7 000 000 /
6 094 976 = 58.0 minutes: within the 60 the specification (CI) allows. A
change that simulates more finds the time elsewhere first; until it does,
the row stands in the list of figures not yet met.

### The specification's values

`tests/cases/spec.txt` is one table of every value the specification and the
kit fix, each row with its source (a part of the specification, a kit file,
or a section of this page) and the places the flow uses it: the supplies
(1.08/1.20/1.32 V), the kit's corner names, model sections and temperatures
of every Liberty and bench, 100 C for leakage, L 0.13 um and the two device
names, the slice height (a multiple of 0.42 um, at most 7.56 um), the 50 %
delay and the kit's 20/80 % slew thresholds and table index, the Liberty
limits, the 10 % re-simulation tolerance, the blocks' SDC values and derates,
and the corner/RC pairs. `tests/spec.tcl` reads each value where the flow
really uses it (the Liberty headers and every input pin, this run's ngspice
decks, the Makefile and ORFS configs, the SDC files as written and as the
flow wrote them back, `tech/slice.tcl`, the netlists and LEF, and the record
of corners and parasitics the block STA writes, `build/block/sta.used`) and
compares; a place that yields nothing, or a file it cannot read, is
undecided. An SDC command the specification gives no value for
(`set_max_fanout`, `set_clock_uncertainty`, `set_clock_transition`,
`set_clock_latency`, `set_driving_cell`, `set_units`) is refused by the row
`sdc-commands`, never dropped: the flow's SDC files hold none (planted:
`set_max_fanout` and `set_clock_uncertainty` appended to the block's SDC,
each refused naming the command). The faults of `spec` in
`tests/cases/faults.txt` move one value of one file just past its table
value, above and below, for a supply, a temperature, a clock period, an I/O
delay, a derate, a limit and an RC pairing: each must fail naming that row
alone; the same value spelled otherwise must pass.

### The blocks' constraints

The specification sets no clock for the accumulator; `block/constraint.sdc`
gives it 16 ns, a period the slow corner (1.08 V, 125 C) meets with the
pass-transistor cells in its chain (about 2.6 ns of setup slack there,
`reports/block.md`). Input and output delays are 20 % of the period, as
ORFS's own designs set them (`flow/designs/ihp-sg13g2/gcd/constraint.sdc`,
`clk_io_pct 0.2`); inputs arrive with a 0.1 ns transition (near the kit's
second slew index, 0.0966 ns: the edge of a kit flop or buffer nearby) and
each output drives 0.01 pF (a few kit inputs and a short route). The gcd runs
with its own SDC, unchanged from ORFS (`tests/fixtures/gcd/constraint.sdc`:
2.8 ns, 20 % I/O). Neither sets a derate, and the platform sets none. The
kit has one parasitic corner per extractor: the cells are extracted once by
Magic with the kit's tech file and benched at every PVT corner with that
netlist; the block's SPEF comes from the platform's one OpenRCX model
(`rcx_patterns.rules`) and the block STA reads it at both corners.

## Maintaining the committed views

`dist/` and `docs/slice-template.md` are what `make` regenerates; `make test`
fails when they differ. After an intended change, `make update` copies the
regenerated views over the committed ones.

The reports (`reports/*.md`) and the datasheets (`dist/datasheets/`) are
written into `build/reports/` and `build/datasheets/`; `make` copies each
over the committed one when it differs. They hold no run time or other
figure of the machine (those go to the build log), so `make` from a clean
clone leaves `git status` clean when they are current. The gate compares
those whose inputs it rebuilds (the sign-off report, the block report,
every datasheet) and fails on a stale one; the others (the logic-style
study, the leakage study, the RCA8 study, pin access over every cell, the
gcd side by side, the kit findings but their per-cell table, which the gate
compares) need runs only `make` affords: run `make` and commit what it
rewrites before a commit that changes their inputs.
