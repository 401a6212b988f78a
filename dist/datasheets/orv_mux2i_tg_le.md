# orv_mux2i_tg_le

2-input multiplexer, inverting output in **tg** style, **logical-effort** sizing.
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
| typ_1p20V_25C | S->Y positive | 0.283 / 0.240 | 3.77 / 2.79 | 0.033 | 7.23 |
|  | S->Y negative | 0.352 / 0.296 | 11.26 / -1.42 |  |  |
|  | A1->Y negative | 0.281 / 0.241 | 4.62 / -1.65 |  |  |
|  | A0->Y negative | 0.289 / 0.241 | 7.28 / -4.06 |  |  |
| slow_1p08V_125C | S->Y positive | 0.434 / 0.384 | 3.18 / 2.24 | 0.321 | 7.29 |
|  | S->Y negative | 0.545 / 0.477 | 9.14 / -1.10 |  |  |
|  | A1->Y negative | 0.428 / 0.385 | 3.87 / -1.40 |  |  |
|  | A0->Y negative | 0.444 / 0.383 | 6.00 / -3.30 |  |  |
| fast_1p32V_m40C | S->Y positive | 0.185 / 0.162 | 4.51 / 3.55 | 0.049 | 7.22 |
|  | S->Y negative | 0.233 / 0.203 | 13.79 / -1.73 |  |  |
|  | A1->Y negative | 0.189 / 0.167 | 5.46 / -1.93 |  |  |
|  | A0->Y negative | 0.193 / 0.168 | 8.74 / -4.94 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 10.21 fJ per transition, worst delay 296 ps; rank 4 of 4 by energy, 4 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
