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
| typ_1p20V_25C | A->S positive | 0.502 / 0.611 | 0.82 / 10.36 | 0.024 | 7.85 |
|  | A->S negative | 0.837 / 0.630 | 17.06 / 40.47 |  |  |
|  | B->S positive | 0.529 / 0.656 | 2.28 / 9.56 |  |  |
|  | B->S negative | 0.761 / 0.586 | 16.89 / 39.67 |  |  |
|  | C->S positive | 0.519 / 0.603 | 4.41 / 7.58 |  |  |
|  | C->S negative | 0.756 / 0.584 | 13.94 / 40.99 |  |  |
|  | A->Co positive | 0.562 / 0.606 | 6.78 / 50.75 |  |  |
|  | B->Co positive | 0.523 / 0.533 | 5.97 / 50.58 |  |  |
|  | C->Co positive | 0.518 / 0.533 | 7.29 / 47.63 |  |  |
| slow_1p08V_125C | A->S positive | 0.879 / 1.110 | 0.76 / 8.47 | 0.185 | 7.8 |
|  | A->S negative | 1.546 / 1.111 | 14.06 / 33.08 |  |  |
|  | B->S positive | 0.935 / 1.211 | 2.03 / 7.89 |  |  |
|  | B->S negative | 1.395 / 1.030 | 13.72 / 32.26 |  |  |
|  | C->S positive | 0.917 / 1.100 | 3.65 / 6.16 |  |  |
|  | C->S negative | 1.381 / 1.025 | 11.34 / 33.31 |  |  |
|  | A->Co positive | 0.993 / 1.100 | 5.79 / 41.35 |  |  |
|  | B->Co positive | 0.921 / 0.953 | 4.96 / 41.01 |  |  |
|  | C->Co positive | 0.910 / 0.947 | 6.02 / 38.63 |  |  |
| fast_1p32V_m40C | A->S positive | 0.351 / 0.382 | 0.84 / 12.64 | 0.029 | 7.92 |
|  | A->S negative | 0.550 / 0.407 | 20.60 / 48.66 |  |  |
|  | B->S positive | 0.366 / 0.404 | 2.49 / 11.53 |  |  |
|  | B->S negative | 0.502 / 0.378 | 20.63 / 47.90 |  |  |
|  | C->S positive | 0.358 / 0.372 | 5.29 / 9.29 |  |  |
|  | C->S negative | 0.502 / 0.381 | 17.05 / 49.59 |  |  |
|  | A->Co positive | 0.387 / 0.386 | 7.88 / 61.37 |  |  |
|  | B->Co positive | 0.363 / 0.340 | 7.13 / 61.40 |  |  |
|  | C->Co positive | 0.363 / 0.342 | 8.81 / 57.82 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 15.67 fJ per transition, worst delay 645 ps; rank 1 of 4 by energy, 1 of 4 by EDP among the FA cells (kit included), see reports/logic-styles.md.
