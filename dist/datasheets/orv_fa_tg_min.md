# orv_fa_tg_min

Full adder (c carry-in, co carry-out) in **tg** style, **minimum** sizing.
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
| typ_1p20V_25C | A->S non | 0.702 / 0.583 |  | 11.96 / 13.35 | 0.042 | 11.55 |
|  | A->Co positive | 0.695 / 0.711 | 0.859 / 0.854 at B=1 C=0 | 6.21 / 12.98 |  |  |
|  | B->S non | 0.674 / 0.555 |  | 12.62 / 10.40 |  |  |
|  | B->Co positive | 0.725 / 0.580 |  | 8.02 / 10.41 |  |  |
|  | C->S non | 0.474 / 0.396 |  | 5.47 / 7.17 |  |  |
|  | C->Co positive | 0.555 / 0.536 |  | 1.43 / 8.26 |  |  |
| slow_1p08V_125C | A->S non | 1.268 / 1.023 |  | 9.84 / 10.86 | 0.353 | 11.57 |
|  | A->Co positive | 1.246 / 1.288 | 1.540 / 1.568 at B=1 C=0 | 5.14 / 10.54 |  |  |
|  | B->S non | 1.216 / 0.972 |  | 10.25 / 8.50 |  |  |
|  | B->Co positive | 1.316 / 1.016 |  | 6.57 / 8.46 |  |  |
|  | C->S non | 0.833 / 0.680 |  | 4.58 / 5.96 |  |  |
|  | C->Co positive | 0.975 / 0.950 |  | 1.28 / 6.86 |  |  |
| fast_1p32V_m40C | A->S non | 0.477 / 0.382 |  | 14.63 / 16.43 | 0.048 | 11.56 |
|  | A->Co positive | 0.472 / 0.455 | 0.581 / 0.538 at B=1 C=0 | 7.52 / 16.01 |  |  |
|  | B->S non | 0.460 / 0.362 |  | 15.52 / 12.72 |  |  |
|  | B->Co positive | 0.485 / 0.381 |  | 9.81 / 12.76 |  |  |
|  | C->S non | 0.333 / 0.265 |  | 6.49 / 8.57 |  |  |
|  | C->Co positive | 0.385 / 0.354 |  | 1.59 / 9.86 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 28.39 fJ per transition, worst delay 772 ps; rank 6 of 11 by energy, 5 of 11 by EDP among the FA cells (kit included), see reports/logic-styles.md.
