* a capacitor without a number, written for tests/energy.test
.subckt pair A B VSS
C1 A B 2f
C2 A VSS 1.5x
.ends
