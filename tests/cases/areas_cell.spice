* t, a hand-written netlist in the form of an extracted one
.subckt t A B PRE Y VDD VSS
X0 x PRE VDD VDD sg13_lv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u
+ w=0.3u l=0.13u pre_layout=0
X1 x A foot VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X2 foot B VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1p ps=1.1u w=0.3u l=0.13u pre_layout=0
X3 Y x VDD VDD sg13_lv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.3u l=0.13u pre_layout=0
X4 VSS x Y VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
Cw0 x VSS 1.25e-17
Cw1 Y VDD 3.25e-18
.ends t
