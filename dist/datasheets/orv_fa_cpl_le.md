# orv_fa_cpl_le

Full adder (c carry-in, co carry-out) in **cpl** style, **logical-effort** sizing, dual rail (every input and output with its complement).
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
| typ_1p20V_25C | A->S positive | 0.437 / 0.480 | 23.90 / 56.53 | 0.14 | 11.47 |
|  | A->S negative | 0.421 / 0.454 | 72.33 / 103.17 |  |  |
|  | B->S positive | 0.451 / 0.493 | 26.88 / 59.85 |  |  |
|  | B->S negative | 0.432 / 0.469 | 75.50 / 105.79 |  |  |
|  | C->S positive | 0.338 / 0.379 | 15.65 / 47.31 |  |  |
|  | C->S negative | 0.342 / 0.365 | 58.25 / 92.07 |  |  |
|  | A->Co positive | 0.589 / 0.665 | 69.48 / 106.03 |  |  |
|  | B->Co positive | 0.608 / 0.686 | 72.10 / 109.20 |  |  |
|  | C->Co positive | 0.328 / 0.365 | 58.39 / 91.95 |  |  |
| slow_1p08V_125C | A->S positive | 0.693 / 0.806 | 19.45 / 46.12 | 0.759 | 11.38 |
|  | A->S negative | 0.664 / 0.756 | 58.68 / 83.48 |  |  |
|  | B->S positive | 0.714 / 0.823 | 20.95 / 47.75 |  |  |
|  | B->S negative | 0.680 / 0.778 | 60.28 / 84.80 |  |  |
|  | C->S positive | 0.519 / 0.637 | 12.31 / 37.95 |  |  |
|  | C->S negative | 0.527 / 0.604 | 46.92 / 74.25 |  |  |
|  | A->Co positive | 0.992 / 1.168 | 56.20 / 85.97 |  |  |
|  | B->Co positive | 1.021 / 1.193 | 57.51 / 87.58 |  |  |
|  | C->Co positive | 0.510 / 0.625 | 46.97 / 74.21 |  |  |
| fast_1p32V_m40C | A->S positive | 0.304 / 0.322 | 29.43 / 68.59 | 0.201 | 11.65 |
|  | A->S negative | 0.291 / 0.305 | 89.71 / 127.10 |  |  |
|  | B->S positive | 0.316 / 0.336 | 34.58 / 74.32 |  |  |
|  | B->S negative | 0.303 / 0.319 | 94.67 / 131.20 |  |  |
|  | C->S positive | 0.229 / 0.262 | 19.86 / 58.07 |  |  |
|  | C->S negative | 0.234 / 0.253 | 71.87 / 112.63 |  |  |
|  | A->Co positive | 0.386 / 0.443 | 86.31 / 130.48 |  |  |
|  | B->Co positive | 0.406 / 0.464 | 90.42 / 135.44 |  |  |
|  | C->Co positive | 0.220 / 0.243 | 71.87 / 112.64 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 47.82 fJ per transition, worst delay 1094 ps; rank 8 of 8 by energy, 7 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
