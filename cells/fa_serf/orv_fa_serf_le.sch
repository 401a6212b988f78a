v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=C}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=S}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=Co}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPX1 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPX2 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNX1 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNX2 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPS1 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPS2 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNS1 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNS2 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l29 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 180 160 0 0 {name=l30 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 220 190 0 0 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNC l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=Co}
C {devices/lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MPC l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l37 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 580 160 0 0 {name=l38 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 190 0 0 {name=l39 sig_type=std_logic lab=Co}
C {devices/lab_pin.sym} 620 160 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {orv_fa_serf_le: full adder, 10-transistor SERF (static energy recovery full adder): two 4-transistor XNORs and a 2-transistor carry mux.
The SERF adder of Shalem, John & John (GLSVLSI 1999), the BUI02 SERF adder of Lappas et al. ("Revisiting Pass-Transistor Logic Styles", Sec. III, Tables I-III; their ref. 4: Bui, Wang & Jiang, IEEE TCAS-II 49(1), 2002):
x = A xnor B by two PMOS in series from VDD (gates A, B) and two NMOS pass devices (gate A passes B, gate B passes A);
S = x xnor C by the same four-transistor structure; Co = x ? A : C by one NMOS (gate x, passes A) and one PMOS (gate x, passes C).
No level restoration anywhere: a high passed by an NMOS or a low passed by a PMOS stays a threshold from the rail.
C is the carry-in (left edge, carry row), Co the carry-out (right edge).
Sizing logical effort: reference inverter Wn 0.24 / Wp 0.36 um; a k-high stack gets k times that, pass devices count as a two-high stack with their driver (NMOS 0.48, PMOS 0.72 um).} -220 360 0 0 0.3 0.3 {}
