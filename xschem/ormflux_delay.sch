v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset latch with current-starved delay, wake hold and drivers} -300 -360 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=OUT}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=READY}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=IBIAS_DLY}
C {opin.sym} -300 -120 0 0 {name=p5 lab=RST}
C {opin.sym} -300 -90 0 0 {name=p6 lab=RST_B}
C {opin.sym} -300 -60 0 0 {name=p7 lab=PULSE}
C {iopin.sym} -300 -30 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p9 lab=VSS}
T {wake hold} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=HOLD}
T {HOLD = NAND(EN, READY)} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MPH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 0 0 0 {name=l5 lab=READY}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 240 30 0 0 {name=l8 lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MNH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 460 -30 0 0 {name=l11 lab=HOLD}
C {lab_pin.sym} 460 30 0 0 {name=l12 lab=NH}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MNH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 0 0 0 {name=l13 lab=READY}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 680 -30 0 0 {name=l15 lab=NH}
C {lab_pin.sym} 680 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l17 lab=HOLD}
C {lab_pin.sym} 900 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=ACT}
T {ACT = EN and READY} 910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l21 lab=HOLD}
C {lab_pin.sym} 1120 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1120 -30 0 0 {name=l23 lab=ACT}
C {lab_pin.sym} 1120 30 0 0 {name=l24 lab=VSS}
T {set-dominant latch} 0 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNLO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 20 280 0 0 {name=l28 lab=NL1}
T {OUT sets, and wins over the reset} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 250 0 0 {name=MNLQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 250 0 0 {name=l29 lab=Q}
C {lab_pin.sym} 240 250 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 240 220 0 0 {name=l31 lab=QB}
C {lab_pin.sym} 240 280 0 0 {name=l32 lab=NL2}
T {hold until the delay ends} 250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 250 0 0 {name=MNLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l33 lab=DB}
C {lab_pin.sym} 460 250 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 460 220 0 0 {name=l35 lab=NL2}
C {lab_pin.sym} 460 280 0 0 {name=l36 lab=NL1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 250 0 0 {name=MNLA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=l37 lab=ACT}
C {lab_pin.sym} 680 250 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 680 220 0 0 {name=l39 lab=NL1}
C {lab_pin.sym} 680 280 0 0 {name=l40 lab=VSS}
T {cleared while held} 690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 250 0 0 {name=MPLA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 250 0 0 {name=l41 lab=ACT}
C {lab_pin.sym} 900 250 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 900 220 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 900 280 0 0 {name=l44 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 250 0 0 {name=MPLO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1120 250 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1120 220 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1120 280 0 0 {name=l48 lab=PL1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 250 0 0 {name=MPLQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 250 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 1340 250 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1340 220 0 0 {name=l51 lab=PL1}
C {lab_pin.sym} 1340 280 0 0 {name=l52 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 250 0 0 {name=MPLD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 250 0 0 {name=l53 lab=DB}
C {lab_pin.sym} 1560 250 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1560 220 0 0 {name=l55 lab=PL1}
C {lab_pin.sym} 1560 280 0 0 {name=l56 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 250 0 0 {name=MPQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 250 0 0 {name=l57 lab=QB}
C {lab_pin.sym} 1780 250 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1780 220 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 280 0 0 {name=l60 lab=Q}
T {latch output} 1790 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 250 0 0 {name=MNQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 250 0 0 {name=l61 lab=QB}
C {lab_pin.sym} 2000 250 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2000 220 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 2000 280 0 0 {name=l64 lab=VSS}
T {starved delay} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNREF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=IBIAS_DLY}
C {lab_pin.sym} 20 500 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 20 470 0 0 {name=l67 lab=IBIAS_DLY}
C {lab_pin.sym} 20 530 0 0 {name=l68 lab=VSS}
T {100 nA reference diode} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 500 0 0 {name=MPS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 500 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 240 500 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 240 470 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 240 530 0 0 {name=l72 lab=X1}
T {fast recovery} 250 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 500 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 500 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 460 500 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 460 470 0 0 {name=l75 lab=X1}
C {lab_pin.sym} 460 530 0 0 {name=l76 lab=S1}
T {VSS} 470 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 500 0 0 {name=MNB1 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 500 0 0 {name=l77 lab=IBIAS_DLY}
C {lab_pin.sym} 680 500 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 680 470 0 0 {name=l79 lab=S1}
C {lab_pin.sym} 680 530 0 0 {name=l80 lab=VSS}
T {4 x 100 nA, fingers of the diode} 690 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 500 0 0 {name=CD1 model=cap_cmim w=3.3u l=3.3u m=1 spiceprefix=X}
C {lab_pin.sym} 880 470 0 0 {name=l81 lab=X1}
C {lab_pin.sym} 880 530 0 0 {name=l82 lab=VSS}
T {delay load} 910 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MPT1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 500 0 0 {name=l83 lab=X1}
C {lab_pin.sym} 1120 500 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1120 470 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1120 530 0 0 {name=l86 lab=X1B}
T {weak pull-up: trips near the NMOS threshold} 1130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 500 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 500 0 0 {name=l87 lab=X1}
C {lab_pin.sym} 1340 500 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1340 470 0 0 {name=l89 lab=X1B}
C {lab_pin.sym} 1340 530 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 500 0 0 {name=MPS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 500 0 0 {name=l91 lab=X1B}
C {lab_pin.sym} 1560 500 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1560 470 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1560 530 0 0 {name=l94 lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 500 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 500 0 0 {name=l95 lab=X1B}
C {lab_pin.sym} 1780 500 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 1780 470 0 0 {name=l97 lab=X2}
C {lab_pin.sym} 1780 530 0 0 {name=l98 lab=S2}
T {VSS} 1790 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 500 0 0 {name=MNB2 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 500 0 0 {name=l99 lab=IBIAS_DLY}
C {lab_pin.sym} 2000 500 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 2000 470 0 0 {name=l101 lab=S2}
C {lab_pin.sym} 2000 530 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 500 0 0 {name=CD2 model=cap_cmim w=3.3u l=3.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 470 0 0 {name=l103 lab=X2}
C {lab_pin.sym} 2200 530 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 500 0 0 {name=MPT2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 500 0 0 {name=l105 lab=X2}
C {lab_pin.sym} 2440 500 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2440 470 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2440 530 0 0 {name=l108 lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 500 0 0 {name=MNT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 500 0 0 {name=l109 lab=X2}
C {lab_pin.sym} 2660 500 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2660 470 0 0 {name=l111 lab=D}
C {lab_pin.sym} 2660 530 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 500 0 0 {name=MPDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 500 0 0 {name=l113 lab=D}
C {lab_pin.sym} 2880 500 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 2880 470 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2880 530 0 0 {name=l116 lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 500 0 0 {name=MNDB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 500 0 0 {name=l117 lab=D}
C {lab_pin.sym} 3100 500 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 3100 470 0 0 {name=l119 lab=DB}
C {lab_pin.sym} 3100 530 0 0 {name=l120 lab=VSS}
T {reset drivers and pulse output} 0 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l121 lab=Q}
C {lab_pin.sym} 20 750 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 20 720 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l124 lab=NR}
T {RST_B = NOR(Q, HOLD)} 30 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 750 0 0 {name=MPR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l125 lab=HOLD}
C {lab_pin.sym} 240 750 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 240 720 0 0 {name=l127 lab=NR}
C {lab_pin.sym} 240 780 0 0 {name=l128 lab=RST_PRE}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 750 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l129 lab=Q}
C {lab_pin.sym} 460 750 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 460 720 0 0 {name=l131 lab=RST_PRE}
C {lab_pin.sym} 460 780 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 750 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l133 lab=HOLD}
C {lab_pin.sym} 680 750 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 680 720 0 0 {name=l135 lab=RST_PRE}
C {lab_pin.sym} 680 780 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 750 0 0 {name=MPR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l137 lab=RST_PRE}
C {lab_pin.sym} 900 750 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 900 720 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 900 780 0 0 {name=l140 lab=RST}
T {drives integrator and toggle} 910 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=MNR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 750 0 0 {name=l141 lab=RST_PRE}
C {lab_pin.sym} 1120 750 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1120 720 0 0 {name=l143 lab=RST}
C {lab_pin.sym} 1120 780 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 750 0 0 {name=MPR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l145 lab=RST}
C {lab_pin.sym} 1340 750 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 1340 720 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1340 780 0 0 {name=l148 lab=RST_B}
T {drives the reset switch gate} 1350 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 750 0 0 {name=MNR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l149 lab=RST}
C {lab_pin.sym} 1560 750 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1560 720 0 0 {name=l151 lab=RST_B}
C {lab_pin.sym} 1560 780 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MPP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 950 0 0 {name=l153 lab=QB}
C {lab_pin.sym} 20 950 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 20 920 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 20 980 0 0 {name=l156 lab=NP}
T {PULSE = NOR(QB, HOLD)} 30 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 950 0 0 {name=MPP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 950 0 0 {name=l157 lab=HOLD}
C {lab_pin.sym} 240 950 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 240 920 0 0 {name=l159 lab=NP}
C {lab_pin.sym} 240 980 0 0 {name=l160 lab=PULSE}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 950 0 0 {name=MNP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 950 0 0 {name=l161 lab=QB}
C {lab_pin.sym} 460 950 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 460 920 0 0 {name=l163 lab=PULSE}
C {lab_pin.sym} 460 980 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 950 0 0 {name=MNP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 950 0 0 {name=l165 lab=HOLD}
C {lab_pin.sym} 680 950 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 680 920 0 0 {name=l167 lab=PULSE}
C {lab_pin.sym} 680 980 0 0 {name=l168 lab=VSS}
T {estimated wire loads} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l169 lab=QB}
C {lab_pin.sym} 0 1230 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 220 1200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l171 lab=Q}
C {lab_pin.sym} 220 1230 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 1200 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l173 lab=X1}
C {lab_pin.sym} 440 1230 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 1200 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l175 lab=X2}
C {lab_pin.sym} 660 1230 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 1200 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 880 1170 0 0 {name=l177 lab=D}
C {lab_pin.sym} 880 1230 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1200 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l179 lab=DB}
C {lab_pin.sym} 1100 1230 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 1200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l181 lab=HOLD}
C {lab_pin.sym} 1320 1230 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 1200 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1540 1170 0 0 {name=l183 lab=ACT}
C {lab_pin.sym} 1540 1230 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 1200 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1760 1170 0 0 {name=l185 lab=RST_PRE}
C {lab_pin.sym} 1760 1230 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1980 1200 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1980 1170 0 0 {name=l187 lab=IBIAS_DLY}
C {lab_pin.sym} 1980 1230 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 1200 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=l189 lab=RST}
C {lab_pin.sym} 2200 1230 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2420 1200 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l191 lab=RST_B}
C {lab_pin.sym} 2420 1230 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2640 1200 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 1170 0 0 {name=l193 lab=PULSE}
C {lab_pin.sym} 2640 1230 0 0 {name=l194 lab=VSS}
