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
| typ_1p20V_25C | S->Y negative | 0.526 / 0.426 | 8.20 / 4.55 | 0.013 | 3.66 |
|  | S->Y positive | 0.427 / 0.344 | 1.81 / 6.89 |  |  |
|  | A1->Y positive | 0.444 / 0.380 | 2.01 / 4.71 |  |  |
|  | A0->Y positive | 0.447 / 0.376 | 2.71 / 3.98 |  |  |
| slow_1p08V_125C | S->Y negative | 0.938 / 0.745 | 6.72 / 3.81 | 0.113 | 3.61 |
|  | S->Y positive | 0.756 / 0.578 | 1.65 / 5.69 |  |  |
|  | A1->Y positive | 0.782 / 0.652 | 1.69 / 3.82 |  |  |
|  | A0->Y positive | 0.788 / 0.643 | 2.23 / 3.24 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.369 / 0.286 | 10.06 / 5.32 | 0.015 | 3.7 |
|  | S->Y positive | 0.303 / 0.227 | 2.16 / 8.56 |  |  |
|  | A1->Y positive | 0.309 / 0.247 | 2.37 / 5.82 |  |  |
|  | A0->Y positive | 0.310 / 0.244 | 3.26 / 4.92 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 4.90 fJ per transition, worst delay 271 ps; rank 1 of 7 by energy, 1 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
