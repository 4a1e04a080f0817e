v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator: input swap, preamplifier with CMFB, interstage swap, regenerative stage} -300 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=VIN}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=VREF}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=S}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=S_B}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=IBIAS_CMP}
C {ipin.sym} -300 -90 0 0 {name=p6 lab=EN}
C {opin.sym} -300 -60 0 0 {name=p7 lab=OUT}
C {iopin.sym} -300 -30 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p9 lab=VSS}
T {Enable and bias} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=EN_B}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {EN_B inverter} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=EN_B}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MBIAS l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=IBIAS_CMP}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=VSSA}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=IBIAS_CMP}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {200 nA unit diode, L = 2 um keeps NBIAS fast at wake-up} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MPASS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=IBIAS_CMP}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {bias pass gate} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MCLAMP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=NBIAS}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=EN_B}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {tails off in power-down} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MTAIL l=2u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=VSSA}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=NBIAS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
T {preamplifier tail, 10 units} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MCTAIL l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=CTAIL}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=NBIAS}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
T {CMFB tail, 4 units} 1600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MRTAIL l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=RTAIL}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=VSSA}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=NBIAS}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VSS}
T {regenerative tail, 3 units: recovers within the reset} 1860 -60 0 0 0.2 0.2 {}
T {Input swap} 0 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MSW1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=VIN}
C {lab_pin.sym} 20 330 0 0 {name=l34 lab=IN1}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=S}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
T {small: off leakage lands on PD} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=MSW2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 270 0 0 {name=l37 lab=VREF}
C {lab_pin.sym} 280 330 0 0 {name=l38 lab=IN2}
C {lab_pin.sym} 240 300 0 0 {name=l39 lab=S}
C {lab_pin.sym} 280 300 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=MSW3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l41 lab=VIN}
C {lab_pin.sym} 540 330 0 0 {name=l42 lab=IN2}
C {lab_pin.sym} 500 300 0 0 {name=l43 lab=S_B}
C {lab_pin.sym} 540 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 300 0 0 {name=MSW4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l45 lab=VREF}
C {lab_pin.sym} 800 330 0 0 {name=l46 lab=IN1}
C {lab_pin.sym} 760 300 0 0 {name=l47 lab=S_B}
C {lab_pin.sym} 800 300 0 0 {name=l48 lab=VDD}
T {Preamplifier} 0 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MIN1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=PA}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=IN1}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {input pair, small gate: its Cgs carries the tail kick onto PD during reset} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MIN2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l53 lab=PB}
C {lab_pin.sym} 280 630 0 0 {name=l54 lab=TAIL}
C {lab_pin.sym} 240 600 0 0 {name=l55 lab=IN2}
C {lab_pin.sym} 280 600 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MLA l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 540 630 0 0 {name=l58 lab=PA}
C {lab_pin.sym} 500 600 0 0 {name=l59 lab=CMFB}
C {lab_pin.sym} 540 600 0 0 {name=l60 lab=VDD}
T {loads, 2.5 times the CMFB diode} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MLB l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 800 630 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 760 600 0 0 {name=l63 lab=CMFB}
C {lab_pin.sym} 800 600 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/rhigh.sym} 1040 600 0 0 {name=RSA w=0.5e-6 l=360e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l65 lab=PA}
C {lab_pin.sym} 1040 630 0 0 {name=l66 lab=CMS}
T {sense resistors, 1 MOhm: sets the gain (about 9); 2 MOhm doubled the extracted delay} 1080 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1240 600 0 0 {name=RSB w=0.5e-6 l=360e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 570 0 0 {name=l67 lab=PB}
C {lab_pin.sym} 1240 630 0 0 {name=l68 lab=CMS}
C {sg13g2_pr/cap_cmim.sym} 1440 600 0 0 {name=CSA model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 570 0 0 {name=l69 lab=PA}
C {lab_pin.sym} 1440 630 0 0 {name=l70 lab=CMS}
T {sense bypass, 24 fF: well above the gate of MCB, so the tap keeps its gain up to the loop's unity gain (PM 46 deg with 6 fF)} 1480 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 600 0 0 {name=CSB model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 570 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 1640 630 0 0 {name=l72 lab=CMS}
T {Common-mode feedback} 0 810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MCA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=CMFB}
C {lab_pin.sym} 20 930 0 0 {name=l74 lab=CTAIL}
C {lab_pin.sym} -20 900 0 0 {name=l75 lab=VREF}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VSS}
T {reference side, long for low gm} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=MCB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l77 lab=CMD}
C {lab_pin.sym} 280 930 0 0 {name=l78 lab=CTAIL}
C {lab_pin.sym} 240 900 0 0 {name=l79 lab=CMS}
C {lab_pin.sym} 280 900 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MCD l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 540 930 0 0 {name=l82 lab=CMFB}
C {lab_pin.sym} 500 900 0 0 {name=l83 lab=CMFB}
C {lab_pin.sym} 540 900 0 0 {name=l84 lab=VDD}
T {CMFB diode drives the loads} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 900 0 0 {name=MCE l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 800 930 0 0 {name=l86 lab=CMD}
C {lab_pin.sym} 760 900 0 0 {name=l87 lab=CMD}
C {lab_pin.sym} 800 900 0 0 {name=l88 lab=VDD}
T {matching diode} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 900 0 0 {name=MCOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1060 930 0 0 {name=l90 lab=CMFB}
C {lab_pin.sym} 1020 900 0 0 {name=l91 lab=EN}
C {lab_pin.sym} 1060 900 0 0 {name=l92 lab=VDD}
T {loads off in power-down} 1080 840 0 0 0.2 0.2 {}
T {Interstage swap} 0 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MIS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l93 lab=PA}
C {lab_pin.sym} 20 1230 0 0 {name=l94 lab=RA}
C {lab_pin.sym} -20 1200 0 0 {name=l95 lab=S}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=VDD}
T {drives gates only} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MIS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l97 lab=PB}
C {lab_pin.sym} 280 1230 0 0 {name=l98 lab=RB}
C {lab_pin.sym} 240 1200 0 0 {name=l99 lab=S}
C {lab_pin.sym} 280 1200 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MIS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l101 lab=PB}
C {lab_pin.sym} 540 1230 0 0 {name=l102 lab=RA}
C {lab_pin.sym} 500 1200 0 0 {name=l103 lab=S_B}
C {lab_pin.sym} 540 1200 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MIS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l105 lab=PA}
C {lab_pin.sym} 800 1230 0 0 {name=l106 lab=RB}
C {lab_pin.sym} 760 1200 0 0 {name=l107 lab=S_B}
C {lab_pin.sym} 800 1200 0 0 {name=l108 lab=VDD}
T {Regenerative stage} 0 1410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MRA l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l109 lab=DA}
C {lab_pin.sym} 20 1530 0 0 {name=l110 lab=RTAIL}
C {lab_pin.sym} -20 1500 0 0 {name=l111 lab=RA}
C {lab_pin.sym} 20 1500 0 0 {name=l112 lab=VSS}
T {regenerative pair, 8 um2: its offset over the preamp gain does not cancel} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1500 0 0 {name=MRB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1470 0 0 {name=l113 lab=DB}
C {lab_pin.sym} 280 1530 0 0 {name=l114 lab=RTAIL}
C {lab_pin.sym} 240 1500 0 0 {name=l115 lab=RB}
C {lab_pin.sym} 280 1500 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1500 0 0 {name=MDA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 540 1530 0 0 {name=l118 lab=DA}
C {lab_pin.sym} 500 1500 0 0 {name=l119 lab=DA}
C {lab_pin.sym} 540 1500 0 0 {name=l120 lab=VDD}
T {diode loads 1/1 um: a quarter of the gate, fast recovery} 560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1500 0 0 {name=MDB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 800 1530 0 0 {name=l122 lab=DB}
C {lab_pin.sym} 760 1500 0 0 {name=l123 lab=DB}
C {lab_pin.sym} 800 1500 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1500 0 0 {name=MXA l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1060 1530 0 0 {name=l126 lab=DA}
C {lab_pin.sym} 1020 1500 0 0 {name=l127 lab=DB}
C {lab_pin.sym} 1060 1500 0 0 {name=l128 lab=VDD}
T {cross pair, 0.5 of the diodes: less to undo after the swap} 1080 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1500 0 0 {name=MXB l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1320 1530 0 0 {name=l130 lab=DB}
C {lab_pin.sym} 1280 1500 0 0 {name=l131 lab=DA}
C {lab_pin.sym} 1320 1500 0 0 {name=l132 lab=VDD}
T {Level restoring and output} 0 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MLRA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l134 lab=NM}
C {lab_pin.sym} -20 1800 0 0 {name=l135 lab=DA}
C {lab_pin.sym} 20 1800 0 0 {name=l136 lab=VDD}
T {mirror of DA, folded} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MLRN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l137 lab=NM}
C {lab_pin.sym} 280 1830 0 0 {name=l138 lab=VSSA}
C {lab_pin.sym} 240 1800 0 0 {name=l139 lab=NM}
C {lab_pin.sym} 280 1800 0 0 {name=l140 lab=VSS}
T {fold diode} 300 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MLRM l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l141 lab=LX}
C {lab_pin.sym} 540 1830 0 0 {name=l142 lab=VSSA}
C {lab_pin.sym} 500 1800 0 0 {name=l143 lab=NM}
C {lab_pin.sym} 540 1800 0 0 {name=l144 lab=VSS}
T {pulls LX low} 560 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1800 0 0 {name=MLRB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 800 1830 0 0 {name=l146 lab=LX}
C {lab_pin.sym} 760 1800 0 0 {name=l147 lab=DB}
C {lab_pin.sym} 800 1800 0 0 {name=l148 lab=VDD}
T {mirror of DB, pulls LX high} 820 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MLXEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1060 1830 0 0 {name=l150 lab=LX}
C {lab_pin.sym} 1020 1800 0 0 {name=l151 lab=EN}
C {lab_pin.sym} 1060 1800 0 0 {name=l152 lab=VDD}
T {holds OUT low in power-down} 1080 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1800 0 0 {name=MOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1320 1830 0 0 {name=l154 lab=OUT}
C {lab_pin.sym} 1280 1800 0 0 {name=l155 lab=LX}
C {lab_pin.sym} 1320 1800 0 0 {name=l156 lab=VDD}
T {output inverter} 1340 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=MON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l157 lab=OUT}
C {lab_pin.sym} 1580 1830 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1540 1800 0 0 {name=l159 lab=LX}
C {lab_pin.sym} 1580 1800 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MFOOT l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l300 lab=VSSA}
C {lab_pin.sym} 2100 30 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 2060 0 0 0 {name=l302 lab=EN}
C {lab_pin.sym} 2100 0 0 0 {name=l303 lab=VSS}
T {footer: every bias path returns through it, so in power-down the off loads and tails leak through a short, high-threshold stack} 2120 -60 0 0 0.2 0.2 {}
