* Wiring capacitors for the links tests, written by hand: a = 1 + 2.5 = 3.5 fF, b = 1 + 0.5 = 1.5 fF, c = 0.5 fF
.subckt small a b c
X0 a b c 0 sg13_lv_nmos w=0.15u l=0.13u
C1 a b 1f
C2 a 0 2.5e-15
Cw3 b c 500a
.ends
