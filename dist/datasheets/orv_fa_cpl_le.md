# orv_fa_cpl_le

Full adder (c carry-in, co carry-out) in **cpl** style, **logical-effort** sizing, dual rail (every input and output with its complement).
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
| typ_1p20V_25C | A->S non | 0.436 / 0.468 |  | 12.06 / 11.64 | 0.199 | 49.29 |
|  | A->Co positive | 0.627 / 0.667 |  | 10.50 / 10.28 |  |  |
|  | B->S non | 0.446 / 0.479 |  | 13.55 / 13.05 |  |  |
|  | B->Co positive | 0.642 / 0.686 |  | 11.36 / 11.38 |  |  |
|  | C->S non | 0.341 / 0.373 |  | 6.91 / 6.63 |  |  |
|  | C->Co positive | 0.331 / 0.367 |  | 6.21 / 6.18 |  |  |
| slow_1p08V_125C | A->S non | 0.683 / 0.788 |  | 9.78 / 9.44 | 0.889 | 48.57 |
|  | A->Co positive | 1.041 / 1.159 |  | 8.44 / 8.32 |  |  |
|  | B->S non | 0.695 / 0.801 |  | 10.53 / 10.15 |  |  |
|  | B->Co positive | 1.059 / 1.179 |  | 8.85 / 8.90 |  |  |
|  | C->S non | 0.523 / 0.621 |  | 5.44 / 5.21 |  |  |
|  | C->Co positive | 0.510 / 0.624 |  | 4.92 / 4.91 |  |  |
| fast_1p32V_m40C | A->S non | 0.298 / 0.316 |  | 14.70 / 14.16 | 0.404 | 54.46 |
|  | A->Co positive | 0.411 / 0.436 |  | 12.96 / 12.67 |  |  |
|  | B->S non | 0.306 / 0.326 |  | 17.24 / 16.57 |  |  |
|  | B->Co positive | 0.424 / 0.454 |  | 14.46 / 14.37 |  |  |
|  | C->S non | 0.235 / 0.255 |  | 8.83 / 8.48 |  |  |
|  | C->Co positive | 0.225 / 0.246 |  | 7.84 / 7.82 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 47.65 fJ per transition, worst delay 1093 ps; rank 11 of 11 by energy, 10 of 11 by EDP among the FA cells (kit included), see reports/logic-styles.md.
