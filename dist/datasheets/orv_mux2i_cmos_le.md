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
| typ_1p20V_25C | S->Y positive | 0.346 / 0.300 | 4.24 / 9.89 | 0.071 | 5.87 |
|  | S->Y negative | 0.256 / 0.207 | 8.52 / -0.06 |  |  |
|  | A1->Y negative | 0.290 / 0.227 | 6.16 / 0.34 |  |  |
|  | A0->Y negative | 0.287 / 0.231 | 4.82 / 1.73 |  |  |
| slow_1p08V_125C | S->Y positive | 0.538 / 0.471 | 3.61 / 8.11 | 0.456 | 5.75 |
|  | S->Y negative | 0.387 / 0.326 | 7.01 / 0.24 |  |  |
|  | A1->Y negative | 0.443 / 0.358 | 4.93 / 0.44 |  |  |
|  | A0->Y negative | 0.437 / 0.365 | 3.89 / 1.51 |  |  |
| fast_1p32V_m40C | S->Y positive | 0.226 / 0.205 | 5.09 / 12.13 | 0.105 | 5.99 |
|  | S->Y negative | 0.172 / 0.150 | 10.45 / -0.35 |  |  |
|  | A1->Y negative | 0.190 / 0.162 | 7.63 / 0.25 |  |  |
|  | A0->Y negative | 0.188 / 0.164 | 5.92 / 2.00 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 6.87 fJ per transition, worst delay 211 ps; rank 2 of 4 by energy, 2 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
