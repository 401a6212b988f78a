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
| typ_1p20V_25C | S->Y negative | 0.302 / 0.332 | 9.68 / 9.40 | 0.042 | 3.7 |
|  | S->Y positive | 0.302 / 0.334 | 10.17 / 8.45 |  |  |
|  | A1->Y positive | 0.301 / 0.326 | 8.08 / 7.08 |  |  |
|  | A0->Y positive | 0.301 / 0.325 | 8.01 / 7.12 |  |  |
| slow_1p08V_125C | S->Y negative | 0.457 / 0.545 | 7.28 / 7.04 | 0.234 | 3.68 |
|  | S->Y positive | 0.458 / 0.549 | 7.67 / 6.32 |  |  |
|  | A1->Y positive | 0.457 / 0.541 | 6.64 / 5.82 |  |  |
|  | A0->Y positive | 0.456 / 0.540 | 6.58 / 5.85 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.204 / 0.229 | 12.97 / 12.70 | 0.057 | 3.82 |
|  | S->Y positive | 0.205 / 0.230 | 13.66 / 11.48 |  |  |
|  | A1->Y positive | 0.206 / 0.220 | 9.87 / 8.67 |  |  |
|  | A0->Y positive | 0.206 / 0.220 | 9.78 / 8.73 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 12.59 fJ per transition, worst delay 299 ps; rank 5 of 7 by energy, 4 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
