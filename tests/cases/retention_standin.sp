* Stand-in cells for the retention bench

* Each waiting node crosses VDD/2 at R C ln 2 after precharge. The test sets
* the resistors as parameters, and the switch threshold assumes VDD = 1.2 V.

.model precharge sw vt=0.6 vh=0 ron=10 roff=1e13

* x is held at VDD while PRE_N is low, and Y at 0 V while DIS is high
.subckt acla_dyn_x1 U M YN YE YW YS DIS PRE_N Y VDD VSS
SPRE x VDD VDD PRE_N precharge
RX x VSS {r_dyn_x}
CX x VSS 100p
SDIS Y VSS DIS VSS precharge
RY VDD Y {r_dyn_y}
CY Y VSS 100p
.ends

.subckt acla_dir_x1 U M YN YE YW YS CN CE CW CS DIS PRE_N Y VDD VSS
SPRE x VDD VDD PRE_N precharge
RX x VSS {r_dir_x}
CX x VSS 100p
SDIS Y VSS DIS VSS precharge
RY VDD Y {r_dir_y}
CY Y VSS 100p
.ends

.subckt acla_dyn_x2 U M YN YE YW YS DIS PRE_N Y VDD VSS
SPRE x VDD VDD PRE_N precharge
RX x VSS {r_dx2_x}
CX x VSS 100p
SDIS Y VSS DIS VSS precharge
RY VDD Y {r_dx2_y}
CY Y VSS 100p
.ends

* NOR is held at VDD and P at 0 V while PRE is high
.subckt prop_or_kp_x1 PN PE PW PS M PRE P VDD VSS
SPRE nor VDD PRE VSS precharge
RX nor VSS {r_kp_x}
CX nor VSS 100p
SDIS P VSS PRE VSS precharge
RY VDD P {r_kp_y}
CY P VSS 100p
.ends

* The checkerboard pair waits on its outputs: Y of the n-type cell is held at
* VDD while PRE_N is low, and Y of the p-type cell at 0 V while DIS is high
.subckt acla_ncb_x1 U M YN YE YW YS PRE_N Y VDD VSS
SPRE Y VDD VDD PRE_N precharge
RY Y VSS {r_ncb_y}
CY Y VSS 100p
.ends

.subckt acla_pcb_x1 U M YN YE YW YS DIS Y VDD VSS
SDIS Y VSS DIS VSS precharge
RY VDD Y {r_pcb_y}
CY Y VSS 100p
.ends
