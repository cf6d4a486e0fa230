v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -120 20 -90 {lab=PREB}
N 20 -180 20 -210 {lab=VDD}
N -40 -150 -20 -150 {lab=PRE}
N 20 -150 50 -150 {lab=VDD}
N 20 120 20 90 {lab=PREB}
N 20 180 20 210 {lab=VSS}
N -40 150 -20 150 {lab=PRE}
N 20 150 50 150 {lab=VSS}
N 320 -120 320 -90 {lab=DIS}
N 320 -180 320 -210 {lab=VDD}
N 260 -150 280 -150 {lab=PREB}
N 320 -150 350 -150 {lab=VDD}
N 520 -120 520 -90 {lab=DIS}
N 520 -180 520 -210 {lab=VDD}
N 460 -150 480 -150 {lab=PRE_N}
N 520 -150 550 -150 {lab=VDD}
N 420 70 420 40 {lab=DIS}
N 420 130 420 160 {lab=ndis}
N 360 100 380 100 {lab=PREB}
N 420 100 450 100 {lab=VSS}
N 420 220 420 190 {lab=ndis}
N 420 280 420 310 {lab=VSS}
N 360 250 380 250 {lab=PRE_N}
N 420 250 450 250 {lab=VSS}
N 820 -120 820 -90 {lab=PRE_N}
N 820 -180 820 -210 {lab=VDD}
N 760 -150 780 -150 {lab=PRE}
N 820 -150 850 -150 {lab=VDD}
N 1020 -120 1020 -90 {lab=PRE_N}
N 1020 -180 1020 -210 {lab=VDD}
N 960 -150 980 -150 {lab=DIS}
N 1020 -150 1050 -150 {lab=VDD}
N 920 70 920 40 {lab=PRE_N}
N 920 130 920 160 {lab=npre}
N 860 100 880 100 {lab=PRE}
N 920 100 950 100 {lab=VSS}
N 920 220 920 190 {lab=npre}
N 920 280 920 310 {lab=VSS}
N 860 250 880 250 {lab=DIS}
N 920 250 950 250 {lab=VSS}
N -200 0 -160 0 {lab=PRE}
N 1200 -40 1240 -40 {lab=DIS}
N 1200 40 1240 40 {lab=PRE_N}
N -200 -300 -160 -300 {lab=VDD}
N -200 380 -160 380 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPI
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 -210 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -150 0 0 {name=l3 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 50 -150 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNI
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 210 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 150 0 0 {name=l7 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 50 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MPD1
l=0.13u
w=4.48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -90 0 1 {name=l9 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 320 -210 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -150 0 0 {name=l11 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 350 -150 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MPD2
l=0.13u
w=4.48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -90 0 1 {name=l13 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 520 -210 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -150 0 0 {name=l15 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 550 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MND1
l=0.13u
w=2.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 40 0 1 {name=l17 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 420 160 0 1 {name=l18 sig_type=std_logic lab=ndis}
C {lab_pin.sym} 360 100 0 0 {name=l19 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 450 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MND2
l=0.13u
w=2.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 190 0 1 {name=l21 sig_type=std_logic lab=ndis}
C {lab_pin.sym} 420 310 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 250 0 0 {name=l23 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 450 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MPP1
l=0.13u
w=4.48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -90 0 1 {name=l25 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 820 -210 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -150 0 0 {name=l27 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 850 -150 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MPP2
l=0.13u
w=4.48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -90 0 1 {name=l29 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 1020 -210 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -150 0 0 {name=l31 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 1050 -150 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNP1
l=0.13u
w=2.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 40 0 1 {name=l33 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 920 160 0 1 {name=l34 sig_type=std_logic lab=npre}
C {lab_pin.sym} 860 100 0 0 {name=l35 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 950 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MNP2
l=0.13u
w=2.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 190 0 1 {name=l37 sig_type=std_logic lab=npre}
C {lab_pin.sym} 920 310 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 250 0 0 {name=l39 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 950 250 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PRE}
C {lab_pin.sym} -160 0 0 1 {name=l41 sig_type=std_logic lab=PRE}
C {opin.sym} 1240 -40 0 0 {name=p2 lab=DIS}
C {lab_pin.sym} 1200 -40 0 0 {name=l42 sig_type=std_logic lab=DIS}
C {opin.sym} 1240 40 0 0 {name=p3 lab=PRE_N}
C {lab_pin.sym} 1200 40 0 0 {name=l43 sig_type=std_logic lab=PRE_N}
C {iopin.sym} -200 -300 0 1 {name=p4 lab=VDD}
C {lab_pin.sym} -160 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 380 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} -160 380 0 1 {name=l45 sig_type=std_logic lab=VSS}
