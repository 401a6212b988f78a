# orv_fa_mirror_min

Full adder (c carry-in, co carry-out) in **mirror** style, **minimum** sizing.
Topology: full adder, 28-transistor mirror CMOS adder (Zimmermann & Fichtner, Fig. 4(p), Table II; Weste & Harris):

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 28 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 12.48 x 3.78 um = 47.17 um^2 (26 CoreSites) |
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
| typ_1p20V_25C | A->S negative | 0.837 / 0.630 | 17.03 / 6.77 | 0.024 | 7.85 |
|  | A->Co positive | 0.562 / 0.606 | shared |  |  |
|  | A->S positive | 0.502 / 0.610 | 0.79 / 10.42 |  |  |
|  | B->S negative | 0.761 / 0.586 | 16.87 / 5.97 |  |  |
|  | B->Co positive | 0.523 / 0.533 | shared |  |  |
|  | B->S positive | 0.529 / 0.656 | 2.27 / 9.60 |  |  |
|  | C->S negative | 0.756 / 0.584 | 13.93 / 7.29 |  |  |
|  | C->Co positive | 0.518 / 0.532 | shared |  |  |
|  | C->S positive | 0.519 / 0.603 | 4.38 / 7.55 |  |  |
| slow_1p08V_125C | A->S negative | 1.546 / 1.111 | 14.05 / 5.78 | 0.185 | 7.8 |
|  | A->Co positive | 0.993 / 1.100 | shared |  |  |
|  | A->S positive | 0.879 / 1.110 | 0.76 / 8.45 |  |  |
|  | B->S negative | 1.395 / 1.030 | 13.71 / 4.95 |  |  |
|  | B->Co positive | 0.921 / 0.953 | shared |  |  |
|  | B->S positive | 0.935 / 1.210 | 2.02 / 7.87 |  |  |
|  | C->S negative | 1.380 / 1.025 | 11.33 / 6.02 |  |  |
|  | C->Co positive | 0.910 / 0.947 | shared |  |  |
|  | C->S positive | 0.917 / 1.099 | 3.63 / 6.14 |  |  |
| fast_1p32V_m40C | A->S negative | 0.550 / 0.407 | 20.57 / 7.87 | 0.029 | 7.92 |
|  | A->Co positive | 0.387 / 0.386 | shared |  |  |
|  | A->S positive | 0.351 / 0.382 | 0.82 / 12.63 |  |  |
|  | B->S negative | 0.502 / 0.378 | 20.61 / 7.12 |  |  |
|  | B->Co positive | 0.363 / 0.340 | shared |  |  |
|  | B->S positive | 0.366 / 0.403 | 2.48 / 11.52 |  |  |
|  | C->S negative | 0.501 / 0.381 | 17.05 / 8.81 |  |  |
|  | C->Co positive | 0.363 / 0.342 | shared |  |  |
|  | C->S positive | 0.358 / 0.372 | 5.26 / 9.26 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 15.67 fJ per transition, worst delay 645 ps; rank 1 of 8 by energy, 1 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
