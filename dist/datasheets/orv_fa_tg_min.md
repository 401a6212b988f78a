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
| typ_1p20V_25C | A->S positive | 0.508 / 0.401 | 6.90 / 17.64 | 0.033 | 11.48 |
|  | A->S negative | 0.646 / 0.464 | 24.79 / 36.42 |  |  |
|  | B->S positive | 0.657 / 0.517 | 15.25 / 19.40 |  |  |
|  | B->S negative | 0.749 / 0.645 | 23.96 / 46.69 |  |  |
|  | C->S positive | 0.529 / 0.492 | 3.13 / 12.46 |  |  |
|  | C->S negative | 0.418 / 0.292 | 15.00 / 37.98 |  |  |
|  | A->Co positive | 0.532 / 0.571 | 2.73 / 58.48 |  |  |
|  | B->Co positive | 0.698 / 0.547 | 13.01 / 57.65 |  |  |
|  | C->Co positive | 0.554 / 0.535 | 4.30 / 48.70 |  |  |
| slow_1p08V_125C | A->S positive | 0.912 / 0.691 | 6.18 / 14.54 | 0.31 | 11.5 |
|  | A->S negative | 1.156 / 0.808 | 20.33 / 29.78 |  |  |
|  | B->S positive | 1.193 / 0.907 | 12.51 / 15.80 |  |  |
|  | B->S negative | 1.375 / 1.173 | 19.47 / 38.01 |  |  |
|  | C->S positive | 0.926 / 0.864 | 2.68 / 10.25 |  |  |
|  | C->S negative | 0.742 / 0.485 | 12.49 / 31.05 |  |  |
|  | A->Co positive | 0.954 / 1.014 | 2.49 / 47.62 |  |  |
|  | B->Co positive | 1.277 / 0.966 | 10.72 / 46.76 |  |  |
|  | C->Co positive | 0.982 / 0.945 | 3.77 / 39.79 |  |  |
| fast_1p32V_m40C | A->S positive | 0.345 / 0.273 | 8.54 / 21.40 | 0.034 | 11.48 |
|  | A->S negative | 0.440 / 0.309 | 29.95 / 43.88 |  |  |
|  | B->S positive | 0.434 / 0.342 | 19.77 / 23.77 |  |  |
|  | B->S negative | 0.523 / 0.422 | 29.29 / 57.13 |  |  |
|  | C->S positive | 0.371 / 0.330 | 3.66 / 15.00 |  |  |
|  | C->S negative | 0.297 / 0.199 | 17.88 / 45.73 |  |  |
|  | A->Co positive | 0.364 / 0.371 | 3.12 / 70.72 |  |  |
|  | B->Co positive | 0.458 / 0.362 | 16.37 / 70.06 |  |  |
|  | C->Co positive | 0.391 / 0.352 | 4.96 / 58.66 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 28.48 fJ per transition, worst delay 773 ps; rank 4 of 8 by energy, 3 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
