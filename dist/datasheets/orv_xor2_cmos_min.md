# orv_xor2_cmos_min

2-input exclusive or in **cmos** style, **minimum** sizing.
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
| typ_1p20V_25C | A->Y non | 0.717 / 0.398 |  | 3.66 / 2.59 | 0.017 | 2.28 |
|  | B->Y non | 0.719 / 0.390 |  | 2.96 / 2.17 |  |  |
| slow_1p08V_125C | A->Y non | 1.317 / 0.665 |  | 3.02 / 2.15 | 0.12 | 2.23 |
|  | B->Y non | 1.329 / 0.653 |  | 2.42 / 1.78 |  |  |
| fast_1p32V_m40C | A->Y non | 0.458 / 0.275 |  | 4.52 / 3.24 | 0.022 | 2.32 |
|  | B->Y non | 0.457 / 0.267 |  | 3.75 / 2.79 |  |  |

Negative internal energy: some table entries of B->Y are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value).

Extracted bench (chain arrangement, tt 1.20 V): 5.35 fJ per transition, worst delay 288 ps; rank 1 of 5 by energy, 1 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
