* Step delay of lines of acla_dyn_x1, acla_dir_x1, acla_dyn_x2, the checkerboard pair and kit pixels
VVDD VDD 0 {vdd}

* precharge until 1 ns, U of the lines at 1.2 ns, the markers at 2 ns
VDIS DIS 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
VPRE_N PRE_N 0 PWL(0 0 1n 0 1.05n {vdd})
VU U 0 PWL(0 0 1.2n 0 1.25n {vdd})
VM M 0 PWL(0 0 2n 0 2.05n {vdd})

* U of the p-type checkerboard cells is active low
VUN UN 0 PWL(0 {vdd} 1.2n {vdd} 1.25n 0)

* wiring of one Y net, four links of the track plan
.param cwire=2.5f

* kit pixel: Y = U & (M | YN | YE | YW | YS)
.subckt kit_pixel U M YN YE YW YS Y VDD VSS
XA A M YN YE VDD VSS sg13g2_nor3_1
XB B YW YS VDD VSS sg13g2_nor2_1
XC UN U VDD VSS sg13g2_inv_1
XD Y A B UN VDD VSS sg13g2_a21oi_1
.ends

* line of eight cells fired at cell 0
XL0 U M 0 Y1 0 0 DIS PRE_N Y0 VDD 0 acla_dyn_x1
XL1 U 0 0 Y2 Y0 0 DIS PRE_N Y1 VDD 0 acla_dyn_x1
XL2 U 0 0 Y3 Y1 0 DIS PRE_N Y2 VDD 0 acla_dyn_x1
XL3 U 0 0 Y4 Y2 0 DIS PRE_N Y3 VDD 0 acla_dyn_x1
XL4 U 0 0 Y5 Y3 0 DIS PRE_N Y4 VDD 0 acla_dyn_x1
XL5 U 0 0 Y6 Y4 0 DIS PRE_N Y5 VDD 0 acla_dyn_x1
XL6 U 0 0 Y7 Y5 0 DIS PRE_N Y6 VDD 0 acla_dyn_x1
XL7 U 0 0 0 Y6 0 DIS PRE_N Y7 VDD 0 acla_dyn_x1

* The cells above and below the line have U low and never fire. Each of their
* inputs is one pull-down gate, so four such cells give every Y its two loads.
XI0 0 0 Y0 Y0 Y1 Y1 DIS PRE_N 0 VDD 0 acla_dyn_x1
XI1 0 0 Y2 Y2 Y3 Y3 DIS PRE_N 0 VDD 0 acla_dyn_x1
XI2 0 0 Y4 Y4 Y5 Y5 DIS PRE_N 0 VDD 0 acla_dyn_x1
XI3 0 0 Y6 Y6 Y7 Y7 DIS PRE_N 0 VDD 0 acla_dyn_x1
CY0 Y0 0 {cwire}
CY1 Y1 0 {cwire}
CY2 Y2 0 {cwire}
CY3 Y3 0 {cwire}
CY4 Y4 0 {cwire}
CY5 Y5 0 {cwire}
CY6 Y6 0 {cwire}
CY7 Y7 0 {cwire}

* the same line of acla_dir_x1 with every enable on
XR0 U M 0 R1 0 0 VDD VDD VDD VDD DIS PRE_N R0 VDD 0 acla_dir_x1
XR1 U 0 0 R2 R0 0 VDD VDD VDD VDD DIS PRE_N R1 VDD 0 acla_dir_x1
XR2 U 0 0 R3 R1 0 VDD VDD VDD VDD DIS PRE_N R2 VDD 0 acla_dir_x1
XR3 U 0 0 R4 R2 0 VDD VDD VDD VDD DIS PRE_N R3 VDD 0 acla_dir_x1
XR4 U 0 0 R5 R3 0 VDD VDD VDD VDD DIS PRE_N R4 VDD 0 acla_dir_x1
XR5 U 0 0 R6 R4 0 VDD VDD VDD VDD DIS PRE_N R5 VDD 0 acla_dir_x1
XR6 U 0 0 R7 R5 0 VDD VDD VDD VDD DIS PRE_N R6 VDD 0 acla_dir_x1
XR7 U 0 0 0 R6 0 VDD VDD VDD VDD DIS PRE_N R7 VDD 0 acla_dir_x1
XRI0 0 0 R0 R0 R1 R1 VDD VDD VDD VDD DIS PRE_N 0 VDD 0 acla_dir_x1
XRI1 0 0 R2 R2 R3 R3 VDD VDD VDD VDD DIS PRE_N 0 VDD 0 acla_dir_x1
XRI2 0 0 R4 R4 R5 R5 VDD VDD VDD VDD DIS PRE_N 0 VDD 0 acla_dir_x1
XRI3 0 0 R6 R6 R7 R7 VDD VDD VDD VDD DIS PRE_N 0 VDD 0 acla_dir_x1
CR0 R0 0 {cwire}
CR1 R1 0 {cwire}
CR2 R2 0 {cwire}
CR3 R3 0 {cwire}
CR4 R4 0 {cwire}
CR5 R5 0 {cwire}
CR6 R6 0 {cwire}
CR7 R7 0 {cwire}

