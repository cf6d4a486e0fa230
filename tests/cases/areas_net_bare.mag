magic
tech ihp-sg13g2
timestamp 1700000000
<< checkpaint >>
rect -10 -10 83 140
<< pmos >>
rect 60 100 73 130
<< poly >>
rect 60 20 73 100
<< polycont >>
rect 59 4 75 20
<< metal1 >>
rect 28 0 75 20
<< end >>
