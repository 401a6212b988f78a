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
| typ_1p20V_25C | A->Y positive | 0.342 / 0.289 | 5.22 / 8.62 | 0.101 | 4.98 |
|  | A->Y negative | 0.270 / 0.216 | 8.34 / 0.98 |  |  |
|  | B->Y positive | 0.361 / 0.311 | 5.53 / 10.21 |  |  |
|  | B->Y negative | 0.291 / 0.226 | 10.62 / 1.87 |  |  |
| slow_1p08V_125C | A->Y positive | 0.526 / 0.455 | 4.32 / 7.02 | 0.59 | 4.86 |
|  | A->Y negative | 0.409 / 0.340 | 6.82 / 1.06 |  |  |
|  | B->Y positive | 0.556 / 0.492 | 4.62 / 8.34 |  |  |
|  | B->Y negative | 0.447 / 0.359 | 8.58 / 1.75 |  |  |
| fast_1p32V_m40C | A->Y positive | 0.225 / 0.202 | 6.26 / 10.62 | 0.159 | 5.11 |
|  | A->Y negative | 0.179 / 0.155 | 10.19 / 0.94 |  |  |
|  | B->Y positive | 0.237 / 0.215 | 6.58 / 12.46 |  |  |
|  | B->Y negative | 0.190 / 0.160 | 13.06 / 2.06 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 10.89 fJ per transition, worst delay 243 ps; rank 3 of 5 by energy, 2 of 5 by EDP among the XOR2 cells (kit included), see reports/logic-styles.md.
