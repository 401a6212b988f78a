# orv_fa_14t_min

Full adder (c carry-in, co carry-out) in **14t** style, **minimum** sizing.
Topology: full adder, 14 transistors (XOR, inverter, transmission-gate sum and carry), standing for the CHIH21 14T adder.

| | |
|---|---|
| function | `S = ((A^B)^C)` |
| function | `Co = ((A&B)|(C&(A|B)))` |
| transistors | 14 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 8.16 x 3.78 um = 30.84 um^2 (17 CoreSites) |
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
| typ_1p20V_25C | 1.200 / 0.001 | 1.200 / 0.000 | - |
| slow_1p08V_125C | 1.080 / 0.000 | 1.080 / 0.001 | - |
| fast_1p32V_m40C | 1.319 / 0.000 | 1.320 / 0.003 | - |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt full swing (within 10 % of the rails). ss full swing (within 10 % of the rails).

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A->S non | 1.111 / 1.355 | 0.856 / 3.698 at B=0 C=0 | -20.25 / -2.08 | 0.117 | 14.46 |
|  | A->Co positive | 0.524 / 1.381 | 0.377 / 2.586 at B=0 C=1 | -15.50 / -11.03 |  |  |
|  | B->S non | 1.123 / 1.355 | 0.892 / 3.726 at A=0 C=0 | -20.17 / -2.23 |  |  |
|  | B->Co positive | 0.566 / 1.565 | 0.494 / 2.657 at A=0 C=1 | -15.31 / -11.31 |  |  |
|  | C->S non | 0.482 / 0.282 | 0.738 / 0.378 at A=1 B=0 | -25.74 / -6.76 |  |  |
|  | C->Co positive | 0.249 / 0.233 |  | -17.23 / -16.43 |  |  |
| slow_1p08V_125C | A->S non | 2.772 / 3.781 | 1.540 / 12.156 at B=0 C=0 | -16.02 / -1.49 | 0.751 | 14.25 |
|  | A->Co positive | 0.944 / 4.146 | 0.709 / 8.010 at B=0 C=1 | -12.53 / -8.13 |  |  |
|  | B->S non | 2.786 / 3.774 | 1.605 / 12.187 at A=0 C=0 | -15.97 / -1.63 |  |  |
|  | B->Co positive | 1.007 / 4.470 | 0.896 / 8.117 at A=0 C=1 | -12.39 / -8.34 |  |  |
|  | C->S non | 0.974 / 0.485 | 1.363 / 0.624 at A=1 B=0 | -20.12 / -4.64 |  |  |
|  | C->Co positive | 0.492 / 0.409 |  | -13.98 / -13.28 |  |  |
| fast_1p32V_m40C | A->S non | 0.543 / 0.579 | 0.547 / 1.163 at B=0 C=0 | -24.44 / -2.59 | 0.314 | 15.7 |
|  | A->Co positive | 0.340 / 0.490 | 0.232 / 0.854 at B=0 C=1 | -18.68 / -13.80 |  |  |
|  | B->S non | 0.551 / 0.579 | 0.573 / 1.176 at A=0 C=0 | -24.34 / -2.79 |  |  |
|  | B->Co positive | 0.373 / 0.604 | 0.317 / 0.899 at A=0 C=1 | -18.45 / -14.12 |  |  |
|  | C->S non | 0.307 / 0.197 | 0.473 / 0.264 at A=1 B=0 | -30.68 / -7.20 |  |  |
|  | C->Co positive | 0.151 / 0.148 |  | -20.83 / -19.91 |  |  |

Negative internal energy: some table entries of A->Co, A->S, B->Co, B->S, C->Co, C->S are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value).

Extracted bench (chain arrangement, tt 1.20 V): 20.33 fJ per transition, worst delay 2783 ps; rank 2 of 11 by energy, 7 of 11 by EDP among the FA cells (kit included), see reports/logic-styles.md.
