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
| typ_1p20V_25C | A->S positive | 0.441 / 0.478 | 23.98 / 56.69 | 0.14 | 11.59 |
|  | A->S negative | 0.423 / 0.451 | 72.44 / 103.26 |  |  |
|  | B->S positive | 0.455 / 0.492 | 27.01 / 60.05 |  |  |
|  | B->S negative | 0.435 / 0.466 | 75.71 / 105.95 |  |  |
|  | C->S positive | 0.339 / 0.380 | 15.75 / 47.35 |  |  |
|  | C->S negative | 0.344 / 0.365 | 58.40 / 92.24 |  |  |
|  | A->Co positive | 0.588 / 0.666 | 69.56 / 106.14 |  |  |
|  | B->Co positive | 0.608 / 0.686 | 72.25 / 109.41 |  |  |
|  | C->Co positive | 0.331 / 0.367 | 58.54 / 92.09 |  |  |
| slow_1p08V_125C | A->S positive | 0.692 / 0.807 | 19.44 / 46.07 | 0.759 | 11.49 |
|  | A->S negative | 0.662 / 0.758 | 58.51 / 83.34 |  |  |
|  | B->S positive | 0.711 / 0.822 | 20.92 / 47.72 |  |  |
|  | B->S negative | 0.677 / 0.778 | 60.18 / 84.67 |  |  |
|  | C->S positive | 0.519 / 0.635 | 12.31 / 37.95 |  |  |
|  | C->S negative | 0.527 / 0.606 | 46.94 / 74.29 |  |  |
|  | A->Co positive | 0.978 / 1.154 | 56.05 / 85.80 |  |  |
|  | B->Co positive | 1.003 / 1.178 | 57.38 / 87.47 |  |  |
|  | C->Co positive | 0.510 / 0.623 | 47.00 / 74.23 |  |  |
| fast_1p32V_m40C | A->S positive | 0.302 / 0.323 | 29.05 / 68.42 | 0.201 | 11.77 |
|  | A->S negative | 0.290 / 0.305 | 88.95 / 126.16 |  |  |
|  | B->S positive | 0.312 / 0.334 | 34.33 / 74.30 |  |  |
|  | B->S negative | 0.299 / 0.318 | 93.87 / 130.51 |  |  |
|  | C->S positive | 0.233 / 0.259 | 20.21 / 58.46 |  |  |
|  | C->S negative | 0.236 / 0.251 | 72.04 / 112.92 |  |  |
|  | A->Co positive | 0.383 / 0.437 | 85.39 / 129.72 |  |  |
|  | B->Co positive | 0.400 / 0.455 | 89.74 / 134.64 |  |  |
|  | C->Co positive | 0.225 / 0.246 | 72.14 / 112.81 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 47.82 fJ per transition, worst delay 1094 ps; rank 8 of 8 by energy, 7 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
