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
| typ_1p20V_25C | A->Y positive | 0.458 / 0.378 | 7.61 / 40.15 | 0.015 | 3.42 |
|  | A->Y negative | 0.455 / 0.376 | 7.41 / 40.30 |  |  |
|  | B->Y positive | 0.466 / 0.390 | 9.50 / 41.25 |  |  |
|  | B->Y negative | 0.465 / 0.387 | 8.63 / 42.38 |  |  |
| slow_1p08V_125C | A->Y positive | 0.794 / 0.628 | 6.35 / 32.73 | 0.111 | 3.3 |
|  | A->Y negative | 0.789 / 0.625 | 6.18 / 32.83 |  |  |
|  | B->Y positive | 0.802 / 0.645 | 7.42 / 33.20 |  |  |
|  | B->Y negative | 0.800 / 0.638 | 6.74 / 34.02 |  |  |
| fast_1p32V_m40C | A->Y positive | 0.325 / 0.252 | 9.36 / 48.72 | 0.016 | 3.59 |
|  | A->Y negative | 0.323 / 0.251 | 9.11 / 48.91 |  |  |
|  | B->Y positive | 0.332 / 0.270 | 12.41 / 50.81 |  |  |
|  | B->Y negative | 0.332 / 0.268 | 11.35 / 52.22 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 15.22 fJ per transition, worst delay 381 ps; rank 4 of 5 by energy, 5 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
