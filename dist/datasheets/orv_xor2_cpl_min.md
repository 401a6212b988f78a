# orv_xor2_cpl_min

2-input exclusive or in **cpl** style, **minimum** sizing, dual rail (every input and output with its complement).
Topology: XOR2 in complementary pass-transistor logic (CPL), 10 transistors (Zimmermann & Fichtner, JSSC 1997, Fig. 1(e) structure, Table IV XOR CPL):

| | |
|---|---|
| function | `Y = (A^B)`, `Yn = !Y` |
| transistors | 10 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 5.76 x 3.78 um = 21.77 um^2 (12 CoreSites) |
| pins | A, An, B, Bn, Y, Yn; power VDD, VSS (Metal1 rails) |

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF; leakage and pin capacitance:

| corner | arc | rise / fall delay | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|
| typ_1p20V_25C | A->Y positive | 0.458 / 0.375 | 7.57 / 6.43 | 0.015 | 3.4 |
|  | A->Y negative | 0.456 / 0.373 | 7.38 / 6.57 |  |  |
|  | B->Y positive | 0.466 / 0.388 | 9.52 / 7.61 |  |  |
|  | B->Y negative | 0.465 / 0.385 | 8.68 / 8.71 |  |  |
| slow_1p08V_125C | A->Y positive | 0.792 / 0.624 | 6.36 / 5.45 | 0.111 | 3.34 |
|  | A->Y negative | 0.787 / 0.621 | 6.20 / 5.54 |  |  |
|  | B->Y positive | 0.800 / 0.639 | 7.40 / 5.89 |  |  |
|  | B->Y negative | 0.798 / 0.633 | 6.74 / 6.73 |  |  |
| fast_1p32V_m40C | A->Y positive | 0.330 / 0.253 | 9.19 / 7.78 | 0.016 | 3.52 |
|  | A->Y negative | 0.329 / 0.252 | 8.95 / 7.97 |  |  |
|  | B->Y positive | 0.336 / 0.268 | 12.42 / 10.10 |  |  |
|  | B->Y negative | 0.336 / 0.266 | 11.39 / 11.44 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 15.22 fJ per transition, worst delay 381 ps; rank 4 of 5 by energy, 5 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
