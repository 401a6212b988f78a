# orv_fa_cmos_le

Full adder (c carry-in, co carry-out) in **cmos** style, **logical-effort** sizing.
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
| typ_1p20V_25C | A->S negative | 0.451 / 0.250 | 28.95 / 19.80 | 0.317 | 13.37 |
|  | A->Co positive | 0.478 / 0.453 | shared |  |  |
|  | A->S positive | 0.718 / 0.449 | 21.41 / 23.33 |  |  |
|  | B->S negative | 0.545 / 0.284 | 29.49 / 24.73 |  |  |
|  | B->Co positive | 0.492 / 0.436 | shared |  |  |
|  | B->S positive | 0.708 / 0.447 | 16.91 / 24.61 |  |  |
|  | C->S negative | 0.614 / 0.282 | 39.28 / 16.23 |  |  |
|  | C->Co positive | 0.469 / 0.416 | shared |  |  |
|  | C->S positive | 0.705 / 0.442 | 11.29 / 30.56 |  |  |
| slow_1p08V_125C | A->S negative | 0.699 / 0.396 | 23.81 / 16.42 | 1.5 | 13.15 |
|  | A->Co positive | 0.750 / 0.718 | shared |  |  |
|  | A->S positive | 1.135 / 0.702 | 17.41 / 18.78 |  |  |
|  | B->S negative | 0.850 / 0.453 | 24.27 / 20.30 |  |  |
|  | B->Co positive | 0.773 / 0.696 | shared |  |  |
|  | B->S positive | 1.121 / 0.706 | 13.90 / 19.90 |  |  |
|  | C->S negative | 0.962 / 0.454 | 31.73 / 13.42 |  |  |
|  | C->Co positive | 0.732 / 0.655 | shared |  |  |
|  | C->S positive | 1.110 / 0.700 | 9.23 / 24.70 |  |  |
| fast_1p32V_m40C | A->S negative | 0.288 / 0.176 | 35.32 / 23.36 | 0.721 | 13.62 |
|  | A->Co positive | 0.314 / 0.308 | shared |  |  |
|  | A->S positive | 0.460 / 0.310 | 25.90 / 28.87 |  |  |
|  | B->S negative | 0.344 / 0.199 | 35.94 / 29.79 |  |  |
|  | B->Co positive | 0.323 / 0.294 | shared |  |  |
|  | B->S positive | 0.456 / 0.307 | 20.42 / 30.09 |  |  |
|  | C->S negative | 0.386 / 0.199 | 48.05 / 19.78 |  |  |
|  | C->Co positive | 0.310 / 0.285 | shared |  |  |
|  | C->S positive | 0.454 / 0.304 | 13.98 / 37.48 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 40.51 fJ per transition, worst delay 772 ps; rank 6 of 8 by energy, 5 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
