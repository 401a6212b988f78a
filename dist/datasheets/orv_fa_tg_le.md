# orv_fa_tg_le

Full adder (c carry-in, co carry-out) in **tg** style, **logical-effort** sizing.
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
| typ_1p20V_25C | A->S negative | 0.495 / 0.382 | 33.19 / 1.91 | 0.191 | 16.27 |
|  | A->Co positive | 0.384 / 0.463 | shared |  |  |
|  | A->S positive | 0.344 / 0.338 | 6.67 / 24.48 |  |  |
|  | B->S negative | 0.578 / 0.576 | 33.34 / 18.59 |  |  |
|  | B->Co positive | 0.542 / 0.442 | shared |  |  |
|  | B->S positive | 0.502 / 0.419 | 23.72 / 27.24 |  |  |
|  | C->S negative | 0.289 / 0.247 | 19.78 / 5.00 |  |  |
|  | C->Co positive | 0.447 / 0.454 | shared |  |  |
|  | C->S positive | 0.427 / 0.431 | 4.98 / 15.75 |  |  |
| slow_1p08V_125C | A->S negative | 0.791 / 0.623 | 27.23 / 1.88 | 1.412 | 16.17 |
|  | A->Co positive | 0.607 / 0.754 | shared |  |  |
|  | A->S positive | 0.532 / 0.546 | 5.68 / 20.09 |  |  |
|  | B->S negative | 0.922 / 0.953 | 26.90 / 15.02 |  |  |
|  | B->Co positive | 0.873 / 0.714 | shared |  |  |
|  | B->S positive | 0.800 / 0.678 | 19.15 / 21.92 |  |  |
|  | C->S negative | 0.443 / 0.395 | 16.38 / 4.36 |  |  |
|  | C->Co positive | 0.725 / 0.740 | shared |  |  |
|  | C->S positive | 0.687 / 0.699 | 4.21 / 12.94 |  |  |
| fast_1p32V_m40C | A->S negative | 0.326 / 0.254 | 40.01 / 1.87 | 0.258 | 16.43 |
|  | A->Co positive | 0.253 / 0.300 | shared |  |  |
|  | A->S positive | 0.228 / 0.228 | 8.10 / 29.78 |  |  |
|  | B->S negative | 0.377 / 0.370 | 41.06 / 22.75 |  |  |
|  | B->Co positive | 0.350 / 0.292 | shared |  |  |
|  | B->S positive | 0.323 / 0.278 | 29.26 / 33.64 |  |  |
|  | C->S negative | 0.193 / 0.171 | 23.58 / 5.64 |  |  |
|  | C->Co positive | 0.294 / 0.295 | shared |  |  |
|  | C->S positive | 0.282 / 0.281 | 5.85 / 18.89 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 37.35 fJ per transition, worst delay 709 ps; rank 5 of 8 by energy, 4 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
