v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Logic supply switch: header onto VDDL, power-good timer and output clamps} -260 -640 0 0 0.4 0.4 {}
T {PWR_B inverter, always on} -100 -250 0 0 0.2 0.2 {}
T {MNI 0.3/0.13: pulls the header's gate} -210 180 0 0 0.15 0.15 {}
T {down within VDDL's 50 ns settling; short,} -210 200 0 0 0.15 0.15 {}
T {since a long nmos leaks more when off} -210 220 0 0 0.15 0.15 {}
T {header, 30/1 um in 6 fingers: L = 1 um keeps} 360 -470 0 0 0.15 0.15 {}
T {it at 2.5 nA off at fast_hot; 30 um gives} 360 -450 0 0 0.15 0.15 {}
T {about 530 Ohm on at slow_cold} 360 -430 0 0 0.15 0.15 {}
T {decoupling, 3 x 70 x 70 um (7.35 pF each):} 430 -340 0 0 0.15 0.15 {}
T {the window's carry edge takes 1.1 pC at} 430 -320 0 0 0.15 0.15 {}
T {fast_hot, so VDDL dips 3.7% there} 430 -300 0 0 0.15 0.15 {}
T {power-good timer: 0.15/10 um pull-up} 1050 -300 0 0 0.15 0.15 {}
T {charges CT (0.2 pF): pwr_ok 0.24 to 0.47 us;} 1050 -280 0 0 0.15 0.15 {}
T {MNT empties it at once when PWR falls} 1050 -260 0 0 0.15 0.15 {}
T {Schmitt trigger on T: a clean edge into} 1450 -420 0 0 0.15 0.15 {}
T {the logic's reset; minimum sizes, the} 1450 -400 0 0 0.15 0.15 {}
T {feedback pmos 1 um long to leak little} 1450 -380 0 0 0.15 0.15 {}
T {pwr_ok driver: the pmos is 0.3 um long} 2050 -300 0 0 0.15 0.15 {}
T {to leak little while pwr_ok is low} 2050 -280 0 0 0.15 0.15 {}
T {clamps, 0.15/0.13 um each: hold the logic's outputs at 0 while pwr_ok is low;} 2520 170 0 0 0.15 0.15 {}
T {minimum and short, since each one leaks into VDDL while the logic runs} 2520 190 0 0 0.15 0.15 {}
N -20 -120 -20 120 {lab=PWR}
N -240 0 -20 0 {lab=PWR}
N 20 -90 20 90 {lab=PWR_B}
N 20 -150 20 -520 {lab=VDD}
N 20 -120 40 -120 {lab=VDD}
N 40 -120 40 -520 {lab=VDD}
N 20 150 20 520 {lab=VSS}
N 20 120 40 120 {lab=VSS}
N 40 120 40 520 {lab=VSS}
N 20 0 200 0 {lab=PWR_B}
N 200 0 200 -330 {lab=PWR_B}
N 200 -330 280 -330 {lab=PWR_B}
N 320 -360 320 -520 {lab=VDD}
N 320 -330 340 -330 {lab=VDD}
N 340 -330 340 -520 {lab=VDD}
N 320 -300 320 -230 {lab=VDDL}
N 320 -230 810 -230 {lab=VDDL}
N 450 -230 450 -150 {lab=VDDL}
N 450 -90 450 520 {lab=VSS}
N 580 -230 580 -150 {lab=VDDL}
N 580 -90 580 520 {lab=VSS}
N 710 -230 710 -150 {lab=VDDL}
N 710 -90 710 520 {lab=VSS}
N 200 0 1090 0 {lab=PWR_B}
N 1090 -120 1090 120 {lab=PWR_B}
N 1130 -90 1130 90 {lab=T}
N 1130 -150 1130 -520 {lab=VDD}
N 1130 -120 1150 -120 {lab=VDD}
N 1150 -120 1150 -520 {lab=VDD}
N 1130 150 1130 520 {lab=VSS}
N 1130 120 1150 120 {lab=VSS}
N 1150 120 1150 520 {lab=VSS}
N 1130 0 1490 0 {lab=T}
N 1260 0 1260 120 {lab=T}
N 1260 180 1260 520 {lab=VSS}
N 1490 -250 1490 -110 {lab=T}
N 1490 -110 1490 0 {lab=T}
N 1490 0 1490 110 {lab=T}
N 1490 110 1490 250 {lab=T}
N 1530 -220 1530 -140 {lab=P1}
N 1530 140 1530 220 {lab=N1}
N 1530 -80 1530 80 {lab=CLAMP}
N 1530 -280 1530 -520 {lab=VDD}
N 1530 280 1530 520 {lab=VSS}
N 1530 -250 1550 -250 {lab=VDD}
N 1550 -250 1550 -520 {lab=VDD}
N 1530 -110 1550 -110 {lab=VDD}
N 1550 -110 1550 -250 {lab=VDD}
N 1530 250 1550 250 {lab=VSS}
N 1550 250 1550 520 {lab=VSS}
N 1530 110 1550 110 {lab=VSS}
N 1550 110 1550 250 {lab=VSS}
N 1530 -190 1610 -190 {lab=P1}
N 1610 -190 1610 -210 {lab=P1}
N 1610 -210 1730 -210 {lab=P1}
N 1730 -210 1730 -190 {lab=P1}
N 1730 -130 1730 520 {lab=VSS}
N 1530 190 1610 190 {lab=N1}
N 1610 190 1610 210 {lab=N1}
N 1610 210 1850 210 {lab=N1}
N 1850 210 1850 190 {lab=N1}
N 1850 130 1850 -520 {lab=VDD}
N 1730 -160 1750 -160 {lab=VDD}
N 1750 -160 1750 -520 {lab=VDD}
N 1850 160 1870 160 {lab=VSS}
N 1870 160 1870 520 {lab=VSS}
N 1530 0 2090 0 {lab=CLAMP}
N 1650 0 1650 -160 {lab=CLAMP}
N 1650 -160 1690 -160 {lab=CLAMP}
N 1770 0 1770 160 {lab=CLAMP}
N 1770 160 1810 160 {lab=CLAMP}
N 2090 -120 2090 120 {lab=CLAMP}
N 2130 -90 2130 90 {lab=PWR_OK}
N 2130 -150 2130 -520 {lab=VDD}
N 2130 -120 2150 -120 {lab=VDD}
N 2150 -120 2150 -520 {lab=VDD}
N 2130 150 2130 520 {lab=VSS}
N 2130 120 2150 120 {lab=VSS}
N 2150 120 2150 520 {lab=VSS}
N 2130 0 2360 0 {lab=PWR_OK}
N 2030 0 2030 330 {lab=CLAMP}
N 2030 330 2540 330 {lab=CLAMP}
N 2540 330 2540 380 {lab=CLAMP}
N 2580 350 2580 250 {lab=EN}
N 2580 410 2580 520 {lab=VSS}
N 2580 380 2600 380 {lab=VSS}
N 2600 380 2600 410 {lab=VSS}
N 2600 410 2580 410 {lab=VSS}
N 2540 330 2670 330 {lab=CLAMP}
N 2670 330 2670 380 {lab=CLAMP}
N 2710 350 2710 250 {lab=RANGE}
N 2710 410 2710 520 {lab=VSS}
N 2710 380 2730 380 {lab=VSS}
N 2730 380 2730 410 {lab=VSS}
N 2730 410 2710 410 {lab=VSS}
N 2670 330 2800 330 {lab=CLAMP}
N 2800 330 2800 380 {lab=CLAMP}
N 2840 350 2840 250 {lab=COUNT11}
N 2840 410 2840 520 {lab=VSS}
N 2840 380 2860 380 {lab=VSS}
N 2860 380 2860 410 {lab=VSS}
N 2860 410 2840 410 {lab=VSS}
N 2800 330 2930 330 {lab=CLAMP}
N 2930 330 2930 380 {lab=CLAMP}
N 2970 350 2970 250 {lab=COUNT10}
N 2970 410 2970 520 {lab=VSS}
N 2970 380 2990 380 {lab=VSS}
N 2990 380 2990 410 {lab=VSS}
N 2990 410 2970 410 {lab=VSS}
N 2930 330 3060 330 {lab=CLAMP}
N 3060 330 3060 380 {lab=CLAMP}
N 3100 350 3100 250 {lab=COUNT9}
N 3100 410 3100 520 {lab=VSS}
N 3100 380 3120 380 {lab=VSS}
N 3120 380 3120 410 {lab=VSS}
N 3120 410 3100 410 {lab=VSS}
N 3060 330 3190 330 {lab=CLAMP}
N 3190 330 3190 380 {lab=CLAMP}
N 3230 350 3230 250 {lab=COUNT8}
N 3230 410 3230 520 {lab=VSS}
N 3230 380 3250 380 {lab=VSS}
N 3250 380 3250 410 {lab=VSS}
N 3250 410 3230 410 {lab=VSS}
N 3190 330 3320 330 {lab=CLAMP}
N 3320 330 3320 380 {lab=CLAMP}
N 3360 350 3360 250 {lab=COUNT7}
N 3360 410 3360 520 {lab=VSS}
N 3360 380 3380 380 {lab=VSS}
N 3380 380 3380 410 {lab=VSS}
N 3380 410 3360 410 {lab=VSS}
N 3320 330 3450 330 {lab=CLAMP}
N 3450 330 3450 380 {lab=CLAMP}
N 3490 350 3490 250 {lab=COUNT6}
N 3490 410 3490 520 {lab=VSS}
N 3490 380 3510 380 {lab=VSS}
N 3510 380 3510 410 {lab=VSS}
N 3510 410 3490 410 {lab=VSS}
N 3450 330 3580 330 {lab=CLAMP}
N 3580 330 3580 380 {lab=CLAMP}
N 3620 350 3620 250 {lab=COUNT5}
N 3620 410 3620 520 {lab=VSS}
N 3620 380 3640 380 {lab=VSS}
N 3640 380 3640 410 {lab=VSS}
N 3640 410 3620 410 {lab=VSS}
N 3580 330 3710 330 {lab=CLAMP}
N 3710 330 3710 380 {lab=CLAMP}
N 3750 350 3750 250 {lab=COUNT4}
N 3750 410 3750 520 {lab=VSS}
N 3750 380 3770 380 {lab=VSS}
N 3770 380 3770 410 {lab=VSS}
N 3770 410 3750 410 {lab=VSS}
N 3710 330 3840 330 {lab=CLAMP}
N 3840 330 3840 380 {lab=CLAMP}
N 3880 350 3880 250 {lab=COUNT3}
N 3880 410 3880 520 {lab=VSS}
N 3880 380 3900 380 {lab=VSS}
N 3900 380 3900 410 {lab=VSS}
N 3900 410 3880 410 {lab=VSS}
N 3840 330 3970 330 {lab=CLAMP}
N 3970 330 3970 380 {lab=CLAMP}
N 4010 350 4010 250 {lab=COUNT2}
N 4010 410 4010 520 {lab=VSS}
N 4010 380 4030 380 {lab=VSS}
N 4030 380 4030 410 {lab=VSS}
N 4030 410 4010 410 {lab=VSS}
N 3970 330 4100 330 {lab=CLAMP}
N 4100 330 4100 380 {lab=CLAMP}
N 4140 350 4140 250 {lab=COUNT1}
N 4140 410 4140 520 {lab=VSS}
N 4140 380 4160 380 {lab=VSS}
N 4160 380 4160 410 {lab=VSS}
N 4160 410 4140 410 {lab=VSS}
N 4100 330 4230 330 {lab=CLAMP}
N 4230 330 4230 380 {lab=CLAMP}
N 4270 350 4270 250 {lab=COUNT0}
N 4270 410 4270 520 {lab=VSS}
N 4270 380 4290 380 {lab=VSS}
N 4290 380 4290 410 {lab=VSS}
N 4290 410 4270 410 {lab=VSS}
N 4230 330 4360 330 {lab=CLAMP}
N 4360 330 4360 380 {lab=CLAMP}
N 4400 350 4400 250 {lab=DONE}
N 4400 410 4400 520 {lab=VSS}
N 4400 380 4420 380 {lab=VSS}
N 4420 380 4420 410 {lab=VSS}
N 4420 410 4400 410 {lab=VSS}
N 4360 330 4490 330 {lab=CLAMP}
N 4490 330 4490 380 {lab=CLAMP}
N 4530 350 4530 250 {lab=BUSY}
N 4530 410 4530 520 {lab=VSS}
N 4530 380 4550 380 {lab=VSS}
N 4550 380 4550 410 {lab=VSS}
N 4550 410 4530 410 {lab=VSS}
N -240 -520 4570 -520 {lab=VDD}
N -240 520 4570 520 {lab=VSS}
C {ipin.sym} -240 0 0 0 {name=p0 lab=PWR}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 120 0 0 0 {name=l3 lab=PWR_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -330 0 0 {name=MH l=1u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {opin.sym} 810 -230 0 0 {name=p5 lab=VDDL}
C {sg13g2_pr/cap_cmim.sym} 450 -120 0 0 {name=CD1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 -120 0 0 {name=CD2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 710 -120 0 0 {name=CD3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1110 -120 0 0 {name=MPT l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 120 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 150 0 0 {name=CT model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1320 0 0 0 {name=l12 lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 1510 -250 0 0 {name=MPS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1510 -110 0 0 {name=MPS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 110 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 250 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1710 -160 0 0 {name=MPF l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 160 0 0 {name=MNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1580 -190 0 0 {name=l19 lab=P1}
C {lab_wire.sym} 1580 190 0 0 {name=l20 lab=N1}
C {lab_wire.sym} 1990 0 0 0 {name=l21 lab=CLAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2110 -120 0 0 {name=MPO l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2110 120 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {opin.sym} 2360 0 0 0 {name=p24 lab=PWR_OK}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 380 0 0 {name=MC0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 2580 250 3 0 {name=p26 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2690 380 0 0 {name=MC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 2710 250 3 0 {name=p28 lab=RANGE}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 380 0 0 {name=MC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 2840 250 3 0 {name=p30 lab=COUNT11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 380 0 0 {name=MC3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 2970 250 3 0 {name=p32 lab=COUNT10}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 380 0 0 {name=MC4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 3100 250 3 0 {name=p34 lab=COUNT9}
C {sg13g2_pr/sg13_lv_nmos.sym} 3210 380 0 0 {name=MC5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 3230 250 3 0 {name=p36 lab=COUNT8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 380 0 0 {name=MC6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 3360 250 3 0 {name=p38 lab=COUNT7}
C {sg13g2_pr/sg13_lv_nmos.sym} 3470 380 0 0 {name=MC7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 3490 250 3 0 {name=p40 lab=COUNT6}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 380 0 0 {name=MC8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 3620 250 3 0 {name=p42 lab=COUNT5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3730 380 0 0 {name=MC9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 3750 250 3 0 {name=p44 lab=COUNT4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 380 0 0 {name=MC10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 3880 250 3 0 {name=p46 lab=COUNT3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3990 380 0 0 {name=MC11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 4010 250 3 0 {name=p48 lab=COUNT2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 380 0 0 {name=MC12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 4140 250 3 0 {name=p50 lab=COUNT1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 380 0 0 {name=MC13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 4270 250 3 0 {name=p52 lab=COUNT0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 380 0 0 {name=MC14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 4400 250 3 0 {name=p54 lab=DONE}
C {sg13g2_pr/sg13_lv_nmos.sym} 4510 380 0 0 {name=MC15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 4530 250 3 0 {name=p56 lab=BUSY}
C {iopin.sym} -240 -520 2 0 {name=p57 lab=VDD}
C {iopin.sym} -240 520 2 0 {name=p58 lab=VSS}
