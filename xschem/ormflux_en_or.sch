v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias enable: OR of the four channels' clamped en lines, on VDD} -180 -610 0 0 0.4 0.4 {}
T {MP0 to MP3, 0.3/0.13 um in series: on in sleep,} 900 -530 0 0 0.25 0.25 {}
T {so short; EN falls to 10% 2.0 ns after the last input} 900 -505 0 0 0.25 0.25 {}
T {at slow_cold} 900 -480 0 0 0.25 0.25 {}
T {MN0A to MN3B, 0.15/0.13 um, two in series a leg:} 720 190 0 0 0.25 0.25 {}
T {a long nmos leaks more, so minimum and short;} 720 215 0 0 0.25 0.25 {}
T {the stack cuts an off leg from 0.29 to 0.09 nA} 720 240 0 0 0.25 0.25 {}
T {at fast_hot} 720 265 0 0 0.25 0.25 {}
T {MPI 0.3/1 um: off in sleep with EN low; 1 um long} 1360 -170 0 0 0.25 0.25 {}
T {leaks 0.05 nA at fast_hot against about 1 nA at} 1360 -145 0 0 0.25 0.25 {}
T {0.13 um, and EN still reaches 90% in 5.3 ns at} 1360 -120 0 0 0.25 0.25 {}
T {slow_cold} 1360 -95 0 0 0.25 0.25 {}
T {MNI 0.15/0.13 um: on in sleep and off only while} 1360 200 0 0 0.25 0.25 {}
T {a channel is awake, so minimum and short} 1360 225 0 0 0.25 0.25 {}
T {internal node wire} 1100 140 0 0 0.25 0.25 {}
T {EN along the column} 1740 140 0 0 0.25 0.25 {}
T {to the bias block} 1740 165 0 0 0.25 0.25 {}
N -200 -520 -80 -520 {lab=EN0}
N -80 -520 740 -520 {lab=EN0}
N -80 -520 -80 160 {lab=EN0}
N -80 160 -80 280 {lab=EN0}
N -80 160 -40 160 {lab=EN0}
N -80 280 -40 280 {lab=EN0}
N -200 -400 120 -400 {lab=EN1}
N 120 -400 740 -400 {lab=EN1}
N 120 -400 120 160 {lab=EN1}
N 120 160 120 280 {lab=EN1}
N 120 160 160 160 {lab=EN1}
N 120 280 160 280 {lab=EN1}
N -200 -280 320 -280 {lab=EN2}
N 320 -280 740 -280 {lab=EN2}
N 320 -280 320 160 {lab=EN2}
N 320 160 320 280 {lab=EN2}
N 320 160 360 160 {lab=EN2}
N 320 280 360 280 {lab=EN2}
N -200 -160 520 -160 {lab=EN3}
N 520 -160 740 -160 {lab=EN3}
N 520 -160 520 160 {lab=EN3}
N 520 160 520 280 {lab=EN3}
N 520 160 560 160 {lab=EN3}
N 520 280 560 280 {lab=EN3}
N 780 -550 780 -640 {lab=VDD}
N 780 -490 780 -430 {lab=#net1}
N 780 -370 780 -310 {lab=#net2}
N 780 -250 780 -190 {lab=#net3}
N 780 -130 780 60 {lab=#net4}
N 780 -520 800 -520 {lab=VDD}
N 780 -400 800 -400 {lab=VDD}
N 780 -280 800 -280 {lab=VDD}
N 780 -160 800 -160 {lab=VDD}
N 800 -160 800 -280 {lab=VDD}
N 800 -280 800 -400 {lab=VDD}
N 800 -400 800 -520 {lab=VDD}
N 800 -520 800 -640 {lab=VDD}
N 0 130 0 60 {lab=#net4}
N 0 190 0 250 {lab=#net5}
N 0 310 0 480 {lab=VSS}
N 0 160 20 160 {lab=VSS}
N 0 280 20 280 {lab=VSS}
N 20 160 20 280 {lab=VSS}
N 20 280 20 480 {lab=VSS}
N 200 130 200 60 {lab=#net4}
N 200 190 200 250 {lab=#net6}
N 200 310 200 480 {lab=VSS}
N 200 160 220 160 {lab=VSS}
N 200 280 220 280 {lab=VSS}
N 220 160 220 280 {lab=VSS}
N 220 280 220 480 {lab=VSS}
N 400 130 400 60 {lab=#net4}
N 400 190 400 250 {lab=#net7}
N 400 310 400 480 {lab=VSS}
N 400 160 420 160 {lab=VSS}
N 400 280 420 280 {lab=VSS}
N 420 160 420 280 {lab=VSS}
N 420 280 420 480 {lab=VSS}
N 600 130 600 60 {lab=#net4}
N 600 190 600 250 {lab=#net8}
N 600 310 600 480 {lab=VSS}
N 600 160 620 160 {lab=VSS}
N 600 280 620 280 {lab=VSS}
N 620 160 620 280 {lab=VSS}
N 620 280 620 480 {lab=VSS}
N 0 60 200 60 {lab=#net4}
N 200 60 400 60 {lab=#net4}
N 400 60 600 60 {lab=#net4}
N 600 60 780 60 {lab=#net4}
N 780 60 1080 60 {lab=#net4}
N 1080 60 1200 60 {lab=#net4}
N 1200 -100 1200 60 {lab=#net4}
N 1200 60 1200 220 {lab=#net4}
N 1240 -130 1240 -640 {lab=VDD}
N 1240 -100 1260 -100 {lab=VDD}
N 1260 -100 1260 -640 {lab=VDD}
N 1240 -70 1240 60 {lab=EN}
N 1240 60 1240 190 {lab=EN}
N 1240 250 1240 480 {lab=VSS}
N 1240 220 1260 220 {lab=VSS}
N 1260 220 1260 480 {lab=VSS}
N 1240 60 1720 60 {lab=EN}
N 1720 60 1860 60 {lab=EN}
N 1080 120 1080 480 {lab=VSS}
N 1720 120 1720 480 {lab=VSS}
N -200 -640 780 -640 {lab=VDD}
N 780 -640 800 -640 {lab=VDD}
N 800 -640 1240 -640 {lab=VDD}
N 1240 -640 1260 -640 {lab=VDD}
N -200 480 0 480 {lab=VSS}
N 0 480 20 480 {lab=VSS}
N 20 480 200 480 {lab=VSS}
N 200 480 220 480 {lab=VSS}
N 220 480 400 480 {lab=VSS}
N 400 480 420 480 {lab=VSS}
N 420 480 600 480 {lab=VSS}
N 600 480 620 480 {lab=VSS}
N 620 480 1080 480 {lab=VSS}
N 1080 480 1240 480 {lab=VSS}
N 1240 480 1260 480 {lab=VSS}
N 1260 480 1720 480 {lab=VSS}
C {ipin.sym} -200 -520 0 0 {name=p0 lab=EN0}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=EN1}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=EN2}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=EN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -520 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -400 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -280 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -160 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=MN0A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 280 0 0 {name=MN0B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 160 0 0 {name=MN1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 280 0 0 {name=MN1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 160 0 0 {name=MN2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 280 0 0 {name=MN2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 160 0 0 {name=MN3A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 280 0 0 {name=MN3B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -100 0 0 {name=MPI l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 220 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {opin.sym} 1860 60 0 0 {name=p4 lab=EN}
C {sg13g2_pr/cap_cpara.sym} 1080 90 0 0 {name=CX model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1720 90 0 0 {name=CEN model=cparasitic C=20f spiceprefix=X}
C {iopin.sym} -200 -640 2 0 {name=p5 lab=VDD}
C {iopin.sym} -200 480 2 0 {name=p6 lab=VSS}
