# orv_mux2_cpl_le

2-input multiplexer in **cpl** style, **logical-effort** sizing, dual rail (every input and output with its complement).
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
| typ_1p20V_25C | S->Y negative | 0.297 / 0.334 | 9.79 / 43.24 | 0.042 | 3.75 |
|  | S->Y positive | 0.297 / 0.336 | 10.30 / 42.18 |  |  |
|  | A1->Y positive | 0.296 / 0.326 | 8.23 / 40.96 |  |  |
|  | A0->Y positive | 0.296 / 0.325 | 8.15 / 41.01 |  |  |
| slow_1p08V_125C | S->Y negative | 0.456 / 0.541 | 7.19 / 34.26 | 0.234 | 3.71 |
|  | S->Y positive | 0.456 / 0.544 | 7.59 / 33.51 |  |  |
|  | A1->Y positive | 0.454 / 0.536 | 6.61 / 33.07 |  |  |
|  | A0->Y positive | 0.453 / 0.535 | 6.54 / 33.11 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.205 / 0.233 | 13.16 / 53.68 | 0.057 | 3.82 |
|  | S->Y positive | 0.206 / 0.234 | 13.85 / 52.42 |  |  |
|  | A1->Y positive | 0.206 / 0.222 | 9.99 / 49.56 |  |  |
|  | A0->Y positive | 0.205 / 0.222 | 9.91 / 49.62 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 12.59 fJ per transition, worst delay 299 ps; rank 5 of 7 by energy, 4 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
