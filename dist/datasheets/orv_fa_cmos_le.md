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
| typ_1p20V_25C | A->S positive | 0.718 / 0.450 | 21.60 / 23.38 | 0.317 | 13.27 |
|  | A->S negative | 0.452 / 0.250 | 29.28 / 53.57 |  |  |
|  | B->S positive | 0.708 / 0.448 | 17.13 / 24.66 |  |  |
|  | B->S negative | 0.546 / 0.284 | 29.82 / 58.56 |  |  |
|  | C->S positive | 0.705 / 0.443 | 11.50 / 30.68 |  |  |
|  | C->S negative | 0.616 / 0.283 | 39.59 / 50.02 |  |  |
|  | A->Co positive | 0.478 / 0.453 | 19.87 / 62.95 |  |  |
|  | B->Co positive | 0.492 / 0.436 | 24.83 / 63.50 |  |  |
|  | C->Co positive | 0.469 / 0.416 | 16.29 / 73.26 |  |  |
| slow_1p08V_125C | A->S positive | 1.135 / 0.706 | 17.66 / 18.82 | 1.5 | 13.02 |
|  | A->S negative | 0.700 / 0.396 | 23.91 / 43.76 |  |  |
|  | B->S positive | 1.121 / 0.710 | 14.19 / 19.97 |  |  |
|  | B->S negative | 0.850 / 0.454 | 24.35 / 47.61 |  |  |
|  | C->S positive | 1.110 / 0.705 | 9.44 / 24.81 |  |  |
|  | C->S negative | 0.966 / 0.455 | 32.06 / 40.79 |  |  |
|  | A->Co positive | 0.750 / 0.718 | 16.47 / 51.18 |  |  |
|  | B->Co positive | 0.773 / 0.696 | 20.33 / 51.62 |  |  |
|  | C->Co positive | 0.732 / 0.656 | 13.48 / 59.32 |  |  |
| fast_1p32V_m40C | A->S positive | 0.460 / 0.310 | 26.09 / 28.93 | 0.721 | 13.38 |
|  | A->S negative | 0.289 / 0.176 | 35.59 / 64.22 |  |  |
|  | B->S positive | 0.456 / 0.307 | 20.58 / 30.19 |  |  |
|  | B->S negative | 0.345 / 0.199 | 36.26 / 70.66 |  |  |
|  | C->S positive | 0.454 / 0.304 | 14.21 / 37.62 |  |  |
|  | C->S negative | 0.387 / 0.199 | 48.35 / 60.63 |  |  |
|  | A->Co positive | 0.314 / 0.308 | 23.44 / 76.35 |  |  |
|  | B->Co positive | 0.323 / 0.294 | 29.89 / 77.01 |  |  |
|  | C->Co positive | 0.310 / 0.285 | 19.85 / 89.10 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 40.51 fJ per transition, worst delay 772 ps; rank 4 of 4 by energy, 3 of 4 by EDP among the FA cells (kit included), see reports/logic-styles.md.
