# orv_mux2_cmos_le

2-input multiplexer in **cmos** style, **logical-effort** sizing.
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
| typ_1p20V_25C | S->Y negative | 0.396 / 0.354 | 12.30 / 7.41 | 0.088 | 5.37 |
|  | S->Y positive | 0.298 / 0.266 | 2.16 / 9.78 |  |  |
|  | A1->Y positive | 0.324 / 0.303 | 2.67 / 8.59 |  |  |
|  | A0->Y positive | 0.330 / 0.298 | 4.21 / 7.06 |  |  |
| slow_1p08V_125C | S->Y negative | 0.616 / 0.575 | 10.04 / 6.12 | 0.539 | 5.25 |
|  | S->Y positive | 0.468 / 0.430 | 2.06 / 7.95 |  |  |
|  | A1->Y positive | 0.503 / 0.485 | 2.32 / 6.93 |  |  |
|  | A0->Y positive | 0.513 / 0.477 | 3.52 / 5.72 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.261 / 0.237 | 15.06 / 8.75 | 0.13 | 5.48 |
|  | S->Y positive | 0.200 / 0.181 | 2.63 / 12.04 |  |  |
|  | A1->Y positive | 0.211 / 0.197 | 3.09 / 10.66 |  |  |
|  | A0->Y positive | 0.213 / 0.196 | 5.02 / 8.71 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 7.79 fJ per transition, worst delay 238 ps; rank 2 of 7 by energy, 2 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
