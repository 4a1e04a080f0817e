v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VIN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREF dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=S dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=S_B dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS_CMP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=VDD dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 80 0 100 0 {}
L 7 80 -60 100 -60 {}
L 7 80 80 100 80 {}
T {VIN} -75 -67 0 0 0.15 0.15 {}
T {VREF} -75 -47 0 0 0.15 0.15 {}
T {S} -75 -27 0 0 0.15 0.15 {}
T {S_B} -75 -7 0 0 0.15 0.15 {}
T {IBIAS_CMP} -75 13 0 0 0.15 0.15 {}
T {EN} -75 33 0 0 0.15 0.15 {}
T {OUT} 75 -7 0 1 0.15 0.15 {}
T {VDD} 75 -67 0 1 0.15 0.15 {}
T {VSS} 75 73 0 1 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
