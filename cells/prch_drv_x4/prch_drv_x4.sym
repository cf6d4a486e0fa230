v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 -120 0 -100 0 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PRE dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=DIS dir=out}
B 5 117.5 17.5 122.5 22.5 {name=PRE_N dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {PRE} -95 -6 0 0 0.2 0.2 {}
T {DIS} 95 -26 0 1 0.2 0.2 {}
T {PRE_N} 95 14 0 1 0.2 0.2 {}
T {VDD} -12 -56 0 0 0.2 0.2 {}
T {VSS} -12 44 0 0 0.2 0.2 {}
T {@symname} 105 -85 0 0 0.25 0.25 {}
T {@name} 105 65 0 0 0.25 0.25 {}
