# orv_mux2i_cmos_le

2-input multiplexer, inverting output in **cmos** style, **logical-effort** sizing.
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
| typ_1p20V_25C | S->Y non | 0.291 / 0.238 |  | 5.61 / 3.17 | 0.09 | 5.32 |
|  | A1->Y negative | 0.284 / 0.222 |  | 6.08 / -0.01 |  |  |
|  | A0->Y negative | 0.283 / 0.226 |  | 5.23 / 0.95 |  |  |
| slow_1p08V_125C | S->Y non | 0.443 / 0.373 |  | 4.56 / 2.66 | 0.459 | 5.2 |
|  | A1->Y negative | 0.434 / 0.352 |  | 4.85 / 0.12 |  |  |
|  | A0->Y negative | 0.431 / 0.357 |  | 4.21 / 0.85 |  |  |
| fast_1p32V_m40C | S->Y non | 0.192 / 0.169 |  | 6.89 / 3.89 | 0.196 | 5.44 |
|  | A1->Y negative | 0.186 / 0.158 |  | 7.54 / -0.16 |  |  |
|  | A0->Y negative | 0.185 / 0.160 |  | 6.43 / 1.07 |  |  |

Negative internal energy: some table entries of A1->Y, S->Y are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value).

Extracted bench (chain arrangement, tt 1.20 V): 5.78 fJ per transition, worst delay 167 ps; rank 3 of 4 by energy, 2 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
