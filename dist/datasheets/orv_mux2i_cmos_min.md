# orv_mux2i_cmos_min

2-input multiplexer, inverting output in **cmos** style, **minimum** sizing.
Topology: inverting MUX2 in complementary CMOS without the output inverter, 10 transistors (Zimmermann & Fichtner, Table III, CMOS without output inverter):

| | |
|---|---|
| function | `Y = (!((S&A1)|((!S)&A0)))` |
| transistors | 10 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 3.36 x 3.78 um = 12.70 um^2 (7 CoreSites) |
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
| typ_1p20V_25C | S->Y non | 0.709 / 0.387 |  | 3.28 / 1.78 | 0.012 | 3.38 |
|  | A1->Y negative | 0.707 / 0.368 |  | 2.79 / 0.04 |  |  |
|  | A0->Y negative | 0.708 / 0.370 |  | 2.70 / 0.20 |  |  |
| slow_1p08V_125C | S->Y non | 1.305 / 0.645 |  | 2.70 / 1.48 | 0.086 | 3.34 |
|  | A1->Y negative | 1.305 / 0.613 |  | 2.27 / 0.07 |  |  |
|  | A0->Y negative | 1.308 / 0.616 |  | 2.21 / 0.18 |  |  |
| fast_1p32V_m40C | S->Y non | 0.453 / 0.267 |  | 4.08 / 2.29 | 0.016 | 3.43 |
|  | A1->Y negative | 0.450 / 0.253 |  | 3.41 / 0.02 |  |  |
|  | A0->Y negative | 0.451 / 0.254 |  | 3.28 / 0.24 |  |  |

Negative internal energy: some table entries of S->Y are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value).

Extracted bench (chain arrangement, tt 1.20 V): 3.30 fJ per transition, worst delay 225 ps; rank 1 of 4 by energy, 1 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