* the same line of acla_dyn_x2
XD0 U M 0 D1 0 0 DIS PRE_N D0 VDD 0 acla_dyn_x2
XD1 U 0 0 D2 D0 0 DIS PRE_N D1 VDD 0 acla_dyn_x2
XD2 U 0 0 D3 D1 0 DIS PRE_N D2 VDD 0 acla_dyn_x2
XD3 U 0 0 D4 D2 0 DIS PRE_N D3 VDD 0 acla_dyn_x2
XD4 U 0 0 D5 D3 0 DIS PRE_N D4 VDD 0 acla_dyn_x2
XD5 U 0 0 D6 D4 0 DIS PRE_N D5 VDD 0 acla_dyn_x2
XD6 U 0 0 D7 D5 0 DIS PRE_N D6 VDD 0 acla_dyn_x2
XD7 U 0 0 0 D6 0 DIS PRE_N D7 VDD 0 acla_dyn_x2
XDI0 0 0 D0 D0 D1 D1 DIS PRE_N 0 VDD 0 acla_dyn_x2
XDI1 0 0 D2 D2 D3 D3 DIS PRE_N 0 VDD 0 acla_dyn_x2
XDI2 0 0 D4 D4 D5 D5 DIS PRE_N 0 VDD 0 acla_dyn_x2
XDI3 0 0 D6 D6 D7 D7 DIS PRE_N 0 VDD 0 acla_dyn_x2
CD0 D0 0 {cwire}
CD1 D1 0 {cwire}
CD2 D2 0 {cwire}
CD3 D3 0 {cwire}
CD4 D4 0 {cwire}
CD5 D5 0 {cwire}
CD6 D6 0 {cwire}
CD7 D7 0 {cwire}

* A checkerboard line, n-type cells at even places and p-type cells at odd ones.
* The p-type cells take U, M and their neighbour inputs active low, so their
* idle levels are VDD.
XC0 U M 0 C1 0 0 PRE_N C0 VDD 0 acla_ncb_x1
XC1 UN VDD VDD C2 C0 VDD DIS C1 VDD 0 acla_pcb_x1
XC2 U 0 0 C3 C1 0 PRE_N C2 VDD 0 acla_ncb_x1
XC3 UN VDD VDD C4 C2 VDD DIS C3 VDD 0 acla_pcb_x1
XC4 U 0 0 C5 C3 0 PRE_N C4 VDD 0 acla_ncb_x1
XC5 UN VDD VDD C6 C4 VDD DIS C5 VDD 0 acla_pcb_x1
XC6 U 0 0 C7 C5 0 PRE_N C6 VDD 0 acla_ncb_x1
XC7 UN VDD VDD VDD C6 VDD DIS C7 VDD 0 acla_pcb_x1

* Idle cells of the other type with U off, two inputs on each Y
XCI0 VDD VDD C0 C0 C2 C2 DIS CI0 VDD 0 acla_pcb_x1
XCI1 VDD VDD C4 C4 C6 C6 DIS CI1 VDD 0 acla_pcb_x1
XCI2 0 0 C1 C1 C3 C3 PRE_N CI2 VDD 0 acla_ncb_x1
XCI3 0 0 C5 C5 C7 C7 PRE_N CI3 VDD 0 acla_ncb_x1
CC0 C0 0 {cwire}
CC1 C1 0 {cwire}
CC2 C2 0 {cwire}
CC3 C3 0 {cwire}
CC4 C4 0 {cwire}
CC5 C5 0 {cwire}
CC6 C6 0 {cwire}
CC7 C7 0 {cwire}

* the same line built from kit pixels
XKL0 U M 0 K1 0 0 K0 VDD 0 kit_pixel
XKL1 U 0 0 K2 K0 0 K1 VDD 0 kit_pixel
XKL2 U 0 0 K3 K1 0 K2 VDD 0 kit_pixel
XKL3 U 0 0 K4 K2 0 K3 VDD 0 kit_pixel
XKL4 U 0 0 K5 K3 0 K4 VDD 0 kit_pixel
XKL5 U 0 0 K6 K4 0 K5 VDD 0 kit_pixel
XKL6 U 0 0 K7 K5 0 K6 VDD 0 kit_pixel
XKL7 U 0 0 0 K6 0 K7 VDD 0 kit_pixel

* the gates that the idle pixel above (YS) and below (YN) give each Y
XKN0 KN0 0 K0 VDD 0 sg13g2_nor2_1
XKS0 KS0 0 K0 0 VDD 0 sg13g2_nor3_1
XKN1 KN1 0 K1 VDD 0 sg13g2_nor2_1
XKS1 KS1 0 K1 0 VDD 0 sg13g2_nor3_1
XKN2 KN2 0 K2 VDD 0 sg13g2_nor2_1
XKS2 KS2 0 K2 0 VDD 0 sg13g2_nor3_1
XKN3 KN3 0 K3 VDD 0 sg13g2_nor2_1
XKS3 KS3 0 K3 0 VDD 0 sg13g2_nor3_1
XKN4 KN4 0 K4 VDD 0 sg13g2_nor2_1
XKS4 KS4 0 K4 0 VDD 0 sg13g2_nor3_1
XKN5 KN5 0 K5 VDD 0 sg13g2_nor2_1
XKS5 KS5 0 K5 0 VDD 0 sg13g2_nor3_1
XKN6 KN6 0 K6 VDD 0 sg13g2_nor2_1
XKS6 KS6 0 K6 0 VDD 0 sg13g2_nor3_1
XKN7 KN7 0 K7 VDD 0 sg13g2_nor2_1
XKS7 KS7 0 K7 0 VDD 0 sg13g2_nor3_1
CK0 K0 0 {cwire}
CK1 K1 0 {cwire}
CK2 K2 0 {cwire}
CK3 K3 0 {cwire}
CK4 K4 0 {cwire}
CK5 K5 0 {cwire}
CK6 K6 0 {cwire}
CK7 K7 0 {cwire}

.control
set numdgt=8
tran 5p 9n 0 5p
* keep these columns in the order of the step table
wrdata step.dat v(y2) v(y6) v(y7) v(r2) v(r6) v(r7) v(d2) v(d6) v(d7) v(c2) v(c6) v(c7) v(k2) v(k6) v(k7)
.endc
.end
