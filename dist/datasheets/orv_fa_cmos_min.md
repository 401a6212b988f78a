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
| typ_1p20V_25C | A->S negative | 1.296 / 0.599 | 19.71 / 14.75 | 0.035 | 9.54 |
|  | A->Co positive | 0.998 / 0.632 | shared |  |  |
|  | A->S positive | 1.438 / 0.814 | 12.90 / 14.19 |  |  |
|  | B->S negative | 1.353 / 0.627 | 18.45 / 17.23 |  |  |
|  | B->Co positive | 1.009 / 0.608 | shared |  |  |
|  | B->S positive | 1.421 / 0.797 | 9.65 / 15.06 |  |  |
|  | C->S negative | 1.432 / 0.630 | 26.27 / 9.71 |  |  |
|  | C->Co positive | 0.976 / 0.591 | shared |  |  |
|  | C->S positive | 1.393 / 0.779 | 4.20 / 19.78 |  |  |
| slow_1p08V_125C | A->S negative | 2.441 / 1.035 | 16.04 / 12.08 | 0.264 | 9.48 |
|  | A->Co positive | 1.831 / 1.086 | shared |  |  |
|  | A->S positive | 2.677 / 1.423 | 10.53 / 11.53 |  |  |
|  | B->S negative | 2.555 / 1.085 | 15.04 / 14.04 |  |  |
|  | B->Co positive | 1.855 / 1.048 | shared |  |  |
|  | B->S positive | 2.651 / 1.395 | 7.92 / 12.25 |  |  |
|  | C->S negative | 2.709 / 1.087 | 21.35 / 7.99 |  |  |
|  | C->Co positive | 1.792 / 1.013 | shared |  |  |
|  | C->S positive | 2.592 / 1.366 | 3.52 / 16.07 |  |  |
| fast_1p32V_m40C | A->S negative | 0.784 / 0.406 | 23.99 / 17.71 | 0.047 | 9.61 |
|  | A->Co positive | 0.639 / 0.433 | shared |  |  |
|  | A->S positive | 0.879 / 0.556 | 15.53 / 17.37 |  |  |
|  | B->S negative | 0.818 / 0.424 | 22.44 / 20.79 |  |  |
|  | B->Co positive | 0.646 / 0.415 | shared |  |  |
|  | B->S positive | 0.867 / 0.542 | 11.64 / 18.32 |  |  |
|  | C->S negative | 0.862 / 0.428 | 31.91 / 11.72 |  |  |
|  | C->Co positive | 0.625 / 0.406 | shared |  |  |
|  | C->S positive | 0.849 / 0.529 | 5.13 / 24.08 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 27.34 fJ per transition, worst delay 1177 ps; rank 3 of 8 by energy, 6 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
