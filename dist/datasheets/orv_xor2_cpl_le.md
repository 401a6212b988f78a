# orv_xor2_cpl_le

2-input exclusive or in **cpl** style, **logical-effort** sizing, dual rail (every input and output with its complement).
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
| typ_1p20V_25C | A->Y positive | 0.300 / 0.334 | 8.57 / 41.10 | 0.047 | 4.41 |
|  | A->Y negative | 0.298 / 0.332 | 8.35 / 41.24 |  |  |
|  | B->Y positive | 0.300 / 0.343 | 10.59 / 42.43 |  |  |
|  | B->Y negative | 0.300 / 0.341 | 9.83 / 43.48 |  |  |
| slow_1p08V_125C | A->Y positive | 0.461 / 0.550 | 6.83 / 33.18 | 0.268 | 4.37 |
|  | A->Y negative | 0.459 / 0.547 | 6.64 / 33.29 |  |  |
|  | B->Y positive | 0.462 / 0.558 | 7.83 / 33.71 |  |  |
|  | B->Y negative | 0.462 / 0.554 | 7.27 / 34.44 |  |  |
| fast_1p32V_m40C | A->Y positive | 0.208 / 0.228 | 10.36 / 49.72 | 0.058 | 4.47 |
|  | A->Y negative | 0.207 / 0.227 | 10.10 / 49.91 |  |  |
|  | B->Y positive | 0.208 / 0.239 | 14.21 / 52.72 |  |  |
|  | B->Y negative | 0.208 / 0.238 | 13.24 / 54.00 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 17.94 fJ per transition, worst delay 321 ps; rank 5 of 5 by energy, 4 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
