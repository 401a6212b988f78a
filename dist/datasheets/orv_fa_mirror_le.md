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
| typ_1p20V_25C | A->S positive | 0.390 / 0.381 | 0.96 / 18.57 | 0.201 | 14.2 |
|  | A->S negative | 0.546 / 0.497 | 28.48 / 45.59 |  |  |
|  | B->S positive | 0.408 / 0.404 | 1.86 / 19.33 |  |  |
|  | B->S negative | 0.522 / 0.473 | 28.40 / 43.68 |  |  |
|  | C->S positive | 0.402 / 0.383 | 4.89 / 17.03 |  |  |
|  | C->S negative | 0.525 / 0.476 | 23.91 / 45.26 |  |  |
|  | A->Co positive | 0.393 / 0.400 | 11.88 / 62.17 |  |  |
|  | B->Co positive | 0.380 / 0.378 | 9.98 / 62.09 |  |  |
|  | C->Co positive | 0.374 / 0.377 | 11.56 / 57.60 |  |  |
| slow_1p08V_125C | A->S positive | 0.621 / 0.615 | 1.14 / 15.07 | 1.107 | 13.88 |
|  | A->S negative | 0.869 / 0.811 | 23.25 / 37.30 |  |  |
|  | B->S positive | 0.652 / 0.656 | 2.03 / 15.73 |  |  |
|  | B->S negative | 0.832 / 0.772 | 23.04 / 35.59 |  |  |
|  | C->S positive | 0.640 / 0.622 | 4.37 / 13.68 |  |  |
|  | C->S negative | 0.834 / 0.774 | 19.42 / 36.88 |  |  |
|  | A->Co positive | 0.625 / 0.644 | 10.01 / 50.53 |  |  |
|  | B->Co positive | 0.601 / 0.609 | 8.30 / 50.33 |  |  |
|  | C->Co positive | 0.589 / 0.606 | 9.58 / 46.70 |  |  |
| fast_1p32V_m40C | A->S positive | 0.258 / 0.250 | 0.65 / 22.77 | 0.329 | 14.54 |
|  | A->S negative | 0.357 / 0.326 | 34.70 / 54.59 |  |  |
|  | B->S positive | 0.269 / 0.260 | 1.53 / 23.54 |  |  |
|  | B->S negative | 0.339 / 0.311 | 34.60 / 52.53 |  |  |
|  | C->S positive | 0.266 / 0.247 | 5.52 / 21.04 |  |  |
|  | C->S negative | 0.343 / 0.316 | 29.24 / 54.55 |  |  |
|  | A->Co positive | 0.261 / 0.263 | 13.81 / 75.47 |  |  |
|  | B->Co positive | 0.253 / 0.247 | 11.76 / 75.37 |  |  |
|  | C->Co positive | 0.251 / 0.249 | 13.78 / 70.01 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 23.93 fJ per transition, worst delay 511 ps; rank 2 of 4 by energy, 2 of 4 by EDP among the FA cells (kit included), see reports/logic-styles.md.
