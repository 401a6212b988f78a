# orv_fa_cmos_min

Full adder (c carry-in, co carry-out) in **cmos** style, **minimum** sizing.
Topology: full adder, 40-transistor conventional CMOS (the count of Zimmermann & Fichtner Table II, CMOS 1):

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 40 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 16.80 x 3.78 um = 63.50 um^2 (35 CoreSites) |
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
| typ_1p20V_25C | 1.151 / 0.001 | 1.198 / 0.002 | - |
| slow_1p08V_125C | 1.059 / 0.000 | 1.079 / 0.001 | - |
| fast_1p32V_m40C | 1.318 / 0.000 | 1.320 / 0.000 | - |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt full swing (within 10 % of the rails). ss full swing (within 10 % of the rails).

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A->S non | 1.368 / 0.704 |  | 10.89 / 11.33 | 0.039 | 9.55 |
|  | A->Co positive | 1.009 / 0.628 |  | 6.73 / 10.59 |  |  |
|  | B->S non | 1.391 / 0.705 |  | 10.38 / 10.86 |  |  |
|  | B->Co positive | 1.011 / 0.613 |  | 6.91 / 10.89 |  |  |
|  | C->S non | 1.411 / 0.703 |  | 9.42 / 11.22 |  |  |
|  | C->Co positive | 0.972 / 0.593 |  | 5.27 / 12.69 |  |  |
| slow_1p08V_125C | A->S non | 2.564 / 1.222 |  | 8.87 / 9.23 | 0.265 | 9.49 |
|  | A->Co positive | 1.852 / 1.084 |  | 5.53 / 8.61 |  |  |
|  | B->S non | 2.612 / 1.225 |  | 8.47 / 8.85 |  |  |
|  | B->Co positive | 1.863 / 1.057 |  | 5.66 / 8.86 |  |  |
|  | C->S non | 2.652 / 1.223 |  | 7.69 / 9.15 |  |  |
|  | C->Co positive | 1.785 / 1.017 |  | 4.33 / 10.32 |  |  |
| fast_1p32V_m40C | A->S non | 0.833 / 0.479 |  | 13.17 / 13.77 | 0.06 | 9.62 |
|  | A->Co positive | 0.645 / 0.429 |  | 8.08 / 12.89 |  |  |
|  | B->S non | 0.845 / 0.479 |  | 12.57 / 13.18 |  |  |
|  | B->Co positive | 0.646 / 0.417 |  | 8.32 / 13.25 |  |  |
|  | C->S non | 0.856 / 0.477 |  | 11.44 / 13.63 |  |  |
|  | C->Co positive | 0.623 / 0.407 |  | 6.37 / 15.42 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 27.24 fJ per transition, worst delay 1172 ps; rank 5 of 11 by energy, 9 of 11 by EDP among the FA cells (kit included), see reports/logic-styles.md.
