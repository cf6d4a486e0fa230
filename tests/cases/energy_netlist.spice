* two nets with wiring, written for tests/energy.test
.subckt pair A B VSS
C1 A B 2f
C2 A VSS 1.5e-15
Cw3 B VSS 500a
C4 A B 0.25fF
X1 A B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
