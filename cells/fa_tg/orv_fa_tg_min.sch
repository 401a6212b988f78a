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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=An}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPIA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=An}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNIB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=Bn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPIB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=Bn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNIC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=Cn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPIC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=Cn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNIH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPIH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l29 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 180 160 0 0 {name=l30 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 220 130 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 160 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNH0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=Bn}
C {devices/lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MPH0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 0 {name=l37 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 580 160 0 0 {name=l38 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 620 160 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MNH1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l41 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 780 160 0 0 {name=l42 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 190 0 0 {name=l43 sig_type=std_logic lab=An}
C {devices/lab_pin.sym} 820 160 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MPH1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l45 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 980 160 0 0 {name=l46 sig_type=std_logic lab=Bn}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 sig_type=std_logic lab=An}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNK0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l49 sig_type=std_logic lab=An}
C {devices/lab_pin.sym} -20 320 0 0 {name=l50 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l51 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 20 320 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPK0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 0 {name=l53 sig_type=std_logic lab=An}
C {devices/lab_pin.sym} 180 320 0 0 {name=l54 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 220 290 0 0 {name=l55 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 220 320 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l57 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 380 320 0 0 {name=l58 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 420 350 0 0 {name=l59 sig_type=std_logic lab=Cn}
C {devices/lab_pin.sym} 420 320 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 350 0 0 {name=l61 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 580 320 0 0 {name=l62 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 620 290 0 0 {name=l63 sig_type=std_logic lab=Cn}
C {devices/lab_pin.sym} 620 320 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MNX0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l65 sig_type=std_logic lab=Cn}
C {devices/lab_pin.sym} 780 320 0 0 {name=l66 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 820 350 0 0 {name=l67 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 820 320 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MPX0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l69 sig_type=std_logic lab=Cn}
C {devices/lab_pin.sym} 980 320 0 0 {name=l70 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l71 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l73 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -20 480 0 0 {name=l74 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 20 510 0 0 {name=l75 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 480 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MPX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 0 {name=l77 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 180 480 0 0 {name=l78 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 220 450 0 0 {name=l79 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 220 480 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNOS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l81 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 380 480 0 0 {name=l82 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 420 510 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 480 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MPOS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l85 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 580 480 0 0 {name=l86 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 620 450 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 480 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MNOC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 480 0 0 {name=l90 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 820 510 0 0 {name=l91 sig_type=std_logic lab=Co}
C {devices/lab_pin.sym} 820 480 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MPOC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 480 0 0 {name=l94 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l95 sig_type=std_logic lab=Co}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {orv_fa_tg_min: full adder, pure pass-gate (transmission gate) version, 24 transistors (Zimmermann & Fichtner Table II, TGATE):
inverters An, Bn, Cn; half sum h = A xor B by two transmission gates (B selects A / An) and its inverse hn;
sx = h ? C : Cn and cx = h ? Cn : An by transmission gates; output inverters S = not sx, Co = not cx.
C is the carry-in (left edge, carry row), Co the carry-out (right edge).
Sizing minimum: every W = 0.15 um.} -220 840 0 0 0.3 0.3 {}
