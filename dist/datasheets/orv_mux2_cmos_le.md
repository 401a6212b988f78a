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
| typ_1p20V_25C | S->Y negative | 0.393 / 0.354 | 12.36 / 7.34 | 0.088 | 5.41 |
|  | S->Y positive | 0.301 / 0.268 | 2.18 / 9.72 |  |  |
|  | A1->Y positive | 0.319 / 0.297 | 2.62 / 8.52 |  |  |
|  | A0->Y positive | 0.323 / 0.293 | 4.17 / 6.98 |  |  |
| slow_1p08V_125C | S->Y negative | 0.614 / 0.573 | 10.09 / 6.14 | 0.539 | 5.29 |
|  | S->Y positive | 0.467 / 0.429 | 2.03 / 7.94 |  |  |
|  | A1->Y positive | 0.499 / 0.481 | 2.30 / 6.86 |  |  |
|  | A0->Y positive | 0.508 / 0.473 | 3.50 / 5.66 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.260 / 0.236 | 14.95 / 8.68 | 0.13 | 5.53 |
|  | S->Y positive | 0.199 / 0.180 | 2.55 / 12.08 |  |  |
|  | A1->Y positive | 0.211 / 0.196 | 2.99 / 10.49 |  |  |
|  | A0->Y positive | 0.213 / 0.194 | 4.96 / 8.57 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 7.79 fJ per transition, worst delay 238 ps; rank 2 of 7 by energy, 2 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
