v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias output leg: one channel's IBIAS_CMP and IBIAS_DLY from the bias block's PG} -200 -300 0 0 0.4 0.4 {}
T {MPDA, MPDB 1/1 um in series:} -180 -110 0 0 0.15 0.15 {}
T {half the unit, 100 nA} -180 -90 0 0 0.15 0.15 {}
T {MPC 1/1 um: copy of the mirror} 360 -110 0 0 0.15 0.15 {}
T {unit, 200 nA for the preamplifier} 360 -90 0 0 0.15 0.15 {}
T {wiring to the channel} 400 240 0 0 0.15 0.15 {}
N -200 -150 340 -150 {lab=VDD}
N 20 -30 20 -150 {lab=VDD}
N 20 0 40 0 {lab=VDD}
N 40 0 40 -150 {lab=VDD}
N 20 120 40 120 {lab=VDD}
N 40 120 40 0 {lab=VDD}
N 320 -30 320 -150 {lab=VDD}
N 320 0 340 0 {lab=VDD}
N 340 0 340 -150 {lab=VDD}
N 20 30 20 90 {lab=IDM}
N -200 0 -20 0 {lab=PG}
N -100 0 -100 120 {lab=PG}
N -100 120 -20 120 {lab=PG}
N -100 120 -100 240 {lab=PG}
N -100 240 240 240 {lab=PG}
N 240 240 240 0 {lab=PG}
N 240 0 280 0 {lab=PG}
N 20 150 20 180 {lab=IBIAS_DLY}
N 20 180 520 180 {lab=IBIAS_DLY}
N 520 180 560 180 {lab=IBIAS_DLY}
N 320 30 320 60 {lab=IBIAS_CMP}
N 320 60 600 60 {lab=IBIAS_CMP}
N 600 60 640 60 {lab=IBIAS_CMP}
N 600 120 600 300 {lab=VSS}
N 520 240 520 300 {lab=VSS}
N -200 300 600 300 {lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PG}
C {opin.sym} 640 60 0 0 {name=p2 lab=IBIAS_CMP}
C {opin.sym} 560 180 0 0 {name=p3 lab=IBIAS_DLY}
C {iopin.sym} -200 -150 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 300 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPDA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPDB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 90 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 210 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
