# orv_fa_cpl_min

Full adder (c carry-in, co carry-out) in **cpl** style, **minimum** sizing, dual rail (every input and output with its complement).
Topology: full adder in complementary pass-transistor logic (CPL), 32 transistors, dual rail (the count of Zimmermann & Fichtner Table II, CPL).

| | |
|---|---|
| function | `S = ((A^B)^C)`, `Sn = !S` |
| function | `Co = ((A&B)|(C&(A|B)))`, `Con = !Co` |
| transistors | 32 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 19.68 x 3.78 um = 74.39 um^2 (41 CoreSites) |
| pins | A, An, B, Bn, C, Cn, S, Sn, Co, Con; power VDD, VSS (Metal1 rails) |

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
| typ_1p20V_25C | A->S positive | 0.729 / 0.637 | 23.53 / 56.27 | 0.046 | 10.17 |
|  | A->S negative | 0.693 / 0.594 | 70.51 / 101.02 |  |  |
|  | B->S positive | 0.758 / 0.664 | 25.84 / 59.27 |  |  |
|  | B->S negative | 0.724 / 0.623 | 73.66 / 103.18 |  |  |
|  | C->S positive | 0.528 / 0.449 | 14.46 / 45.61 |  |  |
|  | C->S negative | 0.531 / 0.426 | 55.88 / 90.09 |  |  |
|  | A->Co positive | 0.854 / 0.843 | 67.33 / 104.21 |  |  |
|  | B->Co positive | 0.889 / 0.871 | 69.49 / 107.36 |  |  |
|  | C->Co positive | 0.497 / 0.412 | 56.40 / 89.58 |  |  |
| slow_1p08V_125C | A->S positive | 1.258 / 1.096 | 19.51 / 46.14 | 0.34 | 10.06 |
|  | A->S negative | 1.194 / 1.020 | 56.82 / 81.61 |  |  |
|  | B->S positive | 1.300 / 1.128 | 20.61 / 47.72 |  |  |
|  | B->S negative | 1.231 / 1.058 | 58.50 / 82.62 |  |  |
|  | C->S positive | 0.909 / 0.759 | 11.45 / 36.72 |  |  |
|  | C->S negative | 0.918 / 0.720 | 45.09 / 72.77 |  |  |
|  | A->Co positive | 1.541 / 1.454 | 54.33 / 84.10 |  |  |
|  | B->Co positive | 1.563 / 1.502 | 55.32 / 85.73 |  |  |
|  | C->Co positive | 0.866 / 0.703 | 45.48 / 72.38 |  |  |
| fast_1p32V_m40C | A->S positive | 0.503 / 0.428 | 27.89 / 67.29 | 0.049 | 10.34 |
|  | A->S negative | 0.479 / 0.393 | 85.96 / 122.94 |  |  |
|  | B->S positive | 0.532 / 0.455 | 32.22 / 72.77 |  |  |
|  | B->S negative | 0.507 / 0.422 | 90.42 / 126.40 |  |  |
|  | C->S positive | 0.377 / 0.306 | 18.33 / 56.19 |  |  |
|  | C->S negative | 0.378 / 0.294 | 68.25 / 109.52 |  |  |
|  | A->Co positive | 0.570 / 0.528 | 82.17 / 126.73 |  |  |
|  | B->Co positive | 0.598 / 0.562 | 85.63 / 131.19 |  |  |
|  | C->Co positive | 0.349 / 0.265 | 68.75 / 108.79 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 45.36 fJ per transition, worst delay 1298 ps; rank 7 of 8 by energy, 8 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
