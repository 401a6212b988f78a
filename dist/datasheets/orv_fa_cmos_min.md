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
| typ_1p20V_25C | A->S positive | 1.438 / 0.815 | 12.89 / 14.19 | 0.035 | 9.42 |
|  | A->S negative | 1.296 / 0.599 | 19.73 / 48.44 |  |  |
|  | B->S positive | 1.421 / 0.797 | 9.66 / 15.06 |  |  |
|  | B->S negative | 1.354 / 0.628 | 18.47 / 50.91 |  |  |
|  | C->S positive | 1.392 / 0.781 | 4.24 / 19.77 |  |  |
|  | C->S negative | 1.433 / 0.631 | 26.29 / 43.39 |  |  |
|  | A->Co positive | 0.998 / 0.632 | 14.76 / 53.40 |  |  |
|  | B->Co positive | 1.009 / 0.608 | 17.23 / 52.13 |  |  |
|  | C->Co positive | 0.976 / 0.591 | 9.71 / 59.94 |  |  |
| slow_1p08V_125C | A->S positive | 2.677 / 1.422 | 10.48 / 11.52 | 0.264 | 9.37 |
|  | A->S negative | 2.442 / 1.035 | 16.01 / 39.36 |  |  |
|  | B->S positive | 2.652 / 1.393 | 7.86 / 12.24 |  |  |
|  | B->S negative | 2.556 / 1.086 | 14.99 / 41.33 |  |  |
|  | C->S positive | 2.592 / 1.369 | 3.58 / 16.09 |  |  |
|  | C->S negative | 2.711 / 1.089 | 21.29 / 35.29 |  |  |
|  | A->Co positive | 1.831 / 1.086 | 12.06 / 43.08 |  |  |
|  | B->Co positive | 1.855 / 1.048 | 14.03 / 42.05 |  |  |
|  | C->Co positive | 1.792 / 1.012 | 7.98 / 48.29 |  |  |
| fast_1p32V_m40C | A->S positive | 0.879 / 0.556 | 15.56 / 17.38 | 0.047 | 9.53 |
|  | A->S negative | 0.784 / 0.407 | 24.02 / 58.48 |  |  |
|  | B->S positive | 0.867 / 0.542 | 11.63 / 18.36 |  |  |
|  | B->S negative | 0.818 / 0.424 | 22.47 / 61.57 |  |  |
|  | C->S positive | 0.849 / 0.529 | 5.16 / 24.10 |  |  |
|  | C->S negative | 0.863 / 0.428 | 31.93 / 52.49 |  |  |
|  | A->Co positive | 0.639 / 0.433 | 17.72 / 64.78 |  |  |
|  | B->Co positive | 0.646 / 0.415 | 20.80 / 63.23 |  |  |
|  | C->Co positive | 0.625 / 0.406 | 11.73 / 72.69 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 27.34 fJ per transition, worst delay 1177 ps; rank 3 of 4 by energy, 4 of 4 by EDP among the FA cells (kit included), see reports/logic-styles.md.
