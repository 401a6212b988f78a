# orv_fa_cmos_le

Full adder (c carry-in, co carry-out) in **cmos** style, **logical-effort** sizing.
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
| typ_1p20V_25C | 1.199 / 0.000 | 1.200 / 0.000 | - |
| slow_1p08V_125C | 1.079 / 0.000 | 1.080 / 0.000 | - |
| fast_1p32V_m40C | 1.320 / 0.000 | 1.320 / 0.000 | - |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt full swing (within 10 % of the rails). ss full swing (within 10 % of the rails).

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A->S non | 0.587 / 0.349 | 0.720 / 0.453 at B=1 C=1 | 17.75 / 16.90 | 0.372 | 13.43 |
|  | A->Co positive | 0.483 / 0.445 |  | 9.18 / 15.18 |  |  |
|  | B->S non | 0.631 / 0.360 |  | 17.60 / 16.70 |  |  |
|  | B->Co positive | 0.487 / 0.441 |  | 10.16 / 16.94 |  |  |
|  | C->S non | 0.660 / 0.360 |  | 17.16 / 17.17 |  |  |
|  | C->Co positive | 0.465 / 0.420 |  | 8.34 / 19.50 |  |  |
| slow_1p08V_125C | A->S non | 0.921 / 0.549 | 1.139 / 0.710 at B=1 C=1 | 14.47 / 13.73 | 1.511 | 13.2 |
|  | A->Co positive | 0.756 / 0.708 |  | 7.63 / 12.34 |  |  |
|  | B->S non | 0.993 / 0.571 |  | 14.38 / 13.59 |  |  |
|  | B->Co positive | 0.765 / 0.704 |  | 8.36 / 13.76 |  |  |
|  | C->S non | 1.038 / 0.575 |  | 13.92 / 13.99 |  |  |
|  | C->Co positive | 0.726 / 0.663 |  | 6.89 / 15.79 |  |  |
| fast_1p32V_m40C | A->S non | 0.376 / 0.242 | 0.461 / 0.311 at B=1 C=1 | 21.45 / 20.58 | 0.981 | 13.68 |
|  | A->Co positive | 0.317 / 0.301 |  | 10.79 / 18.51 |  |  |
|  | B->S non | 0.403 / 0.249 |  | 21.38 / 20.26 |  |  |
|  | B->Co positive | 0.319 / 0.298 |  | 12.18 / 20.64 |  |  |
|  | C->S non | 0.420 / 0.250 |  | 21.02 / 20.96 |  |  |
|  | C->Co positive | 0.308 / 0.287 |  | 10.18 / 23.82 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 40.40 fJ per transition, worst delay 770 ps; rank 9 of 11 by energy, 8 of 11 by EDP among the FA cells (kit included), see reports/logic-styles.md.
