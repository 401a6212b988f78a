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
| typ_1p20V_25C | A->S positive | 0.719 / 0.449 | 21.58 / 23.37 | 0.317 | 13.26 |
|  | A->S negative | 0.452 / 0.250 | 29.31 / 53.56 |  |  |
|  | B->S positive | 0.710 / 0.448 | 17.08 / 24.72 |  |  |
|  | B->S negative | 0.549 / 0.288 | 29.89 / 58.53 |  |  |
|  | C->S positive | 0.712 / 0.443 | 11.46 / 30.78 |  |  |
|  | C->S negative | 0.620 / 0.289 | 39.68 / 49.97 |  |  |
|  | A->Co positive | 0.479 / 0.452 | 19.86 / 62.99 |  |  |
|  | B->Co positive | 0.492 / 0.435 | 24.80 / 63.57 |  |  |
|  | C->Co positive | 0.469 / 0.416 | 16.27 / 73.36 |  |  |
| slow_1p08V_125C | A->S positive | 1.136 / 0.708 | 17.66 / 18.83 | 1.5 | 13.03 |
|  | A->S negative | 0.701 / 0.396 | 23.95 / 43.75 |  |  |
|  | B->S positive | 1.122 / 0.714 | 14.14 / 20.00 |  |  |
|  | B->S negative | 0.852 / 0.455 | 24.39 / 47.61 |  |  |
|  | C->S positive | 1.110 / 0.709 | 9.40 / 24.86 |  |  |
|  | C->S negative | 0.968 / 0.454 | 32.11 / 40.72 |  |  |
|  | A->Co positive | 0.753 / 0.718 | 16.45 / 51.22 |  |  |
|  | B->Co positive | 0.776 / 0.697 | 20.32 / 51.66 |  |  |
|  | C->Co positive | 0.732 / 0.658 | 13.44 / 59.38 |  |  |
| fast_1p32V_m40C | A->S positive | 0.461 / 0.312 | 25.98 / 28.97 | 0.721 | 13.48 |
|  | A->S negative | 0.289 / 0.177 | 35.72 / 64.23 |  |  |
|  | B->S positive | 0.457 / 0.311 | 20.44 / 30.24 |  |  |
|  | B->S negative | 0.347 / 0.202 | 36.34 / 70.68 |  |  |
|  | C->S positive | 0.456 / 0.308 | 14.09 / 37.73 |  |  |
|  | C->S negative | 0.390 / 0.206 | 48.48 / 60.68 |  |  |
|  | A->Co positive | 0.315 / 0.310 | 23.46 / 76.49 |  |  |
|  | B->Co positive | 0.325 / 0.298 | 29.87 / 77.10 |  |  |
|  | C->Co positive | 0.311 / 0.286 | 19.90 / 89.24 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 40.51 fJ per transition, worst delay 772 ps; rank 6 of 8 by energy, 5 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
