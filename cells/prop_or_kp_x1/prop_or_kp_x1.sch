v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NOR pull-down (M1 to M5), weak keeper M8, output stage M6 and M7} -40 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=NOR}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=PN}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 0 {name=l5 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=PE}
C {lab_pin.sym} 220 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l9 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=PS}
C {lab_pin.sym} 420 130 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=l13 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 580 100 0 0 {name=l14 sig_type=std_logic lab=PW}
C {lab_pin.sym} 620 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=l17 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 780 100 0 0 {name=l18 sig_type=std_logic lab=M}
C {lab_pin.sym} 820 130 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M6
l=0.13u
w=3.12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 0 {name=l21 sig_type=std_logic lab=P}
C {lab_pin.sym} 980 100 0 0 {name=l22 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1020 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l26 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 1020 -70 0 0 {name=l27 sig_type=std_logic lab=P}
C {lab_pin.sym} 1020 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l30 sig_type=std_logic lab=P}
C {lab_pin.sym} 420 -70 0 0 {name=l31 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 420 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=PN}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=PE}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=PW}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=PS}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=M}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=PRE}
C {opin.sym} 1200 0 0 0 {name=p7 lab=P}
C {iopin.sym} -200 -20 0 1 {name=p8 lab=VDD}
C {iopin.sym} -200 10 0 1 {name=p9 lab=VSS}
