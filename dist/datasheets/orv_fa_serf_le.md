# orv_fa_serf_le

Full adder (c carry-in, co carry-out) in **serf** style, **logical-effort** sizing.
Topology: full adder, 10-transistor SERF (static energy recovery full adder): two 4-transistor XNORs and a 2-transistor carry mux.

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 10 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 5.76 x 3.78 um = 21.77 um^2 (12 CoreSites) |
| pins | A, B, C, S, Co on Metal2 (a generated slice, gen/orv.tcl); power VDD, VSS (Metal1 rails) |

| A | B | C | S | Co |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

Output levels (V, settled; extracted truth-table run, each output on the inter-cell wire and two kit inverters): lowest high / highest low:

| corner | S | Co | wrong |
|---|---|---|---|
| typ_1p20V_25C | 0.760 / 0.001 | 1.200 / 0.396 | Co at 110 (0.48 V) |
| slow_1p08V_125C | 0.690 / 0.001 | 1.080 / 0.332 | Co at 110 (0.45 V) |
| fast_1p32V_m40C | 0.886 / 0.001 | 1.320 / 0.400 | Co at 110 (0.58 V) |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt S high >= 0.70, low <= 0.05; Co high >= 1.15, low <= 0.45; wrong: Co at 110. ss S high >= 0.65, low <= 0.05; Co high >= 1.05, low <= 0.40; wrong: Co at 110.
**Does not work** (at tt 1.20 V Co wrong at vector 110; at ss 1.08 V Co wrong at vector 110): not characterized; `dont_use : true` in every Liberty corner.

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | not characterized: does not work | | | | | |
| slow_1p08V_125C | not characterized: does not work | | | | | |
| fast_1p32V_m40C | not characterized: does not work | | | | | |

Extracted bench (chain arrangement, tt 1.20 V): 9.62 fJ per transition over the edges that switched; it fails (an output does not switch or settles on the wrong side), so it is not ranked among the 11 FA cells that work (kit included), see reports/logic-styles.md.
