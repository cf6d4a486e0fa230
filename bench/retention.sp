* Retention of the precharged state at 125 C and below
VVDD VDD 0 {vdd}

* precharge until 1 ns, then evaluation with U high and no marker
VDIS DIS 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
VPRE_N PRE_N 0 PWL(0 0 1n 0 1.05n {vdd})
VU U 0 PWL(0 0 1.2n 0 1.25n {vdd})
VUN UN 0 PWL(0 {vdd} 1.2n {vdd} 1.25n 0)

* each cell's neighbour inputs follow its own output, enables on
XDYN U 0 YD YD YD YD DIS PRE_N YD VDD 0 acla_dyn_x1
XDIR U 0 YR YR YR YR VDD VDD VDD VDD DIS PRE_N YR VDD 0 acla_dir_x1
XKP PK PK PK PK 0 DIS PK VDD 0 prop_or_kp_x1
XDX2 U 0 YD2 YD2 YD2 YD2 DIS PRE_N YD2 VDD 0 acla_dyn_x2

* the checkerboard pair, each cell's inputs tied to the other's output; the
* p-type cell takes U and M active low
XNCB U 0 YP YP YP YP PRE_N YN VDD 0 acla_ncb_x1
XPCB UN VDD YN YN YN YN DIS YP VDD 0 acla_pcb_x1

.control
set numdgt=8
tran 10n 1.0011m 0 0.1u
* keep these columns in the order of the retention node table
wrdata retention.dat v(xdyn.x) v(yd) v(xdir.x) v(yr) v(xkp.nor) v(pk) v(xdx2.x) v(yd2) v(yn) v(yp)
.endc
.end
