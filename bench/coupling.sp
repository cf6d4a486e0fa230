* Coupling onto a waiting Y (second review, case C1)
VVDD VDD 0 {vdd}
VU U 0 PWL(0 0 1n 0 1.05n {vdd})
VDIS DIS 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
VPRE PRE_N 0 PWL(0 0 0.5n 0 0.55n {vdd})
VAG AG 0 PWL(0 0 2n 0 2.05n {vdd})

* cell A waits, its Y couples to a rising neighbour net and feeds cell B
XA U 0 0 0 0 0 DIS PRE_N YA VDD 0 acla_dyn_x1
XB U 0 YA 0 0 0 DIS PRE_N YB VDD 0 acla_dyn_x1
CC YA AG 6f
CG YA 0 6f

.control
tran 5p 20n
meas tran ya_peak_v max v(ya) from=1.9n to=5n
meas tran ya_step_v find v(ya) at=3n
meas tran yb_end_v find v(yb) at=20n
.endc
.end
