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
| typ_1p20V_25C | A->S positive | 0.505 / 0.614 | 0.79 / 10.40 | 0.024 | 7.8 |
|  | A->S negative | 0.838 / 0.629 | 17.03 / 40.40 |  |  |
|  | B->S positive | 0.532 / 0.660 | 2.22 / 9.59 |  |  |
|  | B->S negative | 0.765 / 0.594 | 17.00 / 39.65 |  |  |
|  | C->S positive | 0.523 / 0.611 | 4.39 / 7.61 |  |  |
|  | C->S negative | 0.756 / 0.590 | 14.00 / 40.97 |  |  |
|  | A->Co positive | 0.561 / 0.608 | 6.70 / 50.73 |  |  |
|  | B->Co positive | 0.527 / 0.537 | 5.93 / 50.69 |  |  |
|  | C->Co positive | 0.520 / 0.532 | 7.27 / 47.69 |  |  |
| slow_1p08V_125C | A->S positive | 0.877 / 1.113 | 0.74 / 8.50 | 0.185 | 7.75 |
|  | A->S negative | 1.553 / 1.120 | 14.06 / 33.05 |  |  |
|  | B->S positive | 0.936 / 1.215 | 2.00 / 7.92 |  |  |
|  | B->S negative | 1.406 / 1.037 | 13.77 / 32.23 |  |  |
|  | C->S positive | 0.917 / 1.107 | 3.64 / 6.18 |  |  |
|  | C->S negative | 1.388 / 1.033 | 11.35 / 33.31 |  |  |
|  | A->Co positive | 0.993 / 1.102 | 5.76 / 41.36 |  |  |
|  | B->Co positive | 0.920 / 0.957 | 4.94 / 41.06 |  |  |
|  | C->Co positive | 0.911 / 0.947 | 6.01 / 38.64 |  |  |
| fast_1p32V_m40C | A->S positive | 0.356 / 0.384 | 0.91 / 12.72 | 0.029 | 7.87 |
|  | A->S negative | 0.554 / 0.420 | 20.73 / 48.68 |  |  |
|  | B->S positive | 0.373 / 0.408 | 2.49 / 11.65 |  |  |
|  | B->S negative | 0.508 / 0.388 | 20.70 / 48.09 |  |  |
|  | C->S positive | 0.366 / 0.376 | 5.33 / 9.33 |  |  |
|  | C->S negative | 0.505 / 0.386 | 17.12 / 49.77 |  |  |
|  | A->Co positive | 0.394 / 0.386 | 7.90 / 61.50 |  |  |
|  | B->Co positive | 0.369 / 0.343 | 7.32 / 61.47 |  |  |
|  | C->Co positive | 0.365 / 0.344 | 9.01 / 57.80 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 15.67 fJ per transition, worst delay 645 ps; rank 1 of 8 by energy, 1 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
