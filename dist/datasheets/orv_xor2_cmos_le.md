# orv_xor2_cmos_le

2-input exclusive or in **cmos** style, **logical-effort** sizing.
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
| typ_1p20V_25C | A->Y positive | 0.338 / 0.288 | 5.12 / 8.61 | 0.101 | 4.94 |
|  | A->Y negative | 0.269 / 0.215 | 8.40 / 0.99 |  |  |
|  | B->Y positive | 0.360 / 0.311 | 5.57 / 10.29 |  |  |
|  | B->Y negative | 0.294 / 0.228 | 10.70 / 1.88 |  |  |
| slow_1p08V_125C | A->Y positive | 0.525 / 0.455 | 4.29 / 7.02 | 0.59 | 4.83 |
|  | A->Y negative | 0.409 / 0.340 | 6.86 / 1.08 |  |  |
|  | B->Y positive | 0.561 / 0.497 | 4.63 / 8.41 |  |  |
|  | B->Y negative | 0.450 / 0.360 | 8.66 / 1.75 |  |  |
| fast_1p32V_m40C | A->Y positive | 0.225 / 0.199 | 6.34 / 10.62 | 0.159 | 5.07 |
|  | A->Y negative | 0.179 / 0.156 | 10.33 / 0.94 |  |  |
|  | B->Y positive | 0.236 / 0.211 | 6.67 / 12.58 |  |  |
|  | B->Y negative | 0.192 / 0.163 | 13.22 / 2.13 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 10.89 fJ per transition, worst delay 243 ps; rank 3 of 5 by energy, 2 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
