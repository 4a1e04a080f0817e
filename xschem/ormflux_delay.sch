v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset latch with an RC delay, wake hold and drivers} -300 -360 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=OUT}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=READY}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=IBIAS_DLY}
C {opin.sym} -300 -120 0 0 {name=p5 lab=RST}
C {opin.sym} -300 -90 0 0 {name=p6 lab=RST_B}
C {opin.sym} -300 -60 0 0 {name=p7 lab=PULSE}
C {iopin.sym} -300 -30 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p9 lab=VSS}
T {IBIAS_DLY is left open: the width comes from R and C, not from a bias current} -300 48 0 0 0.2 0.2 {}
T {wake hold} 0 -170 0 0 0.3 0.3 {}
T {HOLD = NAND(EN, READY), ACT its inverse} 0 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=HOLD}
T {pull-up, EN} 30 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=READY}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=HOLD}
T {pull-up, READY} 290 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=HOLD}
C {lab_pin.sym} 540 30 0 0 {name=l12 lab=NH}
T {pull-down, EN} 550 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=READY}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=NH}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=VSS}
T {pull-down, READY} 810 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=HOLD}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 30 0 0 {name=l20 lab=ACT}
T {ACT pull-up} 1070 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=HOLD}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=ACT}
C {lab_pin.sym} 1320 30 0 0 {name=l24 lab=VSS}
T {ACT pull-down} 1330 -50 0 0 0.2 0.2 {}
T {set-dominant latch} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNLO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 20 330 0 0 {name=l28 lab=NL1}
T {OUT sets, and wins over the reset} 30 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=MNLQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 300 0 0 {name=l29 lab=Q}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 280 270 0 0 {name=l31 lab=QB}
C {lab_pin.sym} 280 330 0 0 {name=l32 lab=NL2}
T {holds until the delay ends} 290 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MNLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 300 0 0 {name=l33 lab=DB}
C {lab_pin.sym} 540 300 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 540 270 0 0 {name=l35 lab=NL2}
C {lab_pin.sym} 540 330 0 0 {name=l36 lab=NL1}
T {opened by the delay} 550 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=MNLA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 300 0 0 {name=l37 lab=ACT}
C {lab_pin.sym} 800 300 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 800 270 0 0 {name=l39 lab=NL1}
C {lab_pin.sym} 800 330 0 0 {name=l40 lab=VSS}
T {cleared while held} 810 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=MPLA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 300 0 0 {name=l41 lab=ACT}
C {lab_pin.sym} 1060 300 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1060 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1060 330 0 0 {name=l44 lab=QB}
T {QB high while held} 1070 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MPLO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1320 300 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1320 270 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1320 330 0 0 {name=l48 lab=PL1}
T {reset only with OUT low} 1330 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MPLQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 300 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1580 270 0 0 {name=l51 lab=PL1}
C {lab_pin.sym} 1580 330 0 0 {name=l52 lab=QB}
T {pull-up with Q low} 1590 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 300 0 0 {name=MPLD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 300 0 0 {name=l53 lab=DB}
C {lab_pin.sym} 1840 300 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1840 270 0 0 {name=l55 lab=PL1}
C {lab_pin.sym} 1840 330 0 0 {name=l56 lab=QB}
T {reset at the end of the delay} 1850 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 300 0 0 {name=MPQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 300 0 0 {name=l57 lab=QB}
C {lab_pin.sym} 2100 300 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2100 270 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2100 330 0 0 {name=l60 lab=Q}
T {latch output} 2110 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 300 0 0 {name=MNQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 300 0 0 {name=l61 lab=QB}
C {lab_pin.sym} 2360 300 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2360 270 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 2360 330 0 0 {name=l64 lab=VSS}
T {latch output} 2370 250 0 0 0.2 0.2 {}
T {RC delay: X falls from VDD through RD, D rises at about a third of VDD} 0 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=RB}
C {lab_pin.sym} 20 630 0 0 {name=l68 lab=VSS}
T {starts the discharge with Q; about
3 kOhm, under 2% of RD. Short
channel for a low off current in
power-down} 30 511 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=RD w=0.5e-6 l=392e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l69 lab=X}
C {lab_pin.sym} 780 630 0 0 {name=l70 lab=RB}
T {200 kOhm. rppd moves 10% over the
corners and +170 ppm/K, where
rhigh moves 25% and -2300 ppm/K} 810 524 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=CD model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l71 lab=X}
C {lab_pin.sym} 1560 630 0 0 {name=l72 lab=VSS}
T {150 fF; with RD and the rppd's own
capacitance, a 40 ns reset at
typical} 1590 524 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 600 0 0 {name=MPX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 600 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 2100 600 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 2100 570 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2100 630 0 0 {name=l76 lab=X}
T {restores X to VDD once Q falls; on
with no voltage across it while
idle} 2110 524 0 0 0.2 0.2 {}
T {Schmitt trigger on X: its falling trip is set by a ratio of long PMOS, 0.32 to 0.35 of VDD at every corner} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MS1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l77 lab=X}
C {lab_pin.sym} 20 900 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 20 870 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 20 930 0 0 {name=l80 lab=E1}
T {input pair, long: ratio against
MS5 sets the trip, and leaks 0.1
nA/um} 30 824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 900 0 0 {name=MS2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 900 0 0 {name=l81 lab=X}
C {lab_pin.sym} 280 900 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 280 870 0 0 {name=l83 lab=E1}
C {lab_pin.sym} 280 930 0 0 {name=l84 lab=D}
T {input pair, long} 290 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MS5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 900 0 0 {name=l85 lab=D}
C {lab_pin.sym} 540 900 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 540 870 0 0 {name=l87 lab=E1}
C {lab_pin.sym} 540 930 0 0 {name=l88 lab=VSS}
T {feedback: pulls E1 down against
MS1} 550 837 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 900 0 0 {name=MS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 900 0 0 {name=l89 lab=X}
C {lab_pin.sym} 800 900 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 800 870 0 0 {name=l91 lab=D}
C {lab_pin.sym} 800 930 0 0 {name=l92 lab=E2}
T {pull-down; short channel leaks
least} 810 837 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MS4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 900 0 0 {name=l93 lab=X}
C {lab_pin.sym} 1060 900 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1060 870 0 0 {name=l95 lab=E2}
C {lab_pin.sym} 1060 930 0 0 {name=l96 lab=VSS}
T {pull-down} 1070 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MS6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 900 0 0 {name=l97 lab=D}
C {lab_pin.sym} 1320 900 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1320 870 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1320 930 0 0 {name=l100 lab=E2}
T {feedback for the rising trip} 1330 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 900 0 0 {name=MPDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 900 0 0 {name=l101 lab=D}
C {lab_pin.sym} 1580 900 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1580 870 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1580 930 0 0 {name=l104 lab=DB}
T {DB to the latch} 1590 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 900 0 0 {name=MNDB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 900 0 0 {name=l105 lab=D}
C {lab_pin.sym} 1840 900 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1840 870 0 0 {name=l107 lab=DB}
C {lab_pin.sym} 1840 930 0 0 {name=l108 lab=VSS}
T {DB to the latch} 1850 850 0 0 0.2 0.2 {}
T {reset drivers and pulse output} 0 1030 0 0 0.3 0.3 {}
T {RST_PRE = NOR(Q, HOLD), PULSE = NOR(QB, HOLD)} 0 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l109 lab=Q}
C {lab_pin.sym} 20 1200 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 20 1170 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l112 lab=NR}
T {NOR pull-up, Q} 30 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MPR2 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1200 0 0 {name=l113 lab=HOLD}
C {lab_pin.sym} 280 1200 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 280 1170 0 0 {name=l115 lab=NR}
C {lab_pin.sym} 280 1230 0 0 {name=l116 lab=RST_PRE}
T {NOR pull-up, HOLD; 0.26 um, as it
is off in power-down} 290 1137 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l117 lab=Q}
C {lab_pin.sym} 540 1200 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 540 1170 0 0 {name=l119 lab=RST_PRE}
C {lab_pin.sym} 540 1230 0 0 {name=l120 lab=VSS}
T {NOR pull-down, Q} 550 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1200 0 0 {name=l121 lab=HOLD}
C {lab_pin.sym} 800 1200 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 800 1170 0 0 {name=l123 lab=RST_PRE}
C {lab_pin.sym} 800 1230 0 0 {name=l124 lab=VSS}
T {NOR pull-down, HOLD} 810 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MPR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1200 0 0 {name=l125 lab=RST_PRE}
C {lab_pin.sym} 1060 1200 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1060 1170 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1060 1230 0 0 {name=l128 lab=RST}
T {drives integrator and toggle} 1070 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MNR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1200 0 0 {name=l129 lab=RST_PRE}
C {lab_pin.sym} 1320 1200 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1320 1170 0 0 {name=l131 lab=RST}
C {lab_pin.sym} 1320 1230 0 0 {name=l132 lab=VSS}
T {drives integrator and toggle} 1330 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MPR4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1200 0 0 {name=l133 lab=RST}
C {lab_pin.sym} 1580 1200 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 1580 1170 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1580 1230 0 0 {name=l136 lab=RST_B}
T {drives the reset switch gate; off
in power-down, where 0.26 um leaks
a seventh of 0.13 um} 1590 1124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MNR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1200 0 0 {name=l137 lab=RST}
C {lab_pin.sym} 1840 1200 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1840 1170 0 0 {name=l139 lab=RST_B}
C {lab_pin.sym} 1840 1230 0 0 {name=l140 lab=VSS}
T {turns the reset switch on} 1850 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l141 lab=QB}
C {lab_pin.sym} 20 1440 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 20 1410 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 20 1470 0 0 {name=l144 lab=NP}
T {NOR pull-up, QB} 30 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1440 0 0 {name=MPP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1440 0 0 {name=l145 lab=HOLD}
C {lab_pin.sym} 280 1440 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 280 1410 0 0 {name=l147 lab=NP}
C {lab_pin.sym} 280 1470 0 0 {name=l148 lab=PULSE}
T {NOR pull-up, HOLD} 290 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=MNP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1440 0 0 {name=l149 lab=QB}
C {lab_pin.sym} 540 1440 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 540 1410 0 0 {name=l151 lab=PULSE}
C {lab_pin.sym} 540 1470 0 0 {name=l152 lab=VSS}
T {NOR pull-down, QB} 550 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=MNP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1440 0 0 {name=l153 lab=HOLD}
C {lab_pin.sym} 800 1440 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 800 1410 0 0 {name=l155 lab=PULSE}
C {lab_pin.sym} 800 1470 0 0 {name=l156 lab=VSS}
T {PULSE low while held} 810 1390 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1580 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1700 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l157 lab=QB}
C {lab_pin.sym} 0 1730 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 1700 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1670 0 0 {name=l159 lab=Q}
C {lab_pin.sym} 260 1730 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1700 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 1670 0 0 {name=l161 lab=X}
C {lab_pin.sym} 520 1730 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 1700 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 1670 0 0 {name=l163 lab=RB}
C {lab_pin.sym} 780 1730 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1700 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 1670 0 0 {name=l165 lab=D}
C {lab_pin.sym} 1040 1730 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 1700 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 1670 0 0 {name=l167 lab=DB}
C {lab_pin.sym} 1300 1730 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 1700 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 1670 0 0 {name=l169 lab=HOLD}
C {lab_pin.sym} 1560 1730 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 1700 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 0 {name=l171 lab=ACT}
C {lab_pin.sym} 1820 1730 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 1700 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2080 1670 0 0 {name=l173 lab=RST_PRE}
C {lab_pin.sym} 2080 1730 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2340 1700 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2340 1670 0 0 {name=l175 lab=IBIAS_DLY}
C {lab_pin.sym} 2340 1730 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 1700 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 1670 0 0 {name=l177 lab=RST}
C {lab_pin.sym} 2600 1730 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2860 1700 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2860 1670 0 0 {name=l179 lab=RST_B}
C {lab_pin.sym} 2860 1730 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3120 1700 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3120 1670 0 0 {name=l181 lab=PULSE}
C {lab_pin.sym} 3120 1730 0 0 {name=l182 lab=VSS}
