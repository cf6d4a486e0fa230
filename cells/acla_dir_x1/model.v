// acla_dir_x1 behaviour

`timescale 1ns/1ps
`celldefine
module acla_dir_x1 (U, M, YN, YE, YW, YS, CN, CE, CW, CS, DIS, PRE_N, Y);
  input U, M, YN, YE, YW, YS, CN, CE, CW, CS, DIS, PRE_N;
  output Y;

  // x holds its precharged level until a pull-down path fires through the foot
  reg x;
  always @(*)
    if (!PRE_N)
      x = 1'b1;
    else if (U & (M | (YN & CN) | (YE & CE) | (YW & CW) | (YS & CS)))
      x = 1'b0;

  assign Y = !DIS & U & !x;

  //@specify
endmodule
`endcelldefine
