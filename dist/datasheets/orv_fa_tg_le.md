# orv_fa_tg_le

Full adder (c carry-in, co carry-out) in **tg** style, **logical-effort** sizing.
Topology: full adder, pure pass-gate (transmission gate) version, 24 transistors (Zimmermann & Fichtner Table II, TGATE):

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 24 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 13.44 x 3.78 um = 50.80 um^2 (28 CoreSites) |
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
| typ_1p20V_25C | A->S positive | 0.341 / 0.336 | 6.51 / 24.51 | 0.191 | 16.18 |
|  | A->S negative | 0.494 / 0.372 | 33.26 / 35.55 |  |  |
|  | B->S positive | 0.500 / 0.427 | 22.90 / 27.04 |  |  |
|  | B->S negative | 0.589 / 0.573 | 33.14 / 51.64 |  |  |
|  | C->S positive | 0.426 / 0.429 | 4.90 / 15.78 |  |  |
|  | C->S negative | 0.285 / 0.243 | 19.81 / 38.60 |  |  |
|  | A->Co positive | 0.385 / 0.464 | 1.85 / 66.95 |  |  |
|  | B->Co positive | 0.546 / 0.448 | 17.94 / 66.83 |  |  |
|  | C->Co positive | 0.444 / 0.455 | 4.93 / 53.51 |  |  |
| slow_1p08V_125C | A->S positive | 0.529 / 0.543 | 5.62 / 20.19 | 1.412 | 16.1 |
|  | A->S negative | 0.790 / 0.632 | 27.31 / 29.19 |  |  |
|  | B->S positive | 0.799 / 0.680 | 18.97 / 21.96 |  |  |
|  | B->S negative | 0.930 / 0.969 | 26.93 / 42.11 |  |  |
|  | C->S positive | 0.690 / 0.700 | 4.18 / 12.99 |  |  |
|  | C->S negative | 0.437 / 0.389 | 16.40 / 31.64 |  |  |
|  | A->Co positive | 0.605 / 0.752 | 1.88 / 54.61 |  |  |
|  | B->Co positive | 0.872 / 0.713 | 14.81 / 54.22 |  |  |
|  | C->Co positive | 0.729 / 0.743 | 4.35 / 43.69 |  |  |
| fast_1p32V_m40C | A->S positive | 0.225 / 0.226 | 7.97 / 29.81 | 0.258 | 16.32 |
|  | A->S negative | 0.327 / 0.255 | 40.00 / 42.53 |  |  |
|  | B->S positive | 0.323 / 0.287 | 28.72 / 33.13 |  |  |
|  | B->S negative | 0.388 / 0.380 | 40.62 / 63.21 |  |  |
|  | C->S positive | 0.284 / 0.283 | 5.80 / 18.98 |  |  |
|  | C->S negative | 0.192 / 0.169 | 23.68 / 46.42 |  |  |
|  | A->Co positive | 0.251 / 0.303 | 1.73 / 80.77 |  |  |
|  | B->Co positive | 0.350 / 0.298 | 22.44 / 81.40 |  |  |
|  | C->Co positive | 0.295 / 0.297 | 5.65 / 64.45 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 37.35 fJ per transition, worst delay 709 ps; rank 5 of 8 by energy, 4 of 8 by EDP among the FA cells (kit included), see reports/logic-styles.md.
