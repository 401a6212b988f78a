# orv_mux2_cpl_min

2-input multiplexer in **cpl** style, **minimum** sizing, dual rail (every input and output with its complement).
Topology: MUX2 in complementary pass-transistor logic (CPL), 10 transistors (Zimmermann & Fichtner, Fig. 1(e), Table III):

| | |
|---|---|
| function | `Y = ((S&A1)|((!S)&A0))`, `Yn = !Y` |
| transistors | 10 (sg13_lv_nmos/pmos, L 0.13 um) |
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
| typ_1p20V_25C | S->Y negative | 0.457 / 0.375 | 8.55 / 8.38 | 0.013 | 2.97 |
|  | S->Y positive | 0.459 / 0.379 | 9.16 / 7.30 |  |  |
|  | A1->Y positive | 0.450 / 0.366 | 7.26 / 6.25 |  |  |
|  | A0->Y positive | 0.450 / 0.365 | 7.19 / 6.29 |  |  |
| slow_1p08V_125C | S->Y negative | 0.785 / 0.614 | 6.62 / 6.46 | 0.099 | 2.89 |
|  | S->Y positive | 0.789 / 0.622 | 7.10 / 5.64 |  |  |
|  | A1->Y positive | 0.778 / 0.606 | 6.10 / 5.27 |  |  |
|  | A0->Y positive | 0.777 / 0.605 | 6.04 / 5.31 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.331 / 0.260 | 11.25 / 11.05 | 0.015 | 3.08 |
|  | S->Y positive | 0.332 / 0.263 | 12.00 / 9.74 |  |  |
|  | A1->Y positive | 0.325 / 0.247 | 8.80 / 7.60 |  |  |
|  | A0->Y positive | 0.325 / 0.246 | 8.72 / 7.66 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 10.68 fJ per transition, worst delay 341 ps; rank 3 of 7 by energy, 5 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
