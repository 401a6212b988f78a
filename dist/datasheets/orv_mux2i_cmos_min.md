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
| typ_1p20V_25C | S->Y positive | 0.769 / 0.460 | 2.12 / 6.78 | 0.009 | 4.18 |
|  | S->Y negative | 0.676 / 0.356 | 6.06 / -0.12 |  |  |
|  | A1->Y negative | 0.708 / 0.368 | 2.72 / 0.17 |  |  |
|  | A0->Y negative | 0.707 / 0.371 | 2.18 / 0.74 |  |  |
| slow_1p08V_125C | S->Y positive | 1.408 / 0.786 | 1.88 / 5.53 | 0.085 | 4.14 |
|  | S->Y negative | 1.244 / 0.591 | 5.03 / 0.08 |  |  |
|  | A1->Y negative | 1.309 / 0.614 | 2.21 / 0.18 |  |  |
|  | A0->Y negative | 1.307 / 0.619 | 1.78 / 0.63 |  |  |
| fast_1p32V_m40C | S->Y positive | 0.492 / 0.319 | 2.50 / 8.22 | 0.01 | 4.23 |
|  | S->Y negative | 0.434 / 0.247 | 7.37 / -0.22 |  |  |
|  | A1->Y negative | 0.451 / 0.253 | 3.32 / 0.17 |  |  |
|  | A0->Y negative | 0.450 / 0.255 | 2.64 / 0.88 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 4.15 fJ per transition, worst delay 299 ps; rank 1 of 4 by energy, 1 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
