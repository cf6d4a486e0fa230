// prop_or_kp_x1 behaviour

`timescale 1ns/1ps
`celldefine
module prop_or_kp_x1 (PN, PE, PW, PS, M, PRE, P);
  input PN, PE, PW, PS, M, PRE;
  output P;

  // The NOR node stays high under its keeper until a pull-down fires
  reg nor_high;
  always @(*)
    if (PRE)
      nor_high = 1'b1;
    else if (PN | PE | PW | PS | M)
      nor_high = 1'b0;

  assign P = !PRE & !nor_high;

  //@specify
endmodule
`endcelldefine
