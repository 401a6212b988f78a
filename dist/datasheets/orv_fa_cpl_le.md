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
| typ_1p20V_25C | A->S negative | 0.423 / 0.451 | 38.75 / 35.87 | 0.14 | 11.53 |
|  | A->Co positive | 0.588 / 0.666 | shared |  |  |
|  | A->S positive | 0.441 / 0.478 | 23.98 / 23.01 |  |  |
|  | B->S negative | 0.435 / 0.466 | 42.02 / 38.55 |  |  |
|  | B->Co positive | 0.608 / 0.686 | shared |  |  |
|  | B->S positive | 0.455 / 0.492 | 27.01 / 26.36 |  |  |
|  | C->S negative | 0.344 / 0.365 | 24.73 / 24.84 |  |  |
|  | C->Co positive | 0.331 / 0.367 | shared |  |  |
|  | C->S positive | 0.339 / 0.380 | 15.75 / 13.66 |  |  |
| slow_1p08V_125C | A->S negative | 0.662 / 0.758 | 31.22 / 28.75 | 0.759 | 11.49 |
|  | A->Co positive | 0.978 / 1.154 | shared |  |  |
|  | A->S positive | 0.692 / 0.806 | 19.43 / 18.81 |  |  |
|  | B->S negative | 0.677 / 0.778 | 32.89 / 30.08 |  |  |
|  | B->Co positive | 1.003 / 1.178 | shared |  |  |
|  | B->S positive | 0.711 / 0.822 | 20.92 / 20.45 |  |  |
|  | C->S negative | 0.527 / 0.606 | 19.64 / 19.70 |  |  |
|  | C->Co positive | 0.510 / 0.623 | shared |  |  |
|  | C->S positive | 0.519 / 0.635 | 12.31 / 10.65 |  |  |
| fast_1p32V_m40C | A->S negative | 0.290 / 0.305 | 48.17 / 44.62 | 0.201 | 11.77 |
|  | A->Co positive | 0.383 / 0.437 | shared |  |  |
|  | A->S positive | 0.302 / 0.323 | 29.05 / 27.65 |  |  |
|  | B->S negative | 0.299 / 0.318 | 53.10 / 48.97 |  |  |
|  | B->Co positive | 0.400 / 0.455 | shared |  |  |
|  | B->S positive | 0.312 / 0.334 | 34.33 / 33.53 |  |  |
|  | C->S negative | 0.236 / 0.251 | 31.27 / 31.37 |  |  |
|  | C->Co positive | 0.225 / 0.246 | shared |  |  |
|  | C->S positive | 0.233 / 0.259 | 20.21 / 17.69 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 47.82 fJ per transition, worst delay 1094 ps; rank 8 of 8 by energy, 7 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
