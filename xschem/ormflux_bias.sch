v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with start-up, power-down clamps and ready timer; its output legs are ormflux_bias_leg cells on PG} -300 -360 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=EN}
C {opin.sym} -300 -210 0 0 {name=p2 lab=PG}
C {opin.sym} -300 -150 0 0 {name=p4 lab=READY}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=VSS}
T {beta multiplier} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PG}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VN}
T {mirror unit, matched to the output legs} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MP2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 0 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 240 30 0 0 {name=l8 lab=PG}
T {mirror diode} 250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=VN}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 460 -30 0 0 {name=l11 lab=VN}
C {lab_pin.sym} 460 30 0 0 {name=l12 lab=VSS}
T {unit device in weak inversion} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MN2A l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 0 0 0 {name=l13 lab=VN}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 680 -30 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 680 30 0 0 {name=l16 lab=RS}
T {four units, K = 4} 690 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MN2B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l17 lab=VN}
C {lab_pin.sym} 900 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=PG}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=RS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN2C l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l21 lab=VN}
C {lab_pin.sym} 1120 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1120 -30 0 0 {name=l23 lab=PG}
C {lab_pin.sym} 1120 30 0 0 {name=l24 lab=RS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MN2D l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 0 0 0 {name=l25 lab=VN}
C {lab_pin.sym} 1340 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1340 -30 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 1340 30 0 0 {name=l28 lab=RS}
C {sg13g2_pr/rhigh.sym} 1540 0 0 0 {name=R1 w=0.5e-6 l=94e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 -30 0 0 {name=l29 lab=RS}
C {lab_pin.sym} 1540 30 0 0 {name=l30 lab=RB}
T {sets 200 nA (n UT ln 4 / R)} 1570 -60 0 0 0.2 0.2 {}
T {power-down clamps} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 20 470 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l46 lab=EN_B}
T {EN inverter} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 500 0 0 {name=MNEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 500 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 240 500 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 240 470 0 0 {name=l49 lab=EN_B}
C {lab_pin.sym} 240 530 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 500 0 0 {name=MPCL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 500 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 460 500 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 460 470 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 460 530 0 0 {name=l54 lab=PG}
T {PMOS gates to VDD} 470 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 500 0 0 {name=MNCL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 500 0 0 {name=l55 lab=EN_B}
C {lab_pin.sym} 680 500 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 680 470 0 0 {name=l57 lab=VN}
C {lab_pin.sym} 680 530 0 0 {name=l58 lab=VSS}
T {NMOS gates to VSS} 690 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 500 0 0 {name=MNRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 500 0 0 {name=l59 lab=EN}
C {lab_pin.sym} 900 500 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 900 470 0 0 {name=l61 lab=RB}
C {lab_pin.sym} 900 530 0 0 {name=l62 lab=VSS}
T {opens the K branch, stops its leakage} 910 440 0 0 0.2 0.2 {}
T {start-up} 0 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MST l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l63 lab=SU}
C {lab_pin.sym} 20 750 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l65 lab=PG}
C {lab_pin.sym} 20 780 0 0 {name=l66 lab=VN}
T {start-up injection into MN1} 30 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 750 0 0 {name=MSD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l67 lab=VN}
C {lab_pin.sym} 240 750 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 240 720 0 0 {name=l69 lab=SU}
C {lab_pin.sym} 240 780 0 0 {name=l70 lab=VSS}
T {pulls SU low as the loop comes up} 250 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 750 0 0 {name=MSP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l71 lab=EN_B}
C {lab_pin.sym} 460 750 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 460 720 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 460 780 0 0 {name=l74 lab=SUA}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 750 0 0 {name=MSP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l75 lab=READY}
C {lab_pin.sym} 680 750 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 680 720 0 0 {name=l77 lab=SUA}
C {lab_pin.sym} 680 780 0 0 {name=l78 lab=SUB}
T {pull-up off once READY} 690 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 750 0 0 {name=MSP3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 900 750 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 900 720 0 0 {name=l81 lab=SUB}
C {lab_pin.sym} 900 780 0 0 {name=l82 lab=SUC}
T {weak pull-up, gate tied low} 910 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 750 0 0 {name=MSP4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 750 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1120 750 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1120 720 0 0 {name=l85 lab=SUC}
C {lab_pin.sym} 1120 780 0 0 {name=l86 lab=SU}
T {static gates keep EN edges off SU} 1130 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 750 0 0 {name=MSC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l87 lab=EN_B}
C {lab_pin.sym} 1340 750 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1340 720 0 0 {name=l89 lab=SU}
C {lab_pin.sym} 1340 780 0 0 {name=l90 lab=VSS}
T {holds SU low in power-down} 1350 690 0 0 0.2 0.2 {}
T {ready timer} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPRS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l91 lab=SU}
C {lab_pin.sym} 20 1000 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 20 970 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l94 lab=RTA}
T {timer runs once start-up is off} 30 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1000 0 0 {name=MPRA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 1000 0 0 {name=l95 lab=PG}
C {lab_pin.sym} 240 1000 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 240 970 0 0 {name=l97 lab=RTA}
C {lab_pin.sym} 240 1030 0 0 {name=l98 lab=RT1}
T {charges the timer: three bias units in series, a third of the bias current, which follows the comparator's settling over the corners better than one narrow device} 250 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 1000 0 0 {name=CR model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l99 lab=RT}
C {lab_pin.sym} 440 1030 0 0 {name=l100 lab=VSS}
T {timer capacitor, 37.5 fF: READY once the comparator has settled from power-down (0.49 us typical, 0.27 us fast, 0.83 us slow)} 470 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1000 0 0 {name=MNR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1000 0 0 {name=l101 lab=EN_B}
C {lab_pin.sym} 680 1000 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 680 970 0 0 {name=l103 lab=RT}
C {lab_pin.sym} 680 1030 0 0 {name=l104 lab=VSS}
T {clears the timer} 690 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1000 0 0 {name=MPR1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1000 0 0 {name=l105 lab=RT}
C {lab_pin.sym} 900 1000 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 900 970 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 900 1030 0 0 {name=l108 lab=RTB}
T {long L: RT ramps slowly and then rests 0.35 V under VDD, and 0.5u devices drew 1.5 uA there} 910 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MNR1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1000 0 0 {name=l109 lab=RT}
C {lab_pin.sym} 1120 1000 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1120 970 0 0 {name=l111 lab=RTB}
C {lab_pin.sym} 1120 1030 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1000 0 0 {name=MPR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1000 0 0 {name=l113 lab=RTB}
C {lab_pin.sym} 1340 1000 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1340 970 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1340 1030 0 0 {name=l116 lab=READY}
T {output driver} 1350 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1000 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1000 0 0 {name=l117 lab=RTB}
C {lab_pin.sym} 1560 1000 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1560 970 0 0 {name=l119 lab=READY}
C {lab_pin.sym} 1560 1030 0 0 {name=l120 lab=VSS}
T {estimated wire loads} 0 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l121 lab=PG}
C {lab_pin.sym} 0 1280 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 220 1250 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 1220 0 0 {name=l123 lab=VN}
C {lab_pin.sym} 220 1280 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 1250 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 1220 0 0 {name=l125 lab=RS}
C {lab_pin.sym} 440 1280 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 1250 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 1220 0 0 {name=l127 lab=SU}
C {lab_pin.sym} 660 1280 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 1250 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 1220 0 0 {name=l129 lab=RT}
C {lab_pin.sym} 880 1280 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1250 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 1220 0 0 {name=l131 lab=EN_B}
C {lab_pin.sym} 1100 1280 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 1250 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1760 1220 0 0 {name=l137 lab=READY}
C {lab_pin.sym} 1760 1280 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPRB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l95b lab=PG}
C {lab_pin.sym} 1620 1000 0 0 {name=l96b lab=VDD}
C {lab_pin.sym} 1620 970 0 0 {name=l97b lab=RT1}
C {lab_pin.sym} 1620 1030 0 0 {name=l98b lab=RT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1000 0 0 {name=MPRC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1000 0 0 {name=l95c lab=PG}
C {lab_pin.sym} 1840 1000 0 0 {name=l96c lab=VDD}
C {lab_pin.sym} 1840 970 0 0 {name=l97c lab=RT2}
C {lab_pin.sym} 1840 1030 0 0 {name=l98c lab=RT}
T {timer hand-over} 0 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1400 0 0 {name=MSWD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1400 0 0 {name=l144 lab=RTB}
C {lab_pin.sym} 500 1400 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 500 1370 0 0 {name=l146 lab=RT}
C {lab_pin.sym} 500 1430 0 0 {name=l147 lab=DUM}
T {after READY the timer current goes into a dummy diode, so RT stops short of VDD and the timer devices stay saturated: going into triode they pulled 2% out of the bias} 510 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1400 0 0 {name=MND l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1400 0 0 {name=l148 lab=DUM}
C {lab_pin.sym} 760 1400 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 760 1370 0 0 {name=l150 lab=DUM}
C {lab_pin.sym} 760 1430 0 0 {name=l151 lab=VSS}
T {dummy diode} 770 1340 0 0 0.2 0.2 {}
