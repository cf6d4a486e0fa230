* Charge that U and VDD deliver in one firing of acla_dyn_x1
VVDD VDD 0 {vdd}
VDIS DIS 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
VPRE_N PRE_N 0 PWL(0 0 1n 0 1.05n {vdd})
VU U 0 PWL(0 0 1.2n 0 1.25n {vdd})
VM M 0 PWL(0 0 2n 0 2.05n {vdd})

* the fired cell drives the four inputs of an idle cell and one net of wiring
X1 U M 0 0 0 0 DIS PRE_N Y VDD 0 acla_dyn_x1
XIDLE 0 0 Y Y Y Y DIS PRE_N 0 VDD 0 acla_dyn_x1
CY Y 0 2.5f

.control
tran 1p 6n
meas tran u_charge integ i(VU) from=1.9n to=6n
meas tran vdd_charge integ i(VVDD) from=1.9n to=6n
let u_fc = -u_charge * 1e15
let vdd_fc = -vdd_charge * 1e15
echo "u_fc = $&u_fc"
echo "vdd_fc = $&vdd_fc"
.endc
.end
