* bad deck
R1 a 0 1k
V1 a 0 1
X9 a nosuchcell
.control
tran 1n 10n
.endc
.end
