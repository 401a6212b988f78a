# orv_mux2_dpl_le

2-input multiplexer in **dpl** style, **logical-effort** sizing, dual rail (every input and output with its complement).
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
| typ_1p20V_25C | S->Y negative | 0.295 / 0.254 | 3.29 / 2.68 | 0.029 | 8.35 |
|  | S->Y positive | 0.296 / 0.255 | 3.24 / 2.75 |  |  |
|  | A1->Y positive | 0.293 / 0.250 | 3.60 / 2.55 |  |  |
|  | A0->Y positive | 0.290 / 0.247 | 3.20 / 2.60 |  |  |
| slow_1p08V_125C | S->Y negative | 0.453 / 0.404 | 2.72 / 2.23 | 0.475 | 8.41 |
|  | S->Y positive | 0.455 / 0.406 | 2.68 / 2.28 |  |  |
|  | A1->Y positive | 0.449 / 0.398 | 3.02 / 2.16 |  |  |
|  | A0->Y positive | 0.443 / 0.393 | 2.68 / 2.18 |  |  |
| fast_1p32V_m40C | S->Y negative | 0.194 / 0.172 | 3.93 / 3.18 | 0.033 | 8.35 |
|  | S->Y positive | 0.195 / 0.173 | 3.85 / 3.28 |  |  |
|  | A1->Y positive | 0.196 / 0.173 | 4.26 / 2.99 |  |  |
|  | A0->Y positive | 0.194 / 0.171 | 3.80 / 3.08 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 17.70 fJ per transition, worst delay 292 ps; rank 7 of 7 by energy, 7 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
