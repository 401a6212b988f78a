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
| typ_1p20V_25C | S->Y negative | 0.429 / 0.313 | 2.81 / 35.99 | 0.007 | 5.96 |
|  | S->Y positive | 0.431 / 0.315 | 2.76 / 36.05 |  |  |
|  | A1->Y positive | 0.426 / 0.292 | 3.11 / 35.89 |  |  |
|  | A0->Y positive | 0.421 / 0.290 | 2.73 / 35.94 |  |  |
| slow_1p08V_125C | S->Y negative | 0.756 / 0.510 | 2.34 / 29.21 | 0.109 | 6.01 |
|  | S->Y positive | 0.761 / 0.513 | 2.31 / 29.26 |  |  |
|  | A1->Y positive | 0.749 / 0.480 | 2.63 / 29.18 |  |  |
|  | A0->Y positive | 0.740 / 0.477 | 2.30 / 29.19 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.306 / 0.214 | 3.37 / 43.50 | 0.006 | 5.94 |
|  | S->Y positive | 0.308 / 0.216 | 3.31 / 43.59 |  |  |
|  | A1->Y positive | 0.304 / 0.200 | 3.74 / 43.41 |  |  |
|  | A0->Y positive | 0.301 / 0.199 | 3.31 / 43.49 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 13.05 fJ per transition, worst delay 308 ps; rank 6 of 7 by energy, 6 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
