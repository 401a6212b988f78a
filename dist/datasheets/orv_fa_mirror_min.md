# orv_fa_mirror_min

Full adder (c carry-in, co carry-out) in **mirror** style, **minimum** sizing.
Topology: full adder, 28-transistor mirror CMOS adder (Zimmermann & Fichtner, Fig. 4(p), Table II; Weste & Harris):

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 28 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 12.48 x 3.78 um = 47.17 um^2 (26 CoreSites) |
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
| typ_1p20V_25C | A->S non | 0.677 / 0.585 | 0.838 / 0.630 at B=0 C=1 | 5.13 / 6.16 | 0.03 | 7.87 |
|  | A->Co positive | 0.568 / 0.608 |  | 3.65 / 8.48 |  |  |
|  | B->S non | 0.660 / 0.588 |  | 5.21 / 6.31 |  |  |
|  | B->Co positive | 0.533 / 0.549 |  | 3.29 / 8.53 |  |  |
|  | C->S non | 0.642 / 0.560 |  | 5.30 / 5.52 |  |  |
|  | C->Co positive | 0.519 / 0.534 |  | 3.66 / 6.98 |  |  |
| slow_1p08V_125C | A->S non | 1.229 / 1.039 | 1.548 / 1.112 at B=0 C=1 | 4.27 / 5.09 | 0.186 | 7.81 |
|  | A->Co positive | 1.002 / 1.104 |  | 3.09 / 6.99 |  |  |
|  | B->S non | 1.193 / 1.052 | 1.439 / 1.090 at A=1 C=0 | 4.32 / 5.22 |  |  |
|  | B->Co positive | 0.939 / 0.978 |  | 2.74 / 6.92 |  |  |
|  | C->S non | 1.160 / 0.993 |  | 4.35 / 4.51 |  |  |
|  | C->Co positive | 0.912 / 0.950 |  | 3.02 / 5.68 |  |  |
| fast_1p32V_m40C | A->S non | 0.454 / 0.376 | 0.550 / 0.407 at B=0 C=1 | 6.14 / 7.42 | 0.046 | 7.94 |
|  | A->Co positive | 0.393 / 0.385 |  | 4.27 / 10.24 |  |  |
|  | B->S non | 0.444 / 0.375 |  | 6.21 / 7.59 |  |  |
|  | B->Co positive | 0.370 / 0.351 |  | 3.93 / 10.43 |  |  |
|  | C->S non | 0.433 / 0.359 |  | 6.44 / 6.74 |  |  |
|  | C->Co positive | 0.363 / 0.344 |  | 4.43 / 8.54 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 15.61 fJ per transition, worst delay 643 ps; rank 1 of 11 by energy, 2 of 11 by EDP among the FA cells (kit included), see reports/logic-styles.md.
