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
| typ_1p20V_25C | A->Y positive | 0.764 / 0.449 | 3.07 / 5.44 | 0.014 | 3.3 |
|  | A->Y negative | 0.706 / 0.369 | 5.87 / 0.75 |  |  |
|  | B->Y positive | 0.790 / 0.469 | 3.64 / 6.15 |  |  |
|  | B->Y negative | 0.715 / 0.372 | 6.07 / 0.99 |  |  |
| slow_1p08V_125C | A->Y positive | 1.413 / 0.759 | 2.60 / 4.46 | 0.12 | 3.25 |
|  | A->Y negative | 1.301 / 0.614 | 4.84 / 0.74 |  |  |
|  | B->Y positive | 1.468 / 0.794 | 3.09 / 5.05 |  |  |
|  | B->Y negative | 1.322 / 0.619 | 5.00 / 0.92 |  |  |
| fast_1p32V_m40C | A->Y positive | 0.492 / 0.305 | 3.74 / 6.70 | 0.016 | 3.34 |
|  | A->Y negative | 0.452 / 0.257 | 7.20 / 0.89 |  |  |
|  | B->Y positive | 0.506 / 0.316 | 4.37 / 7.58 |  |  |
|  | B->Y negative | 0.455 / 0.255 | 7.49 / 1.17 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 7.56 fJ per transition, worst delay 374 ps; rank 1 of 5 by energy, 3 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
