v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 100 0 120 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=PN dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=PE dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=PW dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=PS dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=M dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=PRE dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=P dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {PN} -95 -54 0 0 0.2 0.2 {}
T {PE} -95 -34 0 0 0.2 0.2 {}
T {PW} -95 -14 0 0 0.2 0.2 {}
T {PS} -95 6 0 0 0.2 0.2 {}
T {M} -95 26 0 0 0.2 0.2 {}
T {PRE} -95 46 0 0 0.2 0.2 {}
T {P} 85 -4 0 0 0.2 0.2 {}
T {VDD} -10 -76 0 0 0.2 0.2 {}
T {VSS} -10 64 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} 60 84 0 0 0.2 0.2 {}
