# orv_fa_mirror_le

Full adder (c carry-in, co carry-out) in **mirror** style, **logical-effort** sizing.
Topology: full adder, 28-transistor mirror CMOS adder (Zimmermann & Fichtner, Fig. 4(p), Table II; Weste & Harris):

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 28 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 14.88 x 3.78 um = 56.25 um^2 (31 CoreSites) |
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
| typ_1p20V_25C | A->S negative | 0.546 / 0.497 | 28.30 / 11.76 | 0.201 | 14.2 |
|  | A->Co positive | 0.393 / 0.400 | shared |  |  |
|  | A->S positive | 0.390 / 0.381 | 0.93 / 18.51 |  |  |
|  | B->S negative | 0.522 / 0.473 | 28.18 / 9.95 |  |  |
|  | B->Co positive | 0.380 / 0.378 | shared |  |  |
|  | B->S positive | 0.408 / 0.403 | 1.83 / 19.25 |  |  |
|  | C->S negative | 0.524 / 0.476 | 23.77 / 11.61 |  |  |
|  | C->Co positive | 0.374 / 0.377 | shared |  |  |
|  | C->S positive | 0.402 / 0.382 | 4.79 / 16.90 |  |  |
| slow_1p08V_125C | A->S negative | 0.869 / 0.811 | 23.05 / 9.90 | 1.107 | 13.89 |
|  | A->Co positive | 0.625 / 0.643 | shared |  |  |
|  | A->S positive | 0.621 / 0.615 | 1.10 / 15.00 |  |  |
|  | B->S negative | 0.832 / 0.772 | 22.95 / 8.30 |  |  |
|  | B->Co positive | 0.601 / 0.609 | shared |  |  |
|  | B->S positive | 0.652 / 0.655 | 1.98 / 15.65 |  |  |
|  | C->S negative | 0.833 / 0.774 | 19.29 / 9.61 |  |  |
|  | C->Co positive | 0.589 / 0.605 | shared |  |  |
|  | C->S positive | 0.640 / 0.621 | 4.26 / 13.57 |  |  |
| fast_1p32V_m40C | A->S negative | 0.357 / 0.326 | 34.52 / 13.68 | 0.329 | 14.54 |
|  | A->Co positive | 0.261 / 0.263 | shared |  |  |
|  | A->S positive | 0.258 / 0.250 | 0.60 / 22.67 |  |  |
|  | B->S negative | 0.338 / 0.311 | 34.38 / 11.74 |  |  |
|  | B->Co positive | 0.253 / 0.246 | shared |  |  |
|  | B->S positive | 0.269 / 0.260 | 1.47 / 23.37 |  |  |
|  | C->S negative | 0.343 / 0.316 | 29.09 / 13.83 |  |  |
|  | C->Co positive | 0.251 / 0.248 | shared |  |  |
|  | C->S positive | 0.266 / 0.246 | 5.31 / 20.80 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 23.93 fJ per transition, worst delay 511 ps; rank 2 of 8 by energy, 2 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
