magic
tech ihp-sg13g2
timestamp 1700000000
<< checkpaint >>
rect -10 -10 83 140
<< nmos >>
rect 50 0 63 20
<< pmos >>
rect 60 100 73 130
<< ndiff >>
rect 0 0 30 20
rect 30 0 46 2
rect 30 18 46 20
rect 46 0 50 20
<< pdiff >>
rect 0 100 40 130
rect 40 100 56 107
rect 40 123 56 130
rect 56 100 60 130
<< ndiffc >>
rect 30 2 46 18
<< pdiffc >>
rect 40 107 56 123
<< poly >>
rect 50 20 63 60
<< polycont >>
rect 49 60 65 76
<< metal1 >>
rect 28 0 48 130
<< labels >>
flabel metal1 28 0 48 130 0 FreeSans 0 0 0 0 x
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 100 140
<< end >>
