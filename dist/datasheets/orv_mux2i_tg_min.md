# orv_mux2i_tg_min

2-input multiplexer, inverting output in **tg** style, **minimum** sizing.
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
| typ_1p20V_25C | S->Y positive | 0.406 / 0.292 | 3.08 / 2.16 | 0.007 | 4.86 |
|  | S->Y negative | 0.495 / 0.337 | 8.02 / -0.76 |  |  |
|  | A1->Y negative | 0.408 / 0.278 | 3.51 / -0.95 |  |  |
|  | A0->Y negative | 0.416 / 0.278 | 5.30 / -2.51 |  |  |
| slow_1p08V_125C | S->Y positive | 0.714 / 0.476 | 2.57 / 1.75 | 0.082 | 4.91 |
|  | S->Y negative | 0.862 / 0.542 | 6.52 / -0.55 |  |  |
|  | A1->Y negative | 0.711 / 0.456 | 2.90 / -0.77 |  |  |
|  | A0->Y negative | 0.736 / 0.453 | 4.37 / -2.01 |  |  |
| fast_1p32V_m40C | S->Y positive | 0.289 / 0.202 | 3.73 / 2.72 | 0.007 | 4.85 |
|  | S->Y negative | 0.345 / 0.234 | 9.84 / -0.86 |  |  |
|  | A1->Y negative | 0.292 / 0.191 | 4.23 / -1.10 |  |  |
|  | A0->Y negative | 0.297 / 0.192 | 6.45 / -3.05 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 7.35 fJ per transition, worst delay 310 ps; rank 3 of 4 by energy, 3 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
