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
| typ_1p20V_25C | A->S positive | 0.394 / 0.382 | 0.88 / 18.69 | 0.201 | 14.08 |
|  | A->S negative | 0.552 / 0.505 | 28.58 / 45.55 |  |  |
|  | B->S positive | 0.411 / 0.406 | 1.78 / 19.45 |  |  |
|  | B->S negative | 0.533 / 0.481 | 28.58 / 43.63 |  |  |
|  | C->S positive | 0.407 / 0.388 | 4.87 / 17.12 |  |  |
|  | C->S negative | 0.531 / 0.481 | 23.98 / 45.25 |  |  |
|  | A->Co positive | 0.399 / 0.400 | 11.82 / 62.27 |  |  |
|  | B->Co positive | 0.385 / 0.383 | 9.93 / 62.25 |  |  |
|  | C->Co positive | 0.375 / 0.378 | 11.52 / 57.67 |  |  |
| slow_1p08V_125C | A->S positive | 0.620 / 0.617 | 1.09 / 15.14 | 1.107 | 13.78 |
|  | A->S negative | 0.872 / 0.812 | 23.29 / 37.27 |  |  |
|  | B->S positive | 0.653 / 0.659 | 1.94 / 15.80 |  |  |
|  | B->S negative | 0.837 / 0.772 | 23.16 / 35.54 |  |  |
|  | C->S positive | 0.641 / 0.626 | 4.33 / 13.75 |  |  |
|  | C->S negative | 0.835 / 0.774 | 19.47 / 36.82 |  |  |
|  | A->Co positive | 0.624 / 0.645 | 10.00 / 50.57 |  |  |
|  | B->Co positive | 0.600 / 0.613 | 8.24 / 50.44 |  |  |
|  | C->Co positive | 0.588 / 0.606 | 9.51 / 46.75 |  |  |
| fast_1p32V_m40C | A->S positive | 0.263 / 0.253 | 0.78 / 22.95 | 0.329 | 14.41 |
|  | A->S negative | 0.358 / 0.333 | 34.68 / 54.84 |  |  |
|  | B->S positive | 0.275 / 0.266 | 1.50 / 23.72 |  |  |
|  | B->S negative | 0.342 / 0.318 | 34.80 / 52.89 |  |  |
|  | C->S positive | 0.272 / 0.254 | 5.56 / 21.14 |  |  |
|  | C->S negative | 0.344 / 0.318 | 29.50 / 54.90 |  |  |
|  | A->Co positive | 0.266 / 0.265 | 14.02 / 75.45 |  |  |
|  | B->Co positive | 0.258 / 0.253 | 12.06 / 75.64 |  |  |
|  | C->Co positive | 0.251 / 0.249 | 14.12 / 70.27 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 23.93 fJ per transition, worst delay 511 ps; rank 2 of 8 by energy, 2 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
