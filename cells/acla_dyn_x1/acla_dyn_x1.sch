v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 20 20 70 {lab=x}
N 20 130 20 160 {lab=VSS}
N 20 100 40 100 {lab=VSS}
N 40 100 40 160 {lab=VSS}
N -60 100 -20 100 {lab=M}
N 220 20 220 70 {lab=x}
N 220 130 220 160 {lab=VSS}
N 220 100 240 100 {lab=VSS}
N 240 100 240 160 {lab=VSS}
N 140 100 180 100 {lab=YN}
N 420 20 420 70 {lab=x}
N 420 130 420 160 {lab=VSS}
N 420 100 440 100 {lab=VSS}
N 440 100 440 160 {lab=VSS}
N 340 100 380 100 {lab=YE}
N 620 20 620 70 {lab=x}
N 620 130 620 160 {lab=VSS}
N 620 100 640 100 {lab=VSS}
N 640 100 640 160 {lab=VSS}
N 540 100 580 100 {lab=YW}
N 820 20 820 70 {lab=x}
N 820 130 820 160 {lab=VSS}
N 820 100 840 100 {lab=VSS}
N 840 100 840 160 {lab=VSS}
N 740 100 780 100 {lab=YS}
N 420 -70 420 20 {lab=x}
N 420 -200 420 -130 {lab=VDD}
N 420 -100 440 -100 {lab=VDD}
N 440 -200 440 -100 {lab=VDD}
N 340 -100 380 -100 {lab=PRE_N}
N 20 20 220 20 {lab=x}
N 220 20 420 20 {lab=x}
N 420 20 620 20 {lab=x}
N 620 20 820 20 {lab=x}
N 820 20 1000 20 {lab=x}
N 1000 -100 1000 20 {lab=x}
N 1000 -100 1180 -100 {lab=x}
N 1220 -70 1220 0 {lab=Y}
N 1220 0 1220 70 {lab=Y}
N 1220 0 1320 0 {lab=Y}
N 1140 -160 1220 -160 {lab=U}
N 1220 -160 1220 -130 {lab=U}
N 1220 -100 1240 -100 {lab=VDD}
N 1240 -200 1240 -100 {lab=VDD}
N 1140 100 1180 100 {lab=DIS}
N 1220 130 1220 160 {lab=VSS}
N 1220 100 1240 100 {lab=VSS}
N 1240 100 1240 160 {lab=VSS}
N -100 -200 420 -200 {lab=VDD}
N 420 -200 440 -200 {lab=VDD}
N 440 -200 1240 -200 {lab=VDD}
N -100 160 20 160 {lab=VSS}
N 20 160 40 160 {lab=VSS}
N 40 160 220 160 {lab=VSS}
N 220 160 240 160 {lab=VSS}
N 240 160 420 160 {lab=VSS}
N 420 160 440 160 {lab=VSS}
N 440 160 620 160 {lab=VSS}
N 620 160 640 160 {lab=VSS}
N 640 160 820 160 {lab=VSS}
N 820 160 840 160 {lab=VSS}
N 840 160 1220 160 {lab=VSS}
N 1220 160 1240 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mm
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=ME
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MW
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=Mpre
l=0.13u
w=4.48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=Mx
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Mdis
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} 1140 -160 0 0 {name=p1 lab=U}
C {ipin.sym} -60 100 0 0 {name=p2 lab=M}
C {ipin.sym} 140 100 0 0 {name=p3 lab=YN}
C {ipin.sym} 340 100 0 0 {name=p4 lab=YE}
C {ipin.sym} 540 100 0 0 {name=p5 lab=YW}
C {ipin.sym} 740 100 0 0 {name=p6 lab=YS}
C {ipin.sym} 1140 100 0 0 {name=p7 lab=DIS}
C {ipin.sym} 340 -100 0 0 {name=p8 lab=PRE_N}
C {opin.sym} 1320 0 0 0 {name=p9 lab=Y}
C {iopin.sym} -100 -200 0 1 {name=p10 lab=VDD}
C {iopin.sym} -100 160 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=p12 sig_type=std_logic lab=x}
