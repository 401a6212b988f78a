# orv_xor2_cpl_le

2-input exclusive or in **cpl** style, **logical-effort** sizing, dual rail (every input and output with its complement).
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
| typ_1p20V_25C | A->Y non | 0.304 / 0.333 |  | 4.14 / 3.65 | 0.072 | 9.93 |
|  | B->Y non | 0.305 / 0.340 |  | 5.06 / 4.59 |  |  |
| slow_1p08V_125C | A->Y non | 0.462 / 0.554 |  | 3.39 / 3.00 | 0.341 | 9.54 |
|  | B->Y non | 0.463 / 0.562 |  | 3.82 / 3.44 |  |  |
| fast_1p32V_m40C | A->Y non | 0.208 / 0.225 |  | 5.06 / 4.46 | 0.127 | 11.74 |
|  | B->Y non | 0.207 / 0.235 |  | 6.78 / 6.21 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 17.84 fJ per transition, worst delay 319 ps; rank 5 of 5 by energy, 4 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
