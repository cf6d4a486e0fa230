v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 100 0 120 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=U dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=M dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=YN dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=YE dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=YW dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=YS dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=DIS dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=PRE_N dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Y dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {U} -95 -76 0 0 0.2 0.2 {}
T {M} -95 -56 0 0 0.2 0.2 {}
T {YN} -95 -36 0 0 0.2 0.2 {}
T {YE} -95 -16 0 0 0.2 0.2 {}
T {YW} -95 4 0 0 0.2 0.2 {}
T {YS} -95 24 0 0 0.2 0.2 {}
T {DIS} -95 44 0 0 0.2 0.2 {}
T {PRE_N} -95 64 0 0 0.2 0.2 {}
T {Y} 95 -6 0 1 0.2 0.2 {}
T {VDD} -12 -96 0 0 0.2 0.2 {}
T {VSS} -12 84 0 0 0.2 0.2 {}
T {@symname} 105 -125 0 0 0.25 0.25 {}
T {@name} 105 105 0 0 0.25 0.25 {}
