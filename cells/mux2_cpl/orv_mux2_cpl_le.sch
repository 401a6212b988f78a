v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=A0n}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=A1}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=A1n}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=S}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=Sn}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=Y}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=Yn}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=Sn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=Sn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=A0n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=A1n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNY l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPY l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 160 0 0 {name=l30 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 220 130 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 160 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNYN l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=Yn}
C {devices/lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MPYN l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 0 {name=l37 sig_type=std_logic lab=Yn}
C {devices/lab_pin.sym} 580 160 0 0 {name=l38 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 160 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {orv_mux2_cpl_le: MUX2 in complementary pass-transistor logic (CPL), 10 transistors (Zimmermann & Fichtner, Fig. 1(e), Table III):
NMOS pass network m = S ? A1 : A0 and mn = S ? A1n : A0n, cross-coupled PMOS restore the weak high, output inverters Y = not mn, Yn = not m.
Sizing logical effort: reference inverter Wn 0.24 / Wp 0.36 um; a k-high stack gets k times that; pass devices count as a two-high stack with their driver; restoring PMOS kept minimum (ratioed).} -220 360 0 0 0.3 0.3 {}
