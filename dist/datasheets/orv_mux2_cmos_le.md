# orv_mux2_cmos_le

2-input multiplexer in **cmos** style, **logical-effort** sizing.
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
| typ_1p20V_25C | S->Y non | 0.347 / 0.311 |  | 7.26 / 8.53 | 0.106 | 5.41 |
|  | A1->Y positive | 0.319 / 0.297 |  | 2.61 / 8.51 |  |  |
|  | A0->Y positive | 0.324 / 0.293 |  | 4.16 / 6.98 |  |  |
| slow_1p08V_125C | S->Y non | 0.541 / 0.501 |  | 6.06 / 7.04 | 0.543 | 5.29 |
|  | A1->Y positive | 0.499 / 0.480 |  | 2.29 / 6.86 |  |  |
|  | A0->Y positive | 0.508 / 0.473 |  | 3.49 / 5.66 |  |  |
| fast_1p32V_m40C | S->Y non | 0.230 / 0.208 |  | 8.76 / 10.38 | 0.22 | 5.53 |
|  | A1->Y positive | 0.211 / 0.196 |  | 3.00 / 10.49 |  |  |
|  | A0->Y positive | 0.213 / 0.194 |  | 4.96 / 8.57 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 7.75 fJ per transition, worst delay 237 ps; rank 2 of 7 by energy, 2 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
