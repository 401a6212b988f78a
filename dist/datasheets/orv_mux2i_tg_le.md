# orv_mux2i_tg_le

2-input multiplexer, inverting output in **tg** style, **logical-effort** sizing.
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
| typ_1p20V_25C | S->Y non | 0.317 / 0.268 |  | 7.52 / 0.70 | 0.071 | 7.23 |
|  | A1->Y negative | 0.281 / 0.241 |  | 4.62 / -1.65 |  |  |
|  | A0->Y negative | 0.289 / 0.241 |  | 7.28 / -4.06 |  |  |
| slow_1p08V_125C | S->Y non | 0.490 / 0.431 |  | 6.16 / 0.58 | 0.472 | 7.29 |
|  | A1->Y negative | 0.428 / 0.385 |  | 3.88 / -1.40 |  |  |
|  | A0->Y negative | 0.444 / 0.383 |  | 6.00 / -3.30 |  |  |
| fast_1p32V_m40C | S->Y non | 0.209 / 0.183 |  | 9.16 / 0.91 | 0.115 | 7.22 |
|  | A1->Y negative | 0.189 / 0.167 |  | 5.47 / -1.92 |  |  |
|  | A0->Y negative | 0.193 / 0.167 |  | 8.75 / -4.93 |  |  |

Negative internal energy: some table entries of A0->Y, A1->Y, S->Y are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value).

Extracted bench (chain arrangement, tt 1.20 V): 10.21 fJ per transition, worst delay 296 ps; rank 4 of 4 by energy, 4 of 4 by EDP among the MUX2I cells (kit included), see reports/logic-styles.md.
