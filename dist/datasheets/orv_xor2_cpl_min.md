# orv_xor2_cpl_min

2-input exclusive or in **cpl** style, **minimum** sizing, dual rail (every input and output with its complement).
Topology: XOR2 in complementary pass-transistor logic (CPL), 10 transistors (Zimmermann & Fichtner, JSSC 1997, Fig. 1(e) structure, Table IV XOR CPL):

| | |
|---|---|
| function | `Y = (A^B)`, `Yn = !Y` |
| transistors | 10 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 5.76 x 3.78 um = 21.77 um^2 (12 CoreSites) |
| pins | A, An, B, Bn, Y, Yn on Metal2 (a generated slice, gen/orv.tcl); power VDD, VSS (Metal1 rails) |

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

Output levels (V, settled; extracted truth-table run, each output on the inter-cell wire and two kit inverters): lowest high / highest low:

| corner | Y | Yn | wrong |
|---|---|---|---|
| typ_1p20V_25C | 1.200 / 0.000 | 1.200 / 0.000 | - |
| slow_1p08V_125C | 1.080 / 0.000 | 1.080 / 0.000 | - |
| fast_1p32V_m40C | 1.320 / 0.000 | 1.320 / 0.000 | - |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt full swing (within 10 % of the rails). ss full swing (within 10 % of the rails).

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A->Y non | 0.457 / 0.374 |  | 3.74 / 3.26 | 0.02 | 8.57 |
|  | B->Y non | 0.465 / 0.387 |  | 4.55 / 4.08 |  |  |
| slow_1p08V_125C | A->Y non | 0.790 / 0.623 |  | 3.14 / 2.75 | 0.136 | 8.39 |
|  | B->Y non | 0.799 / 0.636 |  | 3.53 / 3.15 |  |  |
| fast_1p32V_m40C | A->Y non | 0.329 / 0.253 |  | 4.54 / 3.94 | 0.021 | 10.26 |
|  | B->Y non | 0.336 / 0.267 |  | 5.95 / 5.39 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 15.11 fJ per transition, worst delay 378 ps; rank 4 of 5 by energy, 5 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
