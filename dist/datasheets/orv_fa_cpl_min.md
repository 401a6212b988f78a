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
| typ_1p20V_25C | A->S negative | 0.688 / 0.591 | 36.45 / 33.30 | 0.046 | 10.26 |
|  | A->Co positive | 0.849 / 0.819 | shared |  |  |
|  | A->S positive | 0.723 / 0.635 | 23.41 / 22.45 |  |  |
|  | B->S negative | 0.717 / 0.620 | 39.55 / 35.47 |  |  |
|  | B->Co positive | 0.881 / 0.852 | shared |  |  |
|  | B->S positive | 0.754 / 0.662 | 25.84 / 25.58 |  |  |
|  | C->S negative | 0.530 / 0.428 | 22.13 / 22.62 |  |  |
|  | C->Co positive | 0.496 / 0.411 | shared |  |  |
|  | C->S positive | 0.526 / 0.449 | 14.45 / 11.95 |  |  |
| slow_1p08V_125C | A->S negative | 1.194 / 1.006 | 29.75 / 27.12 | 0.34 | 10.16 |
|  | A->Co positive | 1.522 / 1.448 | shared |  |  |
|  | A->S positive | 1.257 / 1.084 | 19.48 / 18.81 |  |  |
|  | B->S negative | 1.229 / 1.043 | 31.51 / 28.10 |  |  |
|  | B->Co positive | 1.562 / 1.486 | shared |  |  |
|  | B->S positive | 1.296 / 1.115 | 20.57 / 20.37 |  |  |
|  | C->S negative | 0.919 / 0.717 | 17.85 / 18.23 |  |  |
|  | C->Co positive | 0.869 / 0.703 | shared |  |  |
|  | C->S positive | 0.908 / 0.759 | 11.42 / 9.39 |  |  |
| fast_1p32V_m40C | A->S negative | 0.483 / 0.391 | 45.40 / 41.47 | 0.049 | 10.41 |
|  | A->Co positive | 0.567 / 0.529 | shared |  |  |
|  | A->S positive | 0.506 / 0.421 | 28.08 / 26.79 |  |  |
|  | B->S negative | 0.507 / 0.417 | 49.87 / 45.05 |  |  |
|  | B->Co positive | 0.594 / 0.558 | shared |  |  |
|  | B->S positive | 0.531 / 0.446 | 32.41 / 32.08 |  |  |
|  | C->S negative | 0.380 / 0.291 | 27.81 / 28.26 |  |  |
|  | C->Co positive | 0.353 / 0.270 | shared |  |  |
|  | C->S positive | 0.377 / 0.302 | 18.41 / 15.45 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 45.36 fJ per transition, worst delay 1298 ps; rank 7 of 8 by energy, 8 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
