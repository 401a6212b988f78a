# orv_mux2_dpl_min

2-input multiplexer in **dpl** style, **minimum** sizing, dual rail (every input and output with its complement).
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
| typ_1p20V_25C | S->Y non | 0.433 / 0.315 |  | 1.40 / 1.17 | 0.016 | 6.14 |
|  | A1->Y positive | 0.429 / 0.295 |  | 1.56 / 1.12 |  |  |
|  | A0->Y positive | 0.424 / 0.294 |  | 1.37 / 1.14 |  |  |
| slow_1p08V_125C | S->Y non | 0.756 / 0.509 |  | 1.16 / 0.97 | 0.152 | 6.18 |
|  | A1->Y positive | 0.753 / 0.483 |  | 1.31 / 0.95 |  |  |
|  | A0->Y positive | 0.743 / 0.480 |  | 1.15 / 0.95 |  |  |
| fast_1p32V_m40C | S->Y non | 0.307 / 0.218 |  | 1.66 / 1.38 | 0.02 | 6.13 |
|  | A1->Y positive | 0.305 / 0.202 |  | 1.87 / 1.32 |  |  |
|  | A0->Y positive | 0.302 / 0.200 |  | 1.65 / 1.36 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 12.97 fJ per transition, worst delay 306 ps; rank 6 of 7 by energy, 6 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
