v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=An}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=Bn}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=C}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=Cn}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=S}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=Sn}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=Co}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=Con}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=An}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=Bn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=Bn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=An}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l29 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 180 160 0 0 {name=l30 sig_type=std_logic lab=Cn}
C {devices/lab_pin.sym} 220 190 0 0 {name=l31 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 220 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=smn}
C {devices/lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l37 sig_type=std_logic lab=smn}
C {devices/lab_pin.sym} 580 160 0 0 {name=l38 sig_type=std_logic lab=Cn}
C {devices/lab_pin.sym} 620 190 0 0 {name=l39 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 620 160 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 0 {name=l41 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 780 160 0 0 {name=l42 sig_type=std_logic lab=smn}
C {devices/lab_pin.sym} 820 130 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 160 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l45 sig_type=std_logic lab=smn}
C {devices/lab_pin.sym} 980 160 0 0 {name=l46 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l49 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 320 0 0 {name=l50 sig_type=std_logic lab=smn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MP9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 0 {name=l53 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 180 320 0 0 {name=l54 sig_type=std_logic lab=smn}
C {devices/lab_pin.sym} 220 290 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 320 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l57 sig_type=std_logic lab=Sn}
C {devices/lab_pin.sym} 380 320 0 0 {name=l58 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 420 350 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 320 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MP10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 350 0 0 {name=l61 sig_type=std_logic lab=Sn}
C {devices/lab_pin.sym} 580 320 0 0 {name=l62 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 620 290 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 320 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l65 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 780 320 0 0 {name=l66 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 350 0 0 {name=l67 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 820 320 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l69 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 980 320 0 0 {name=l70 sig_type=std_logic lab=Bn}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l71 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l73 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 480 0 0 {name=l74 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 510 0 0 {name=l75 sig_type=std_logic lab=An}
C {devices/lab_pin.sym} 20 480 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MN14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l77 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 180 480 0 0 {name=l78 sig_type=std_logic lab=Bn}
C {devices/lab_pin.sym} 220 510 0 0 {name=l79 sig_type=std_logic lab=Bn}
C {devices/lab_pin.sym} 220 480 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l81 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 380 480 0 0 {name=l82 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 420 450 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 480 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MP6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l85 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 580 480 0 0 {name=l86 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 620 450 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 480 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MN15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l89 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 780 480 0 0 {name=l90 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 820 510 0 0 {name=l91 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 820 480 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MN16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l93 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 980 480 0 0 {name=l94 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l95 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l97 sig_type=std_logic lab=cmn}
C {devices/lab_pin.sym} -20 640 0 0 {name=l98 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 20 670 0 0 {name=l99 sig_type=std_logic lab=Cn}
C {devices/lab_pin.sym} 20 640 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MN18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 0 {name=l101 sig_type=std_logic lab=cmn}
C {devices/lab_pin.sym} 180 640 0 0 {name=l102 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 220 670 0 0 {name=l103 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 220 640 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MP7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l105 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 380 640 0 0 {name=l106 sig_type=std_logic lab=cmn}
C {devices/lab_pin.sym} 420 610 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 640 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 640 0 0 {name=MP8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l109 sig_type=std_logic lab=cmn}
C {devices/lab_pin.sym} 580 640 0 0 {name=l110 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 620 610 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 640 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MN19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l113 sig_type=std_logic lab=Co}
C {devices/lab_pin.sym} 780 640 0 0 {name=l114 sig_type=std_logic lab=cmn}
C {devices/lab_pin.sym} 820 670 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 640 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=MP19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l117 sig_type=std_logic lab=Co}
C {devices/lab_pin.sym} 980 640 0 0 {name=l118 sig_type=std_logic lab=cmn}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l121 sig_type=std_logic lab=Con}
C {devices/lab_pin.sym} -20 800 0 0 {name=l122 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 20 830 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 0 {name=l125 sig_type=std_logic lab=Con}
C {devices/lab_pin.sym} 180 800 0 0 {name=l126 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 220 770 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 800 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {orv_fa_cpl_min: full adder in complementary pass-transistor logic (CPL), 32 transistors, dual rail (the count of Zimmermann & Fichtner Table II, CPL).
Built from the basic CPL gate of Zimmermann and Fichtner (NMOS pass network, cross-coupled restoring PMOS, output inverters):
sum: p/pn = A xor/xnor B (pass, restored), sm/smn = p xor C (pass, restored), S = not smn, Sn = not sm (16);
carry: g/gn = A and/nand B (pass, restored), cm = p ? C : g, cmn = p ? Cn : gn (pass, restored), Co = not cmn, Con = not cm (16).
C/Cn are the carry-in (left edge: C on the Metal2, Cn on the Metal3 carry row), Co/Con the carry-out (right edge).
Sizing minimum: every W = 0.15 um.} -220 1000 0 0 0.3 0.3 {}
