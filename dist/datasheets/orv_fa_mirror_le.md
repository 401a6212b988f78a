# orv_fa_mirror_le

Full adder (c carry-in, co carry-out) in **mirror** style, **logical-effort** sizing.
Topology: full adder, 28-transistor mirror CMOS adder (Zimmermann & Fichtner, Fig. 4(p), Table II; Weste & Harris):

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 28 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 14.88 x 3.78 um = 56.25 um^2 (31 CoreSites) |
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
| typ_1p20V_25C | A->S non | 0.464 / 0.442 |  | 7.94 / 11.62 | 0.269 | 14.22 |
|  | A->Co positive | 0.398 / 0.401 |  | 6.54 / 14.12 |  |  |
|  | B->S non | 0.467 / 0.448 |  | 7.76 / 12.51 |  |  |
|  | B->Co positive | 0.385 / 0.384 |  | 5.50 / 14.43 |  |  |
|  | C->S non | 0.461 / 0.434 |  | 7.77 / 11.63 |  |  |
|  | C->Co positive | 0.374 / 0.377 |  | 6.00 / 11.79 |  |  |
| slow_1p08V_125C | A->S non | 0.740 / 0.719 |  | 6.66 / 9.50 | 1.119 | 13.92 |
|  | A->Co positive | 0.633 / 0.646 |  | 5.50 / 11.51 |  |  |
|  | B->S non | 0.745 / 0.728 |  | 6.54 / 10.24 |  |  |
|  | B->Co positive | 0.611 / 0.618 |  | 4.60 / 11.66 |  |  |
|  | C->S non | 0.733 / 0.703 |  | 6.49 / 9.41 |  |  |
|  | C->Co positive | 0.589 / 0.605 |  | 4.96 / 9.56 |  |  |
| fast_1p32V_m40C | A->S non | 0.304 / 0.291 |  | 9.41 / 14.07 | 0.654 | 14.55 |
|  | A->Co positive | 0.266 / 0.261 |  | 7.62 / 17.17 |  |  |
|  | B->S non | 0.305 / 0.292 |  | 9.10 / 15.12 |  |  |
|  | B->Co positive | 0.257 / 0.251 |  | 6.47 / 17.61 |  |  |
|  | C->S non | 0.302 / 0.285 |  | 9.28 / 14.27 |  |  |
|  | C->Co positive | 0.252 / 0.249 |  | 7.17 / 14.44 |  |  |

Negative internal energy: some table entries of B->S are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value).

Extracted bench (chain arrangement, tt 1.20 V): 23.85 fJ per transition, worst delay 510 ps; rank 4 of 11 by energy, 3 of 11 by EDP among the FA cells (kit included), see reports/logic-styles.md.
