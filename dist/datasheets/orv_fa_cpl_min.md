# orv_fa_cpl_min

Full adder (c carry-in, co carry-out) in **cpl** style, **minimum** sizing, dual rail (every input and output with its complement).
Topology: full adder in complementary pass-transistor logic (CPL), 32 transistors, dual rail (the count of Zimmermann & Fichtner Table II, CPL).

| | |
|---|---|
| function | `S = ((A^B)^C)`, `Sn = !S` |
| function | `Co = ((A&B)|(C&(A|B)))`, `Con = !Co` |
| transistors | 32 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 19.68 x 3.78 um = 74.39 um^2 (41 CoreSites) |
| pins | A, An, B, Bn, C, Cn, S, Sn, Co, Con on Metal2 (a generated slice, gen/orv.tcl); power VDD, VSS (Metal1 rails) |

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

Output levels (V, settled; extracted truth-table run, each output on the inter-cell wire and two kit inverters): lowest high / highest low:

| corner | S | Sn | Co | Con | wrong |
|---|---|---|---|---|---|
| typ_1p20V_25C | 1.200 / 0.000 | 1.200 / 0.000 | 1.200 / 0.000 | 1.200 / 0.000 | - |
| slow_1p08V_125C | 1.080 / 0.000 | 1.080 / 0.000 | 1.080 / 0.000 | 1.080 / 0.000 | - |
| fast_1p32V_m40C | 1.320 / 0.000 | 1.320 / 0.000 | 1.320 / 0.000 | 1.320 / 0.000 | - |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt full swing (within 10 % of the rails). ss full swing (within 10 % of the rails).

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A->S non | 0.715 / 0.622 |  | 11.74 / 11.17 | 0.055 | 45.89 |
|  | A->Co positive | 0.914 / 0.827 |  | 10.01 / 9.81 |  |  |
|  | B->S non | 0.739 / 0.644 |  | 13.05 / 12.48 |  |  |
|  | B->Co positive | 0.938 / 0.856 |  | 10.75 / 10.85 |  |  |
|  | C->S non | 0.528 / 0.438 |  | 6.27 / 5.93 |  |  |
|  | C->Co positive | 0.496 / 0.411 |  | 5.65 / 5.54 |  |  |
| slow_1p08V_125C | A->S non | 1.243 / 1.060 |  | 9.74 / 9.27 | 0.385 | 45.27 |
|  | A->Co positive | 1.634 / 1.462 |  | 8.17 / 8.07 |  |  |
|  | B->S non | 1.268 / 1.084 |  | 10.37 / 9.93 |  |  |
|  | B->Co positive | 1.662 / 1.492 |  | 8.51 / 8.62 |  |  |
|  | C->S non | 0.914 / 0.738 |  | 5.00 / 4.72 |  |  |
|  | C->Co positive | 0.870 / 0.703 |  | 4.56 / 4.47 |  |  |
| fast_1p32V_m40C | A->S non | 0.500 / 0.412 |  | 14.23 / 13.51 | 0.063 | 50.32 |
|  | A->Co positive | 0.611 / 0.532 |  | 12.31 / 12.13 |  |  |
|  | B->S non | 0.521 / 0.433 |  | 16.41 / 15.67 |  |  |
|  | B->Co positive | 0.634 / 0.560 |  | 13.61 / 13.68 |  |  |
|  | C->S non | 0.378 / 0.297 |  | 7.95 / 7.53 |  |  |
|  | C->Co positive | 0.353 / 0.270 |  | 7.07 / 6.96 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 45.16 fJ per transition, worst delay 1295 ps; rank 10 of 11 by energy, 11 of 11 by EDP among the FA cells (kit included), see reports/logic-styles.md.
