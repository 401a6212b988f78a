# orv_mux2i_tg_min

2-input multiplexer, inverting output in **tg** style, **minimum** sizing.
Topology: MUX2 in CMOS with pass gates (CMOS+), 8 transistors (Zimmermann & Fichtner, Fig. 1(b), Table III):

| | |
|---|---|
| function | `Y = (!((S&A1)|((!S)&A0)))` |
| transistors | 8 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 4.32 x 3.78 um = 16.33 um^2 (9 CoreSites) |
| pins | A0, A1, S, Y on Metal1 (a drawn row cell, gen/row.tcl; no Metal2); power VDD, VSS (Metal1 rails) |

| S | A1 | A0 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

Output levels (V, settled; extracted truth-table run, each output on the inter-cell wire and two kit inverters): lowest high / highest low:

| corner | Y | wrong |
|---|---|---|
| typ_1p20V_25C | 1.200 / 0.000 | - |
| slow_1p08V_125C | 1.080 / 0.000 | - |
| fast_1p32V_m40C | 1.320 / 0.000 | - |

Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: tt full swing (within 10 % of the rails). ss full swing (within 10 % of the rails).

Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:

| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | S->Y non | 0.427 / 0.293 |  | 3.89 / 1.20 | 0.012 | 3.67 |
|  | A1->Y negative | 0.392 / 0.261 |  | 2.12 / -0.53 |  |  |
|  | A0->Y negative | 0.398 / 0.262 |  | 3.65 / -2.13 |  |  |
| slow_1p08V_125C | S->Y non | 0.751 / 0.473 |  | 3.21 / 1.01 | 0.104 | 3.71 |
|  | A1->Y negative | 0.683 / 0.422 |  | 1.78 / -0.44 |  |  |
|  | A0->Y negative | 0.699 / 0.422 |  | 3.01 / -1.72 |  |  |
| fast_1p32V_m40C | S->Y non | 0.301 / 0.202 |  | 4.81 / 1.54 | 0.015 | 3.65 |
|  | A1->Y negative | 0.280 / 0.180 |  | 2.51 / -0.60 |  |  |
|  | A0->Y negative | 0.283 / 0.181 |  | 4.40 / -2.56 |  |  |

Negative internal energy: some table entries of A0->Y, A1->Y, S->Y are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value).

Extracted bench (chain arrangement, tt 1.20 V): 5.68 fJ per transition, worst delay 255 ps; rank 2 of 4 by energy, 3 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
