# orv_mux2_dpl_min

2-input multiplexer in **dpl** style, **minimum** sizing, dual rail (every input and output with its complement).
Topology: MUX2 in double pass-transistor logic (DPL), 12 transistors (Zimmermann & Fichtner, Table III):

| | |
|---|---|
| function | `Y = ((S&A1)|((!S)&A0))`, `Yn = !Y` |
| transistors | 12 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 6.72 x 3.78 um = 25.40 um^2 (14 CoreSites) |
| pins | A0, A0n, A1, A1n, S, Sn, Y, Yn; power VDD, VSS (Metal1 rails) |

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
| typ_1p20V_25C | S->Y negative | 0.432 / 0.314 | 2.82 / 2.29 | 0.007 | 6.01 |
|  | S->Y positive | 0.435 / 0.316 | 2.77 / 2.36 |  |  |
|  | A1->Y positive | 0.429 / 0.296 | 3.12 / 2.22 |  |  |
|  | A0->Y positive | 0.424 / 0.294 | 2.75 / 2.26 |  |  |
| slow_1p08V_125C | S->Y negative | 0.754 / 0.507 | 2.35 / 1.91 | 0.109 | 6.02 |
|  | S->Y positive | 0.758 / 0.510 | 2.30 / 1.98 |  |  |
|  | A1->Y positive | 0.753 / 0.484 | 2.62 / 1.89 |  |  |
|  | A0->Y positive | 0.743 / 0.480 | 2.30 / 1.91 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.306 / 0.217 | 3.35 / 2.71 | 0.006 | 5.99 |
|  | S->Y positive | 0.307 / 0.219 | 3.29 / 2.79 |  |  |
|  | A1->Y positive | 0.306 / 0.202 | 3.74 / 2.62 |  |  |
|  | A0->Y positive | 0.302 / 0.201 | 3.29 / 2.69 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 13.05 fJ per transition, worst delay 308 ps; rank 6 of 7 by energy, 6 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
