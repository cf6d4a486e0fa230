* twin, a hand-written netlist with two nets that only their device sizes tell apart
.subckt twin PRE VDD VSS
X0 n1 PRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X1 n2 PRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends twin
