# orv_fa_tg_le

Full adder (c carry-in, co carry-out) in **tg** style, **logical-effort** sizing.
Topology: full adder, pure pass-gate (transmission gate) version, 24 transistors (Zimmermann & Fichtner Table II, TGATE):

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 24 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 13.44 x 3.78 um = 50.80 um^2 (28 CoreSites) |
| pins | A, B, C, S, Co on Metal2 (a generated slice, gen/orv.tcl); power VDD, VSS (Metal1 rails) |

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

| corner | S | Co | wrong |
|---|---|---|---|
| typ_1p20V_25C | 1.200 / 0.000 | 1.200 / 0.000 | - |
| slow_1p08V_125C | 1.080 / 0.000 | 1.080 / 0.000 | - |
| fast_1p32V_m40C | 1.320 / 0.000 | 1.320 / 0.000 | - |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt full swing (within 10 % of the rails). ss full swing (within 10 % of the rails).

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A->S non | 0.543 / 0.502 | 0.711 / 0.712 at B=1 C=1 | 15.42 / 17.39 | 0.26 | 16.29 |
|  | A->Co positive | 0.565 / 0.604 | 0.747 / 0.745 at B=1 C=0 | 7.81 / 17.49 |  |  |
|  | B->S non | 0.511 / 0.469 |  | 17.62 / 13.87 |  |  |
|  | B->Co positive | 0.586 / 0.472 |  | 11.02 / 14.02 |  |  |
|  | C->S non | 0.357 / 0.340 | 0.425 / 0.434 at A=1 B=1 | 7.59 / 8.96 |  |  |
|  | C->Co positive | 0.446 / 0.456 |  | 1.68 / 10.73 |  |  |
| slow_1p08V_125C | A->S non | 0.872 / 0.826 | 1.167 / 1.172 at B=1 C=1 | 12.65 / 14.19 | 1.712 | 16.18 |
|  | A->Co positive | 0.922 / 0.994 | 1.237 / 1.235 at B=1 C=0 | 6.51 / 14.26 |  |  |
|  | B->S non | 0.814 / 0.770 |  | 14.30 / 11.26 |  |  |
|  | B->Co positive | 0.953 / 0.764 |  | 8.99 / 11.36 |  |  |
|  | C->S non | 0.563 / 0.548 | 0.685 / 0.705 at A=1 B=1 | 6.33 / 7.43 |  |  |
|  | C->Co positive | 0.723 / 0.742 |  | 1.51 / 8.87 |  |  |
| fast_1p32V_m40C | A->S non | 0.353 / 0.328 | 0.463 / 0.452 at B=1 C=1 | 18.71 / 21.20 | 0.371 | 16.44 |
|  | A->Co positive | 0.370 / 0.383 | 0.488 / 0.466 at B=1 C=0 | 9.34 / 21.29 |  |  |
|  | B->S non | 0.333 / 0.308 |  | 21.54 / 16.99 |  |  |
|  | B->Co positive | 0.382 / 0.310 |  | 13.42 / 17.14 |  |  |
|  | C->S non | 0.237 / 0.226 |  | 9.02 / 10.67 |  |  |
|  | C->Co positive | 0.294 / 0.296 |  | 1.84 / 12.83 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 37.27 fJ per transition, worst delay 707 ps; rank 8 of 11 by energy, 6 of 11 by EDP among the FA cells (kit included), see reports/logic-styles.md.
