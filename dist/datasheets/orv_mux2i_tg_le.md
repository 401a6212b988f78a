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
| typ_1p20V_25C | S->Y positive | 0.283 / 0.238 | 3.78 / 2.79 | 0.033 | 7.17 |
|  | S->Y negative | 0.356 / 0.299 | 11.30 / -1.40 |  |  |
|  | A1->Y negative | 0.279 / 0.237 | 4.64 / -1.67 |  |  |
|  | A0->Y negative | 0.285 / 0.238 | 7.30 / -4.08 |  |  |
| slow_1p08V_125C | S->Y positive | 0.430 / 0.383 | 3.16 / 2.25 | 0.321 | 7.25 |
|  | S->Y negative | 0.542 / 0.479 | 9.16 / -1.11 |  |  |
|  | A1->Y negative | 0.424 / 0.380 | 3.88 / -1.42 |  |  |
|  | A0->Y negative | 0.439 / 0.378 | 6.00 / -3.31 |  |  |
| fast_1p32V_m40C | S->Y positive | 0.189 / 0.166 | 4.59 / 3.52 | 0.049 | 7.16 |
|  | S->Y negative | 0.233 / 0.202 | 13.72 / -1.66 |  |  |
|  | A1->Y negative | 0.187 / 0.166 | 5.49 / -1.91 |  |  |
|  | A0->Y negative | 0.192 / 0.167 | 8.80 / -4.94 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 10.21 fJ per transition, worst delay 296 ps; rank 4 of 4 by energy, 4 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
