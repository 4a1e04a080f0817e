v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=PG dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=READY dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDD dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
L 7 -100 -30 -80 -30 {}
L 7 80 -30 100 -30 {}
L 7 80 -10 100 -10 {}
L 7 -100 -10 -80 -10 {}
L 7 -100 10 -80 10 {}
T {EN} -75 -37 0 0 0.15 0.15 {}
T {PG} 75 -37 0 1 0.15 0.15 {}
T {READY} 75 -17 0 1 0.15 0.15 {}
T {VDD} -75 -17 0 0 0.15 0.15 {}
T {VSS} -75 3 0 0 0.15 0.15 {}
T {@symname} 0 -65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
