* t, a hand-written netlist in the form of an extracted one
.subckt t A Y x VDD VSS
X0 x A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.2u w=0.15u l=0.13u pre_layout=0
X1 x A VDD VDD sg13_lv_pmos pd=1.6u as=0.4p ps=1.6u
+ ad=0.3p w=0.3u l=0.13u pre_layout=0
X2 Y x VDD VDD sg13_lv_pmos ad=50f pd=1.1u as=0.4p ps=1.6u w=0.3u l=0.13u pre_layout=0
X3 VSS Y Y VSS sg13_lv_nmos ad=0.2p pd=1.2u as=25f ps=1.2u w=0.15u l=0.13u pre_layout=0
R0 x xa 12.5
Cw0 x VSS 1.5e-17
Cw1 Y VSS 2.25e-17

.ends t
