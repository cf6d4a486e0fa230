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
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=U dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=M dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=YN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=YE dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=YW dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=YS dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PRE_N dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Y dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {U} -95 -66 0 0 0.2 0.2 {}
T {M} -95 -46 0 0 0.2 0.2 {}
T {YN} -95 -26 0 0 0.2 0.2 {}
T {YE} -95 -6 0 0 0.2 0.2 {}
T {YW} -95 14 0 0 0.2 0.2 {}
T {YS} -95 34 0 0 0.2 0.2 {}
T {PRE_N} -95 54 0 0 0.2 0.2 {}
T {Y} 95 -6 0 1 0.2 0.2 {}
T {VDD} -12 -96 0 0 0.2 0.2 {}
T {VSS} -12 84 0 0 0.2 0.2 {}
T {@symname} 105 -125 0 0 0.25 0.25 {}
T {@name} 105 105 0 0 0.25 0.25 {}
