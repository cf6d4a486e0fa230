// acla_ncb_x1 behaviour

`timescale 1ns/1ps
`celldefine
module acla_ncb_x1 (U, M, YN, YE, YW, YS, PRE_N, Y);
  input U, M, YN, YE, YW, YS, PRE_N;
  output Y;

  // Y holds its precharged level until a pull-down fires through the foot. A
  // pull-down that fires during precharge fights Mpre to no defined level.
  wire fire = U & (M | YN | YE | YW | YS);
  reg y;
  always @(*)
    if (!PRE_N)
      y = fire ? 1'bx : 1'b1;
    else if (fire)
      y = 1'b0;

  assign Y = y;

  //@specify
endmodule
`endcelldefine
