# orv_xor2_cmos_min

2-input exclusive or in **cmos** style, **minimum** sizing.
Topology: XOR2 in complementary CMOS, 12 transistors (Zimmermann & Fichtner, JSSC 1997, Table IV XOR CMOS):

| | |
|---|---|
| function | `Y = (A^B)` |
| transistors | 12 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 5.76 x 3.78 um = 21.77 um^2 (12 CoreSites) |
| pins | A, B, Y; power VDD, VSS (Metal1 rails) |

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF; leakage and pin capacitance:

| corner | arc | rise / fall delay | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|
| typ_1p20V_25C | A->Y positive | 0.770 / 0.447 | 3.09 / 5.47 | 0.014 | 3.32 |
|  | A->Y negative | 0.706 / 0.369 | 5.85 / 0.76 |  |  |
|  | B->Y positive | 0.796 / 0.466 | 3.65 / 6.17 |  |  |
|  | B->Y negative | 0.712 / 0.369 | 6.04 / 0.99 |  |  |
| slow_1p08V_125C | A->Y positive | 1.414 / 0.758 | 2.61 / 4.45 | 0.12 | 3.26 |
|  | A->Y negative | 1.301 / 0.614 | 4.83 / 0.74 |  |  |
|  | B->Y positive | 1.465 / 0.794 | 3.09 / 5.03 |  |  |
|  | B->Y negative | 1.319 / 0.616 | 4.97 / 0.93 |  |  |
| fast_1p32V_m40C | A->Y positive | 0.491 / 0.309 | 3.77 / 6.72 | 0.016 | 3.37 |
|  | A->Y negative | 0.452 / 0.256 | 7.19 / 0.92 |  |  |
|  | B->Y positive | 0.507 / 0.320 | 4.41 / 7.55 |  |  |
|  | B->Y negative | 0.453 / 0.254 | 7.46 / 1.19 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 7.56 fJ per transition, worst delay 374 ps; rank 1 of 5 by energy, 3 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
