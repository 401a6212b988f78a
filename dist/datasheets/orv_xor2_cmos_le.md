# orv_xor2_cmos_le

2-input exclusive or in **cmos** style, **logical-effort** sizing.
Topology: XOR2 in complementary CMOS, 12 transistors (Zimmermann & Fichtner, JSSC 1997, Table IV XOR CMOS):

| | |
|---|---|
| function | `Y = (A^B)` |
| transistors | 12 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 3.84 x 3.78 um = 14.52 um^2 (8 CoreSites) |
| pins | A, B, Y on Metal1 (a drawn row cell, gen/row.tcl; no Metal2); power VDD, VSS (Metal1 rails) |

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
| typ_1p20V_25C | A->Y non | 0.298 / 0.247 |  | 5.94 / 4.25 | 0.115 | 3.89 |
|  | B->Y non | 0.306 / 0.250 |  | 5.96 / 4.41 |  |  |
| slow_1p08V_125C | A->Y non | 0.454 / 0.388 |  | 4.85 / 3.54 | 0.592 | 3.78 |
|  | B->Y non | 0.468 / 0.394 |  | 4.80 / 3.62 |  |  |
| fast_1p32V_m40C | A->Y non | 0.197 / 0.175 |  | 7.28 / 5.16 | 0.225 | 4.01 |
|  | B->Y non | 0.200 / 0.175 |  | 7.43 / 5.44 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 8.54 fJ per transition, worst delay 199 ps; rank 2 of 5 by energy, 2 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
