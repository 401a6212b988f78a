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
| typ_1p20V_25C | A->Y positive | 0.305 / 0.334 | 8.37 / 7.24 | 0.047 | 4.36 |
|  | A->Y negative | 0.304 / 0.332 | 8.18 / 7.35 |  |  |
|  | B->Y positive | 0.305 / 0.341 | 10.47 / 8.71 |  |  |
|  | B->Y negative | 0.305 / 0.339 | 9.77 / 9.65 |  |  |
| slow_1p08V_125C | A->Y positive | 0.463 / 0.556 | 6.87 / 5.94 | 0.268 | 4.34 |
|  | A->Y negative | 0.461 / 0.552 | 6.69 / 6.05 |  |  |
|  | B->Y positive | 0.463 / 0.564 | 7.93 / 6.53 |  |  |
|  | B->Y negative | 0.464 / 0.560 | 7.37 / 7.24 |  |  |
| fast_1p32V_m40C | A->Y positive | 0.209 / 0.226 | 10.23 / 8.81 | 0.058 | 4.47 |
|  | A->Y negative | 0.208 / 0.225 | 9.97 / 9.00 |  |  |
|  | B->Y positive | 0.207 / 0.235 | 14.01 / 11.78 |  |  |
|  | B->Y negative | 0.207 / 0.234 | 13.06 / 13.02 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 17.94 fJ per transition, worst delay 321 ps; rank 5 of 5 by energy, 4 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
