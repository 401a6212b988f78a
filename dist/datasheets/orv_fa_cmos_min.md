# orv_fa_cmos_min

Full adder (c carry-in, co carry-out) in **cmos** style, **minimum** sizing.
Topology: full adder, 40-transistor conventional CMOS (the count of Zimmermann & Fichtner Table II, CMOS 1):

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 40 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 16.80 x 3.78 um = 63.50 um^2 (35 CoreSites) |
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
| typ_1p20V_25C | A->S positive | 1.440 / 0.816 | 12.89 / 14.23 | 0.035 | 9.45 |
|  | A->S negative | 1.296 / 0.600 | 19.76 / 48.44 |  |  |
|  | B->S positive | 1.424 / 0.798 | 9.65 / 15.09 |  |  |
|  | B->S negative | 1.357 / 0.630 | 18.50 / 50.92 |  |  |
|  | C->S positive | 1.395 / 0.780 | 4.20 / 19.82 |  |  |
|  | C->S negative | 1.436 / 0.635 | 26.34 / 43.36 |  |  |
|  | A->Co positive | 1.001 / 0.631 | 14.74 / 53.42 |  |  |
|  | B->Co positive | 1.012 / 0.608 | 17.21 / 52.16 |  |  |
|  | C->Co positive | 0.978 / 0.591 | 9.66 / 60.00 |  |  |
| slow_1p08V_125C | A->S positive | 2.677 / 1.424 | 10.48 / 11.54 | 0.264 | 9.39 |
|  | A->S negative | 2.442 / 1.036 | 16.03 / 39.36 |  |  |
|  | B->S positive | 2.651 / 1.395 | 7.85 / 12.26 |  |  |
|  | B->S negative | 2.557 / 1.087 | 15.01 / 41.33 |  |  |
|  | C->S positive | 2.593 / 1.368 | 3.45 / 16.08 |  |  |
|  | C->S negative | 2.712 / 1.090 | 21.33 / 35.27 |  |  |
|  | A->Co positive | 1.831 / 1.087 | 12.06 / 43.10 |  |  |
|  | B->Co positive | 1.855 / 1.049 | 14.03 / 42.07 |  |  |
|  | C->Co positive | 1.791 / 1.014 | 7.96 / 48.32 |  |  |
| fast_1p32V_m40C | A->S positive | 0.878 / 0.558 | 15.51 / 17.44 | 0.047 | 9.52 |
|  | A->S negative | 0.785 / 0.408 | 24.06 / 58.46 |  |  |
|  | B->S positive | 0.865 / 0.544 | 11.57 / 18.38 |  |  |
|  | B->S negative | 0.820 / 0.427 | 22.49 / 61.56 |  |  |
|  | C->S positive | 0.845 / 0.532 | 5.08 / 24.14 |  |  |
|  | C->S negative | 0.866 / 0.431 | 31.99 / 52.45 |  |  |
|  | A->Co positive | 0.639 / 0.436 | 17.68 / 64.83 |  |  |
|  | B->Co positive | 0.646 / 0.418 | 20.77 / 63.25 |  |  |
|  | C->Co positive | 0.622 / 0.409 | 11.65 / 72.76 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 27.34 fJ per transition, worst delay 1177 ps; rank 3 of 8 by energy, 6 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
