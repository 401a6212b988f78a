# orv_xor2_cmos_min

2-input exclusive or in **cmos** style, **minimum** sizing.
Topology: XOR2 in complementary CMOS, 12 transistors (Zimmermann & Fichtner, JSSC 1997, Table IV XOR CMOS):

| | |
|---|---|
| function | `Y = (A^B)` |
| transistors | 12 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 5.76 x 3.78 um = 21.77 um^2 (12 CoreSites) |
| pins | A, B, Y on Metal2 (a generated slice, gen/orv.tcl); power VDD, VSS (Metal1 rails) |

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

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
| typ_1p20V_25C | A->Y non | 0.738 / 0.409 |  | 4.48 / 3.10 | 0.017 | 3.32 |
|  | B->Y non | 0.755 / 0.418 |  | 4.85 / 3.57 |  |  |
| slow_1p08V_125C | A->Y non | 1.358 / 0.686 |  | 3.72 / 2.60 | 0.12 | 3.28 |
|  | B->Y non | 1.392 / 0.704 |  | 4.02 / 2.98 |  |  |
| fast_1p32V_m40C | A->Y non | 0.472 / 0.283 |  | 5.48 / 3.83 | 0.022 | 3.37 |
|  | B->Y non | 0.480 / 0.287 |  | 5.93 / 4.37 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 7.56 fJ per transition, worst delay 374 ps; rank 1 of 5 by energy, 3 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
