# orv_mux2_dpl_le

2-input multiplexer in **dpl** style, **logical-effort** sizing, dual rail (every input and output with its complement).
Topology: MUX2 in double pass-transistor logic (DPL), 12 transistors (Zimmermann & Fichtner, Table III):

| | |
|---|---|
| function | `Y = ((S&A1)|((!S)&A0))`, `Yn = !Y` |
| transistors | 12 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 6.72 x 3.78 um = 25.40 um^2 (14 CoreSites) |
| pins | A0, A0n, A1, A1n, S, Sn, Y, Yn on Metal2 (a generated slice, gen/orv.tcl); power VDD, VSS (Metal1 rails) |

| S | A1 | A0 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

Output levels (V, settled; extracted truth-table run, each output on the inter-cell wire and two kit inverters): lowest high / highest low:

| corner | Y | Yn | wrong |
|---|---|---|---|
| typ_1p20V_25C | 1.200 / 0.000 | 1.200 / 0.000 | - |
| slow_1p08V_125C | 1.080 / 0.000 | 1.080 / 0.000 | - |
| fast_1p32V_m40C | 1.320 / 0.000 | 1.320 / 0.000 | - |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt full swing (within 10 % of the rails). ss full swing (within 10 % of the rails).

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | S->Y non | 0.296 / 0.254 |  | 1.64 / 1.36 | 0.108 | 8.5 |
|  | A1->Y positive | 0.293 / 0.249 |  | 1.80 / 1.29 |  |  |
|  | A0->Y positive | 0.289 / 0.247 |  | 1.60 / 1.31 |  |  |
| slow_1p08V_125C | S->Y non | 0.454 / 0.405 |  | 1.36 / 1.13 | 0.777 | 8.56 |
|  | A1->Y positive | 0.449 / 0.398 |  | 1.51 / 1.09 |  |  |
|  | A0->Y positive | 0.443 / 0.392 |  | 1.34 / 1.10 |  |  |
| fast_1p32V_m40C | S->Y non | 0.195 / 0.172 |  | 1.95 / 1.61 | 0.181 | 8.49 |
|  | A1->Y positive | 0.196 / 0.173 |  | 2.13 / 1.50 |  |  |
|  | A0->Y positive | 0.194 / 0.171 |  | 1.90 / 1.54 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 17.62 fJ per transition, worst delay 291 ps; rank 7 of 7 by energy, 7 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
