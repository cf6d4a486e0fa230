v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 -120 -110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 -120 90 -100 90 {}
L 4 -120 110 -100 110 {}
L 4 100 0 120 0 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=U dir=in}
B 5 -122.5 -92.5 -117.5 -87.5 {name=M dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=YN dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=YE dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=YW dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=YS dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=CN dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=CE dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=CW dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=CS dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=DIS dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=PRE_N dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Y dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {U} -95 -116 0 0 0.2 0.2 {}
T {M} -95 -96 0 0 0.2 0.2 {}
T {YN} -95 -76 0 0 0.2 0.2 {}
T {YE} -95 -56 0 0 0.2 0.2 {}
T {YW} -95 -36 0 0 0.2 0.2 {}
T {YS} -95 -16 0 0 0.2 0.2 {}
T {CN} -95 4 0 0 0.2 0.2 {}
T {CE} -95 24 0 0 0.2 0.2 {}
T {CW} -95 44 0 0 0.2 0.2 {}
T {CS} -95 64 0 0 0.2 0.2 {}
T {DIS} -95 84 0 0 0.2 0.2 {}
T {PRE_N} -95 104 0 0 0.2 0.2 {}
T {Y} 95 -6 0 1 0.2 0.2 {}
T {VDD} -12 -136 0 0 0.2 0.2 {}
T {VSS} -12 124 0 0 0.2 0.2 {}
T {@symname} 105 -165 0 0 0.25 0.25 {}
T {@name} 105 145 0 0 0.25 0.25 {}
