v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pull-downs on foot (Mu), precharge Mpre, keeper Mk1 Mk2, output stage Mx Mxn Mdis} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mm
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=YN}
C {lab_pin.sym} 220 130 0 0 {name=l7 sig_type=std_logic lab=foot}
C {lab_pin.sym} 220 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=ME
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=YE}
C {lab_pin.sym} 420 130 0 0 {name=l11 sig_type=std_logic lab=foot}
C {lab_pin.sym} 420 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MW
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 100 0 0 {name=l14 sig_type=std_logic lab=YW}
C {lab_pin.sym} 620 130 0 0 {name=l15 sig_type=std_logic lab=foot}
C {lab_pin.sym} 620 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MS
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 100 0 0 {name=l18 sig_type=std_logic lab=YS}
C {lab_pin.sym} 820 130 0 0 {name=l19 sig_type=std_logic lab=foot}
C {lab_pin.sym} 820 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mu
l=0.13u
w=1.20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l21 sig_type=std_logic lab=foot}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=U}
C {lab_pin.sym} 1020 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Mxn
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 0 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1180 100 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 130 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=Mdis
l=0.13u
w=2.40u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 70 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1380 100 0 0 {name=l30 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 1420 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mpre
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 -100 0 0 {name=l34 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 20 -130 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mk1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -170 0 0 {name=l37 sig_type=std_logic lab=k}
C {lab_pin.sym} 180 -200 0 0 {name=l38 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 -230 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Mk2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 -100 0 0 {name=l42 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 -130 0 0 {name=l43 sig_type=std_logic lab=k}
C {lab_pin.sym} 220 -100 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=Mx
l=0.13u
w=1.20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -70 0 0 {name=l45 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1180 -100 0 0 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 -130 0 0 {name=l47 sig_type=std_logic lab=U}
C {lab_pin.sym} 1220 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=U}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=M}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=YN}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=YE}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=YW}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=YS}
C {ipin.sym} -200 -20 0 0 {name=p7 lab=DIS}
C {ipin.sym} -200 10 0 0 {name=p8 lab=PRE_N}
C {opin.sym} 1600 0 0 0 {name=p9 lab=Y}
C {iopin.sym} -200 40 0 1 {name=p10 lab=VDD}
C {iopin.sym} -200 70 0 1 {name=p11 lab=VSS}
