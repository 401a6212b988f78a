# orv_fa_14t_le

Full adder (c carry-in, co carry-out) in **14t** style, **logical-effort** sizing.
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
| typ_1p20V_25C | 1.200 / 0.001 | 1.200 / 0.001 | - |
| slow_1p08V_125C | 1.079 / 0.000 | 1.080 / 0.001 | - |
| fast_1p32V_m40C | 1.318 / 0.000 | 1.320 / 0.003 | - |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt full swing (within 10 % of the rails). ss full swing (within 10 % of the rails).

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A->S non | 0.480 / 0.658 | 0.373 / 1.322 at B=0 C=0 | -21.76 / -3.22 | 0.398 | 23.43 |
|  | A->Co positive | 0.312 / 0.628 | 0.221 / 1.157 at B=0 C=1 | -15.30 / -12.71 |  |  |
|  | B->S non | 0.484 / 0.655 | 0.384 / 1.332 at A=0 C=0 | -21.58 / -3.50 |  |  |
|  | B->Co positive | 0.338 / 0.737 | 0.292 / 1.190 at A=0 C=1 | -14.90 / -13.21 |  |  |
|  | C->S non | 0.199 / 0.210 | 0.291 / 0.312 at A=1 B=0 | -27.58 / -5.90 |  |  |
|  | C->Co positive | 0.125 / 0.114 |  | -17.51 / -16.16 |  |  |
| slow_1p08V_125C | A->S non | 0.832 / 1.182 | 0.562 / 2.585 at B=0 C=0 | -17.73 / -2.75 | 1.992 | 23.45 |
|  | A->Co positive | 0.502 / 1.194 | 0.356 / 2.245 at B=0 C=1 | -12.38 / -10.41 |  |  |
|  | B->S non | 0.832 / 1.174 | 0.577 / 2.600 at A=0 C=0 | -17.61 / -2.99 |  |  |
|  | B->Co positive | 0.533 / 1.363 | 0.456 / 2.281 at A=0 C=1 | -12.07 / -10.84 |  |  |
|  | C->S non | 0.313 / 0.342 | 0.441 / 0.512 at A=0 B=1 | -22.03 / -4.70 |  |  |
|  | C->Co positive | 0.207 / 0.179 |  | -14.24 / -13.03 |  |  |
| fast_1p32V_m40C | A->S non | 0.272 / 0.371 | 0.246 / 0.597 at B=0 C=0 | -26.02 / -3.55 | 0.807 | 27.43 |
|  | A->Co positive | 0.212 / 0.305 | 0.146 / 0.533 at B=0 C=1 | -18.47 / -15.11 |  |  |
|  | B->S non | 0.276 / 0.370 | 0.253 / 0.605 at A=0 C=0 | -25.80 / -3.87 |  |  |
|  | B->Co positive | 0.232 / 0.375 | 0.195 / 0.558 at A=0 C=1 | -17.99 / -15.70 |  |  |
|  | C->S non | 0.136 / 0.149 | 0.193 / 0.217 at A=0 B=1 | -33.14 / -7.11 |  |  |
|  | C->Co positive | 0.084 / 0.081 |  | -21.13 / -19.63 |  |  |

Negative internal energy: some table entries of A->Co, A->S, B->Co, B->S, C->Co, C->S are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value).

Extracted bench (chain arrangement, tt 1.20 V): 23.51 fJ per transition, worst delay 1016 ps; rank 3 of 11 by energy, 4 of 11 by EDP among the FA cells (kit included), see reports/logic-styles.md.
