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
L 4 80 -80 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RST dir=in}
L 7 -100 -60 -80 -60 {}
T {RST} -75 -67 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
L 7 -100 -40 -80 -40 {}
T {EN} -75 -47 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=S dir=out}
L 7 -100 -20 -80 -20 {}
T {S} -75 -27 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=S_B dir=out}
L 7 -100 0 -80 0 {}
T {S_B} -75 -7 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VDD dir=inout}
L 7 80 -60 100 -60 {}
T {VDD} 75 -67 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 7 80 40 100 40 {}
T {VSS} 75 33 0 1 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
