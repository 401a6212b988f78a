# orv_mux2i_tg_min

2-input multiplexer, inverting output in **tg** style, **minimum** sizing.
Topology: MUX2 in CMOS with pass gates (CMOS+), 8 transistors (Zimmermann & Fichtner, Fig. 1(b), Table III):

| | |
|---|---|
| function | `Y = (!((S&A1)|((!S)&A0)))` |
| transistors | 8 (sg13_lv_nmos/pmos, L 0.13 um) |
| size | 4.32 x 3.78 um = 16.33 um^2 (9 CoreSites) |
| pins | A0, A1, S, Y on Metal2 (a generated slice, gen/orv.tcl); power VDD, VSS (Metal1 rails) |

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
| typ_1p20V_25C | S->Y non | 0.449 / 0.313 |  | 5.54 / 0.70 | 0.012 | 4.91 |
|  | A1->Y negative | 0.410 / 0.282 |  | 3.50 / -0.94 |  |  |
|  | A0->Y negative | 0.420 / 0.282 |  | 5.30 / -2.50 |  |  |
| slow_1p08V_125C | S->Y non | 0.789 / 0.510 |  | 4.55 / 0.62 | 0.104 | 4.94 |
|  | A1->Y negative | 0.717 / 0.460 |  | 2.90 / -0.77 |  |  |
|  | A0->Y negative | 0.739 / 0.458 |  | 4.36 / -2.01 |  |  |
| fast_1p32V_m40C | S->Y non | 0.317 / 0.216 |  | 6.81 / 0.94 | 0.015 | 4.9 |
|  | A1->Y negative | 0.293 / 0.193 |  | 4.19 / -1.10 |  |  |
|  | A0->Y negative | 0.298 / 0.193 |  | 6.39 / -3.03 |  |  |

Negative internal energy: some table entries of A0->Y, A1->Y, S->Y are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value).

Extracted bench (chain arrangement, tt 1.20 V): 7.35 fJ per transition, worst delay 310 ps; rank 3 of 4 by energy, 3 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
