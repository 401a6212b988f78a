# orv_mux2_cmos_min

2-input multiplexer in **cmos** style, **minimum** sizing.
Topology: MUX2 in complementary CMOS, 12 transistors (Zimmermann & Fichtner, JSSC 1997, Fig. 1(a), Table III):

| | |
|---|---|
| function | `Y = ((S&A1)|((!S)&A0))` |
| transistors | 12 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 5.28 x 3.78 um = 19.96 um^2 (11 CoreSites) |
| pins | A0, A1, S, Y on Metal2 (a generated slice, gen/orv.tcl); power VDD, VSS (Metal1 rails) |

| S | A1 | A0 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

Output levels (V, settled; extracted truth-table run, each output on the inter-cell wire and two kit inverters): lowest high / highest low:

| corner | Y | wrong |
|---|---|---|
| typ_1p20V_25C | 1.200 / 0.000 | - |
| slow_1p08V_125C | 1.080 / 0.000 | - |
| fast_1p32V_m40C | 1.320 / 0.000 | - |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt full swing (within 10 % of the rails). ss full swing (within 10 % of the rails).

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | S->Y non | 0.478 / 0.386 |  | 5.02 / 5.69 | 0.016 | 3.68 |
|  | A1->Y positive | 0.441 / 0.374 |  | 2.00 / 4.70 |  |  |
|  | A0->Y positive | 0.443 / 0.370 |  | 2.71 / 3.97 |  |  |
| slow_1p08V_125C | S->Y non | 0.843 / 0.661 |  | 4.19 / 4.76 | 0.114 | 3.63 |
|  | A1->Y positive | 0.776 / 0.646 |  | 1.68 / 3.82 |  |  |
|  | A0->Y positive | 0.782 / 0.638 |  | 2.23 / 3.24 |  |  |
| fast_1p32V_m40C | S->Y non | 0.336 / 0.254 |  | 6.13 / 6.93 | 0.021 | 3.72 |
|  | A1->Y positive | 0.309 / 0.245 |  | 2.40 / 5.77 |  |  |
|  | A0->Y positive | 0.310 / 0.243 |  | 3.29 / 4.87 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 4.86 fJ per transition, worst delay 269 ps; rank 1 of 7 by energy, 1 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
