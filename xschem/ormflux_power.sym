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
L 4 80 -80 80 340 {}
L 4 80 340 -80 340 {}
L 4 -80 340 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PWR dir=in}
L 7 -100 -60 -80 -60 {}
T {PWR} -75 -67 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=PWR_OK dir=out}
L 7 80 -60 100 -60 {}
T {PWR_OK} 75 -67 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VDDL dir=out}
L 7 80 -40 100 -40 {}
T {VDDL} 75 -47 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=EN dir=inout}
L 7 80 -20 100 -20 {}
T {EN} 75 -27 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=RANGE dir=inout}
L 7 80 0 100 0 {}
T {RANGE} 75 -7 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=COUNT11 dir=inout}
L 7 80 20 100 20 {}
T {COUNT11} 75 13 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=COUNT10 dir=inout}
L 7 80 40 100 40 {}
T {COUNT10} 75 33 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=COUNT9 dir=inout}
L 7 80 60 100 60 {}
T {COUNT9} 75 53 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=COUNT8 dir=inout}
L 7 80 80 100 80 {}
T {COUNT8} 75 73 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=COUNT7 dir=inout}
L 7 80 100 100 100 {}
T {COUNT7} 75 93 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=COUNT6 dir=inout}
L 7 80 120 100 120 {}
T {COUNT6} 75 113 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=COUNT5 dir=inout}
L 7 80 140 100 140 {}
T {COUNT5} 75 133 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=COUNT4 dir=inout}
L 7 80 160 100 160 {}
T {COUNT4} 75 153 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=COUNT3 dir=inout}
L 7 80 180 100 180 {}
T {COUNT3} 75 173 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=COUNT2 dir=inout}
L 7 80 200 100 200 {}
T {COUNT2} 75 193 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=COUNT1 dir=inout}
L 7 80 220 100 220 {}
T {COUNT1} 75 213 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=COUNT0 dir=inout}
L 7 80 240 100 240 {}
T {COUNT0} 75 233 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=DONE dir=inout}
L 7 80 260 100 260 {}
T {DONE} 75 253 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=BUSY dir=inout}
L 7 80 280 100 280 {}
T {BUSY} 75 273 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=VDD dir=inout}
L 7 80 300 100 300 {}
T {VDD} 75 293 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=VSS dir=inout}
L 7 80 320 100 320 {}
T {VSS} 75 313 0 1 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 345 0 0 0.2 0.2 {hcenter=true}
