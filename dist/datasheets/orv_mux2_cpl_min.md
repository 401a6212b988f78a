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
| typ_1p20V_25C | S->Y negative | 0.457 / 0.378 | 8.50 / 42.06 | 0.013 | 2.98 |
|  | S->Y positive | 0.460 / 0.382 | 9.13 / 40.95 |  |  |
|  | A1->Y positive | 0.449 / 0.369 | 7.29 / 39.97 |  |  |
|  | A0->Y positive | 0.448 / 0.369 | 7.21 / 40.01 |  |  |
| slow_1p08V_125C | S->Y negative | 0.789 / 0.618 | 6.59 / 33.74 | 0.099 | 2.86 |
|  | S->Y positive | 0.792 / 0.627 | 7.11 / 32.94 |  |  |
|  | A1->Y positive | 0.780 / 0.609 | 6.08 / 32.54 |  |  |
|  | A0->Y positive | 0.779 / 0.608 | 6.02 / 32.58 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.326 / 0.261 | 11.27 / 51.87 | 0.015 | 3.16 |
|  | S->Y positive | 0.327 / 0.264 | 12.01 / 50.47 |  |  |
|  | A1->Y positive | 0.319 / 0.245 | 8.95 / 48.51 |  |  |
|  | A0->Y positive | 0.318 / 0.244 | 8.87 / 48.57 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 10.68 fJ per transition, worst delay 341 ps; rank 3 of 7 by energy, 5 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
