magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -10 -10 110 110
<< nwell >>
rect -5 50 105 105
<< pdiff >>
rect 20 60 80 80
<< metal1 >>
rect 0 0 100 20
rect 0 80 100 100
use sub_cell  sub_0 cells/sub_cell
timestamp 0
transform 1 0 0 0 1 0
box 0 0 50 50
use sub_cell  sub_1
array 0 1 60 0 0 0
timestamp 0
transform 1 0 200 0 1 0
box 0 0 50 50
<< labels >>
rlabel metal1 0 0 100 20 1 VSS
port 2 nsew ground bidirectional
flabel metal1 0 80 100 100 0 FreeSans 0 0 0 0 VDD
port 1 nsew power bidirectional
rlabel space 40 40 40 40 5 note
<< properties >>
string FIXED_BBOX 0 0 100 100
string LEFclass CORE
<< end >>
