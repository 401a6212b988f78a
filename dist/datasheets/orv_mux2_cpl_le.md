# orv_mux2_cpl_le

2-input multiplexer in **cpl** style, **logical-effort** sizing, dual rail (every input and output with its complement).
Topology: MUX2 in complementary pass-transistor logic (CPL), 10 transistors (Zimmermann & Fichtner, Fig. 1(e), Table III):

| | |
|---|---|
| function | `Y = ((S&A1)|((!S)&A0))`, `Yn = !Y` |
| transistors | 10 (sg13_lv_nmos/pmos, L 0.13 um) |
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
| typ_1p20V_25C | S->Y non | 0.301 / 0.333 |  | 4.96 / 4.46 | 0.061 | 8.17 |
|  | A1->Y positive | 0.301 / 0.326 |  | 4.05 / 3.55 |  |  |
|  | A0->Y positive | 0.301 / 0.325 |  | 4.01 / 3.57 |  |  |
| slow_1p08V_125C | S->Y non | 0.458 / 0.548 |  | 3.74 / 3.34 | 0.271 | 7.68 |
|  | A1->Y positive | 0.457 / 0.541 |  | 3.32 / 2.91 |  |  |
|  | A0->Y positive | 0.456 / 0.540 |  | 3.29 / 2.93 |  |  |
| fast_1p32V_m40C | S->Y non | 0.204 / 0.230 |  | 6.67 / 6.06 | 0.124 | 10.0 |
|  | A1->Y positive | 0.206 / 0.220 |  | 4.94 / 4.34 |  |  |
|  | A0->Y positive | 0.206 / 0.220 |  | 4.90 / 4.37 |  |  |

Extracted bench (chain arrangement, tt 1.20 V): 12.51 fJ per transition, worst delay 297 ps; rank 5 of 7 by energy, 4 of 7 by EDP among the MUX2 cells (kit included), see reports/logic-styles.md.
