v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrating node: reset switch, fixed cap, range bank} -300 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=PD}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=VREF}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=RST_B}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=RANGE}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MRPD l=0.45u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PD leg, 3u in two fingers: PD settles to VDD well inside the reset width (1.5u left 2.3 mV, 0.7% of the gap, so the first period after wake-up ran long); thick oxide for low off current into PD} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=RST_B}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=PD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MRBK l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bank leg: 3.5 pF, off in low range} 240 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=BANKRST_B}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=BANK}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MRANGE1 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {range switch, sized for off current: three 0.8/0.5 in series. Off in low range it leaks about 3 pA from PD
into the parked bank at fast_hot, 70 C, averaged over the ramp (one 0.5/0.13 leaked 77 pA). Per um of width,
0.5u leaks less than 0.13u despite its lower threshold. Up to 50 kOhm at slow_cold, so at 1 uA the bank lags PD by 50 mV.} 400 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=RANGE_B}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=RMID1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MRANGE2 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l55 lab=RANGE_B}
C {lab_pin.sym} 620 -30 0 0 {name=l56 lab=RMID1}
C {lab_pin.sym} 620 0 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l58 lab=RMID2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MRANGE3 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l59 lab=RANGE_B}
C {lab_pin.sym} 820 -30 0 0 {name=l60 lab=RMID2}
C {lab_pin.sym} 820 0 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l62 lab=BANK}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPARK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parks the bank at VREF in low range; narrow and long for its off current
from the bank, which sits at VDD in high range power-down} 1040 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 0 0 0 {name=l13 lab=RANGE}
C {lab_pin.sym} 1020 -30 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 1020 0 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l16 lab=BANK}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CFIX model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
T {0.255 pF; with the photodiode, the comparator input, junctions and wiring,
0.50 pF on PD at typical (integrator bench)} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CBANK model=cap_cmim w=48.1u l=48.1u m=1 spiceprefix=X}
T {3.48 pF bank, 4.0 pF on PD in high range} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 270 0 0 {name=l19 lab=BANK}
C {lab_pin.sym} 200 330 0 0 {name=l20 lab=VSS}
T {bank-leg gate: NAND of RST and RANGE. RANGE is static, so its devices are sized for off
current in power-down (stacked 0.13u NMOS, long PMOS). MN1 is narrow because its gate
oxide leaks from RST when the output is low.} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l21 lab=RST}
C {lab_pin.sym} 420 270 0 0 {name=l22 lab=BANKRST_B}
C {lab_pin.sym} 420 300 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 330 0 0 {name=l24 lab=NAND_X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l25 lab=RANGE}
C {lab_pin.sym} 420 420 0 0 {name=l26 lab=NAND_X}
C {lab_pin.sym} 420 450 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l28 lab=NAND_Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l63 lab=RANGE}
C {lab_pin.sym} 420 570 0 0 {name=l64 lab=NAND_Y}
C {lab_pin.sym} 420 600 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 420 630 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l29 lab=RST}
C {lab_pin.sym} 620 270 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 620 300 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 620 330 0 0 {name=l32 lab=BANKRST_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=RANGE}
C {lab_pin.sym} 820 270 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 330 0 0 {name=l36 lab=BANKRST_B}
T {range inverter: static, so minimum drive and the lowest off current at fast_hot} 1000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l37 lab=RANGE}
C {lab_pin.sym} 1020 270 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1020 300 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1020 330 0 0 {name=l40 lab=RANGE_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l41 lab=RANGE}
C {lab_pin.sym} 1020 420 0 0 {name=l42 lab=RANGE_B}
C {lab_pin.sym} 1020 450 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 480 0 0 {name=l44 lab=RANGE_X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN3B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l67 lab=RANGE}
C {lab_pin.sym} 1020 570 0 0 {name=l68 lab=RANGE_X}
C {lab_pin.sym} 1020 600 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1020 630 0 0 {name=l70 lab=VSS}
T {estimated wire loads} 1500 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 1500 30 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l47 lab=BANK}
C {lab_pin.sym} 1600 30 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l49 lab=RST_B}
C {lab_pin.sym} 1700 30 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l51 lab=BANKRST_B}
C {lab_pin.sym} 1800 30 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l53 lab=RANGE_B}
C {lab_pin.sym} 1900 30 0 0 {name=l54 lab=VSS}
