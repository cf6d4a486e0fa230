// acla_pcb_x1 behaviour

`timescale 1ns/1ps
`celldefine
module acla_pcb_x1 (U, M, YN, YE, YW, YS, DIS, Y);
  input U, M, YN, YE, YW, YS, DIS;
  output Y;

  // Y holds its cleared level until a pull-up fires through the head. A
  // pull-up that fires during precharge fights Mdis to no defined level.
  wire fire = !U & !(M & YN & YE & YW & YS);
  reg y;
  always @(*)
    if (DIS)
      y = fire ? 1'bx : 1'b0;
    else if (fire)
      y = 1'b1;

  assign Y = y;

  //@specify
endmodule
`endcelldefine
