# orv_mux2i_cmos_min

2-input multiplexer, inverting output in **cmos** style, **minimum** sizing.
Topology: inverting MUX2 in complementary CMOS without the output inverter, 10 transistors (Zimmermann & Fichtner, Table III, CMOS without output inverter):

| | |
|---|---|
| function | `Y = (!((S&A1)|((!S)&A0)))` |
| transistors | 10 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 4.32 x 3.78 um = 16.33 um^2 (9 CoreSites) |
| pins | A0, A1, S, Y; power VDD, VSS (Metal1 rails) |

| S | A1 | A0 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF; leakage and pin capacitance:

| corner | arc | rise / fall delay | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|
| typ_1p20V_25C | S->Y positive | 0.765 / 0.464 | 2.09 / 6.71 | 0.009 | 4.16 |
|  | S->Y negative | 0.676 / 0.356 | 6.08 / -0.13 |  |  |
|  | A1->Y negative | 0.711 / 0.371 | 2.73 / 0.17 |  |  |
|  | A0->Y negative | 0.710 / 0.373 | 2.19 / 0.74 |  |  |
| slow_1p08V_125C | S->Y positive | 1.409 / 0.782 | 1.84 / 5.54 | 0.085 | 4.11 |
|  | S->Y negative | 1.243 / 0.590 | 5.06 / 0.07 |  |  |
|  | A1->Y negative | 1.313 / 0.616 | 2.23 / 0.18 |  |  |
|  | A0->Y negative | 1.311 / 0.621 | 1.80 / 0.63 |  |  |
| fast_1p32V_m40C | S->Y positive | 0.491 / 0.316 | 2.45 / 8.21 | 0.01 | 4.21 |
|  | S->Y negative | 0.434 / 0.247 | 7.40 / -0.26 |  |  |
|  | A1->Y negative | 0.453 / 0.255 | 3.35 / 0.18 |  |  |
|  | A0->Y negative | 0.452 / 0.256 | 2.67 / 0.89 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 4.15 fJ per transition, worst delay 299 ps; rank 1 of 4 by energy, 1 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
