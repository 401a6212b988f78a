# orv_mux2i_tg_min

2-input multiplexer, inverting output in **tg** style, **minimum** sizing.
Topology: MUX2 in CMOS with pass gates (CMOS+), 8 transistors (Zimmermann & Fichtner, Fig. 1(b), Table III):

| | |
|---|---|
| function | `Y = (!((S&A1)|((!S)&A0)))` |
| transistors | 8 (sg13_lv_nmos/pmos, L 0.13 um) |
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
| typ_1p20V_25C | S->Y positive | 0.409 / 0.294 | 3.08 / 2.14 | 0.007 | 4.91 |
|  | S->Y negative | 0.489 / 0.332 | 8.01 / -0.76 |  |  |
|  | A1->Y negative | 0.410 / 0.282 | 3.50 / -0.94 |  |  |
|  | A0->Y negative | 0.420 / 0.282 | 5.30 / -2.50 |  |  |
| slow_1p08V_125C | S->Y positive | 0.715 / 0.475 | 2.57 / 1.79 | 0.082 | 4.94 |
|  | S->Y negative | 0.863 / 0.544 | 6.52 / -0.54 |  |  |
|  | A1->Y negative | 0.716 / 0.460 | 2.90 / -0.77 |  |  |
|  | A0->Y negative | 0.739 / 0.458 | 4.35 / -2.01 |  |  |
| fast_1p32V_m40C | S->Y positive | 0.288 / 0.204 | 3.78 / 2.74 | 0.007 | 4.89 |
|  | S->Y negative | 0.345 / 0.228 | 9.83 / -0.88 |  |  |
|  | A1->Y negative | 0.293 / 0.193 | 4.19 / -1.10 |  |  |
|  | A0->Y negative | 0.298 / 0.194 | 6.38 / -3.04 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 7.35 fJ per transition, worst delay 310 ps; rank 3 of 4 by energy, 3 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
