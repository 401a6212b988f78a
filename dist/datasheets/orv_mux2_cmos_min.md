# orv_mux2_cmos_min

2-input multiplexer in **cmos** style, **minimum** sizing.
Topology: MUX2 in complementary CMOS, 12 transistors (Zimmermann & Fichtner, JSSC 1997, Fig. 1(a), Table III):

| | |
|---|---|
| function | `Y = ((S&A1)|((!S)&A0))` |
| transistors | 12 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 5.28 x 3.78 um = 19.96 um^2 (11 CoreSites) |
| pins | A0, A1, S, Y; power VDD, VSS (Metal1 rails) |

| S | A1 | A0 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF; leakage and pin capacitance:

| corner | arc | rise / fall delay | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|
| typ_1p20V_25C | S->Y negative | 0.528 / 0.429 | 8.22 / 4.49 | 0.013 | 3.68 |
|  | S->Y positive | 0.428 / 0.342 | 1.82 / 6.87 |  |  |
|  | A1->Y positive | 0.441 / 0.374 | 2.00 / 4.68 |  |  |
|  | A0->Y positive | 0.443 / 0.370 | 2.71 / 3.96 |  |  |
| slow_1p08V_125C | S->Y negative | 0.932 / 0.743 | 6.73 / 3.83 | 0.113 | 3.63 |
|  | S->Y positive | 0.753 / 0.579 | 1.65 / 5.70 |  |  |
|  | A1->Y positive | 0.776 / 0.646 | 1.68 / 3.82 |  |  |
|  | A0->Y positive | 0.782 / 0.637 | 2.23 / 3.24 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.370 / 0.279 | 10.01 / 5.34 | 0.015 | 3.72 |
|  | S->Y positive | 0.302 / 0.229 | 2.25 / 8.51 |  |  |
|  | A1->Y positive | 0.309 / 0.245 | 2.40 / 5.75 |  |  |
|  | A0->Y positive | 0.310 / 0.243 | 3.29 / 4.85 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 4.90 fJ per transition, worst delay 271 ps; rank 1 of 7 by energy, 1 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
