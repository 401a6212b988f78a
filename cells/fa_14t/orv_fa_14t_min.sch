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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l29 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 180 160 0 0 {name=l30 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 220 190 0 0 {name=l31 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 160 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=MPS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l37 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 580 160 0 0 {name=l38 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 620 190 0 0 {name=l39 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 620 160 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MNC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l41 sig_type=std_logic lab=Co}
C {devices/lab_pin.sym} 780 160 0 0 {name=l42 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 820 190 0 0 {name=l43 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 820 160 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MPC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l45 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 980 160 0 0 {name=l46 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l47 sig_type=std_logic lab=Co}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l49 sig_type=std_logic lab=Co}
C {devices/lab_pin.sym} -20 320 0 0 {name=l50 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l51 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 320 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l53 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 320 0 0 {name=l54 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 220 350 0 0 {name=l55 sig_type=std_logic lab=Co}
C {devices/lab_pin.sym} 220 320 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {orv_fa_14t_min: full adder, 14 transistors (XOR, inverter, transmission-gate sum and carry), standing for the CHIH21 14T adder.
The 14T adder Lappas et al. list as CHIH21 ("Revisiting Pass-Transistor Logic Styles", Sec. III, Tables I-III;
their ref. 8: Chih et al., ISSCC 2021), drawn as the 14-transistor XOR / transmission-gate adder of that family
(Shams, Darwish & Bayoumi, IEEE TVLSI 10(1), 2002); the transistor-level figure of CHIH21 itself was not found, so this is the family's circuit, not a copy of it:
h = A xor B by four transistors (two NMOS in series to VSS, two PMOS pass devices: gate A passes B, gate B passes A), hn = not h (inverter);
S = h xor C: a transmission gate (NMOS gate hn, PMOS gate h) passes C when h = 0, and when h = 1 a PMOS gated by C passes h, an NMOS gated by C passes hn;
Co = h ? C : A by two transmission gates.
C is the carry-in (left edge, carry row), Co the carry-out (right edge).
Sizing minimum: every W = 0.15 um.} -220 520 0 0 0.3 0.3 {}
