v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-two on RST rising, cleared by EN low} -300 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=RST}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=EN}
C {opin.sym} -300 -180 0 0 {name=p3 lab=S}
C {opin.sym} -300 -150 0 0 {name=p4 lab=S_B}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCK l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock inverter} -20 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=RST}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CKB}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNCK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=RST}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=CKB}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPCL l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear from EN low} 380 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=CLR}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNCL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=CLR}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master input, open while RST low} -20 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=CKB}
C {lab_pin.sym} 20 200 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=A}
C {lab_pin.sym} 20 230 0 0 {name=l20 lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l21 lab=RST}
C {lab_pin.sym} 220 200 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=A}
C {lab_pin.sym} 220 170 0 0 {name=l24 lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPNA1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master NAND, cleared by EN low} 380 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 200 0 0 {name=l25 lab=A}
C {lab_pin.sym} 420 200 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=B}
C {lab_pin.sym} 420 170 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPNA2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=B}
C {lab_pin.sym} 620 170 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l33 lab=A}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 820 170 0 0 {name=l35 lab=B}
C {lab_pin.sym} 820 230 0 0 {name=l36 lab=NA_X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 170 0 0 {name=l39 lab=NA_X}
C {lab_pin.sym} 1020 230 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPF1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak master keeper, loses to the input gate} -20 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=B}
C {lab_pin.sym} 20 400 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=AF}
C {lab_pin.sym} 20 370 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNF1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l45 lab=B}
C {lab_pin.sym} 220 400 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 220 370 0 0 {name=l47 lab=AF}
C {lab_pin.sym} 220 430 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper gate, closed while RST high} 380 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 400 0 0 {name=l49 lab=RST}
C {lab_pin.sym} 420 400 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 420 370 0 0 {name=l51 lab=A}
C {lab_pin.sym} 420 430 0 0 {name=l52 lab=AF}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l53 lab=CKB}
C {lab_pin.sym} 620 400 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=A}
C {lab_pin.sym} 620 370 0 0 {name=l56 lab=AF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave input, open while RST high} -20 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=RST}
C {lab_pin.sym} 20 600 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=C}
C {lab_pin.sym} 20 630 0 0 {name=l60 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l61 lab=CKB}
C {lab_pin.sym} 220 600 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 220 630 0 0 {name=l63 lab=C}
C {lab_pin.sym} 220 570 0 0 {name=l64 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPNO1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave NOR, cleared by EN low} 380 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 600 0 0 {name=l65 lab=C}
C {lab_pin.sym} 420 600 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 420 630 0 0 {name=l67 lab=NO_X}
C {lab_pin.sym} 420 570 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPNO2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l69 lab=CLR}
C {lab_pin.sym} 620 600 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 620 570 0 0 {name=l72 lab=NO_X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l73 lab=C}
C {lab_pin.sym} 820 600 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 820 570 0 0 {name=l75 lab=Q}
C {lab_pin.sym} 820 630 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l77 lab=CLR}
C {lab_pin.sym} 1020 600 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1020 570 0 0 {name=l79 lab=Q}
C {lab_pin.sym} 1020 630 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPF2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak slave keeper, loses to the master} -20 740 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 800 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 20 800 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=CF}
C {lab_pin.sym} 20 770 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNF2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 220 800 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 220 770 0 0 {name=l87 lab=CF}
C {lab_pin.sym} 220 830 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper gate, closed while RST low} 380 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 800 0 0 {name=l89 lab=CKB}
C {lab_pin.sym} 420 800 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 420 770 0 0 {name=l91 lab=C}
C {lab_pin.sym} 420 830 0 0 {name=l92 lab=CF}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l93 lab=RST}
C {lab_pin.sym} 620 800 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l95 lab=C}
C {lab_pin.sym} 620 770 0 0 {name=l96 lab=CF}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPQN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {next-state input} 780 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 800 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 820 800 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 820 830 0 0 {name=l99 lab=QN}
C {lab_pin.sym} 820 770 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l101 lab=Q}
C {lab_pin.sym} 1020 800 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1020 770 0 0 {name=l103 lab=QN}
C {lab_pin.sym} 1020 830 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {S buffer: eight swap gates and a pin} -20 940 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1000 0 0 {name=l105 lab=QN}
C {lab_pin.sym} 20 1000 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l107 lab=S}
C {lab_pin.sym} 20 970 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l109 lab=QN}
C {lab_pin.sym} 220 1000 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 220 970 0 0 {name=l111 lab=S}
C {lab_pin.sym} 220 1030 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {S_B buffer} 380 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1000 0 0 {name=l113 lab=Q}
C {lab_pin.sym} 420 1000 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 420 1030 0 0 {name=l115 lab=S_B}
C {lab_pin.sym} 420 970 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l117 lab=Q}
C {lab_pin.sym} 620 1000 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 620 970 0 0 {name=l119 lab=S_B}
C {lab_pin.sym} 620 1030 0 0 {name=l120 lab=VSS}
T {estimated wire loads} -20 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l121 lab=A}
C {lab_pin.sym} 0 1230 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 1200 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 1170 0 0 {name=l123 lab=B}
C {lab_pin.sym} 150 1230 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l125 lab=C}
C {lab_pin.sym} 300 1230 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 1200 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 1170 0 0 {name=l127 lab=Q}
C {lab_pin.sym} 450 1230 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l129 lab=QN}
C {lab_pin.sym} 600 1230 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 750 1200 0 0 {name=CW6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 750 1170 0 0 {name=l131 lab=AF}
C {lab_pin.sym} 750 1230 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CW7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l133 lab=CF}
C {lab_pin.sym} 900 1230 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1050 1200 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 1170 0 0 {name=l135 lab=CKB}
C {lab_pin.sym} 1050 1230 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l137 lab=S}
C {lab_pin.sym} 1200 1230 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 1200 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1350 1170 0 0 {name=l139 lab=S_B}
C {lab_pin.sym} 1350 1230 0 0 {name=l140 lab=VSS}
