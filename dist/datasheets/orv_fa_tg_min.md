# orv_fa_tg_min

Full adder (c carry-in, co carry-out) in **tg** style, **minimum** sizing.
Topology: full adder, pure pass-gate (transmission gate) version, 24 transistors (Zimmermann & Fichtner Table II, TGATE):

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 24 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 13.44 x 3.78 um = 50.80 um^2 (28 CoreSites) |
| pins | A, B, C, S, Co; power VDD, VSS (Metal1 rails) |

| A | B | C | S | Co |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF; leakage and pin capacitance:

| corner | arc | rise / fall delay | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|
| typ_1p20V_25C | A->S negative | 0.644 / 0.465 | 24.73 / 2.75 | 0.033 | 11.55 |
|  | A->Co positive | 0.531 / 0.569 | shared |  |  |
|  | A->S positive | 0.506 / 0.404 | 7.08 / 17.60 |  |  |
|  | B->S negative | 0.753 / 0.647 | 23.98 / 13.28 |  |  |
|  | B->Co positive | 0.694 / 0.546 | shared |  |  |
|  | B->S positive | 0.653 / 0.516 | 15.71 / 19.45 |  |  |
|  | C->S negative | 0.423 / 0.297 | 14.98 / 4.35 |  |  |
|  | C->Co positive | 0.557 / 0.533 | shared |  |  |
|  | C->S positive | 0.527 / 0.493 | 3.17 / 12.40 |  |  |
| slow_1p08V_125C | A->S negative | 1.156 / 0.808 | 20.29 / 2.48 | 0.31 | 11.56 |
|  | A->Co positive | 0.950 / 1.008 | shared |  |  |
|  | A->S positive | 0.910 / 0.686 | 6.16 / 14.47 |  |  |
|  | B->S negative | 1.361 / 1.156 | 19.45 / 10.81 |  |  |
|  | B->Co positive | 1.269 / 0.956 | shared |  |  |
|  | B->S positive | 1.191 / 0.899 | 12.63 / 15.77 |  |  |
|  | C->S negative | 0.744 / 0.489 | 12.48 / 3.77 |  |  |
|  | C->Co positive | 0.979 / 0.945 | shared |  |  |
|  | C->S positive | 0.925 / 0.865 | 2.71 / 10.22 |  |  |
| fast_1p32V_m40C | A->S negative | 0.443 / 0.304 | 29.87 / 3.18 | 0.034 | 11.56 |
|  | A->Co positive | 0.364 / 0.373 | shared |  |  |
|  | A->S positive | 0.348 / 0.272 | 8.70 / 21.39 |  |  |
|  | B->S negative | 0.514 / 0.409 | 29.49 / 16.31 |  |  |
|  | B->Co positive | 0.456 / 0.360 | shared |  |  |
|  | B->S positive | 0.433 / 0.342 | 19.78 / 23.97 |  |  |
|  | C->S negative | 0.299 / 0.202 | 17.86 / 4.97 |  |  |
|  | C->Co positive | 0.386 / 0.352 | shared |  |  |
|  | C->S positive | 0.368 / 0.327 | 3.72 / 14.95 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 28.48 fJ per transition, worst delay 773 ps; rank 4 of 8 by energy, 3 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
