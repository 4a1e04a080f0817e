v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=EN0 dir=in}
L 7 -100 -50 -80 -50 {}
T {EN0} -75 -57 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN1 dir=in}
L 7 -100 -30 -80 -30 {}
T {EN1} -75 -37 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=EN2 dir=in}
L 7 -100 -10 -80 -10 {}
T {EN2} -75 -17 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=EN3 dir=in}
L 7 -100 10 -80 10 {}
T {EN3} -75 3 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=EN dir=out}
L 7 80 -50 100 -50 {}
T {EN} 75 -57 0 1 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VDD dir=inout}
L 7 -100 30 -80 30 {}
T {VDD} -75 23 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
L 7 -100 50 -80 50 {}
T {VSS} -75 43 0 0 0.15 0.15 {}
T {@symname} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
