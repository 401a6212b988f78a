# orv_mux2i_cmos_le

2-input multiplexer, inverting output in **cmos** style, **logical-effort** sizing.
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
| typ_1p20V_25C | S->Y positive | 0.348 / 0.300 | 4.33 / 9.92 | 0.071 | 5.91 |
|  | S->Y negative | 0.257 / 0.208 | 8.47 / -0.07 |  |  |
|  | A1->Y negative | 0.287 / 0.224 | 6.07 / 0.32 |  |  |
|  | A0->Y negative | 0.284 / 0.228 | 4.74 / 1.71 |  |  |
| slow_1p08V_125C | S->Y positive | 0.537 / 0.472 | 3.63 / 8.11 | 0.456 | 5.79 |
|  | S->Y negative | 0.388 / 0.326 | 6.96 / 0.23 |  |  |
|  | A1->Y negative | 0.440 / 0.356 | 4.86 / 0.42 |  |  |
|  | A0->Y negative | 0.434 / 0.363 | 3.83 / 1.50 |  |  |
| fast_1p32V_m40C | S->Y positive | 0.230 / 0.209 | 5.09 / 12.12 | 0.105 | 6.04 |
|  | S->Y negative | 0.171 / 0.150 | 10.32 / -0.36 |  |  |
|  | A1->Y negative | 0.188 / 0.159 | 7.47 / 0.20 |  |  |
|  | A0->Y negative | 0.186 / 0.161 | 5.79 / 1.96 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 6.87 fJ per transition, worst delay 211 ps; rank 2 of 4 by energy, 2 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
