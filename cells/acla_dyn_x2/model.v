// acla_dyn_x2 behaviour

`timescale 1ns/1ps
`celldefine
module acla_dyn_x2 (U, M, YN, YE, YW, YS, DIS, PRE_N, Y);
  input U, M, YN, YE, YW, YS, DIS, PRE_N;
  output Y;

  // x holds its precharged level until a pull-down fires through the foot
  reg x;
  always @(*)
    if (!PRE_N)
      x = 1'b1;
    else if (U & (M | YN | YE | YW | YS))
      x = 1'b0;

  assign Y = !DIS & U & !x;

  //@specify
endmodule
`endcelldefine
