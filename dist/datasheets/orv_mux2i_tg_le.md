# orv_mux2i_tg_le

2-input multiplexer, inverting output in **tg** style, **logical-effort** sizing.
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
| typ_1p20V_25C | S->Y non | 0.305 / 0.256 |  | 5.88 / 1.24 | 0.071 | 6.03 |
|  | A1->Y negative | 0.271 / 0.230 |  | 3.11 / -1.14 |  |  |
|  | A0->Y negative | 0.276 / 0.229 |  | 5.78 / -3.87 |  |  |
| slow_1p08V_125C | S->Y non | 0.470 / 0.411 |  | 4.81 / 1.02 | 0.472 | 6.07 |
|  | A1->Y negative | 0.411 / 0.366 |  | 2.63 / -0.97 |  |  |
|  | A0->Y negative | 0.423 / 0.362 |  | 4.76 / -3.15 |  |  |
| fast_1p32V_m40C | S->Y non | 0.201 / 0.174 |  | 7.19 / 1.56 | 0.115 | 6.04 |
|  | A1->Y negative | 0.182 / 0.160 |  | 3.67 / -1.32 |  |  |
|  | A0->Y negative | 0.185 / 0.160 |  | 6.97 / -4.69 |  |  |

Negative internal energy: some table entries of A0->Y, A1->Y, S->Y are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value).

Extracted bench (chain arrangement, tt 1.20 V): 8.59 fJ per transition, worst delay 260 ps; rank 4 of 4 by energy, 4 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
