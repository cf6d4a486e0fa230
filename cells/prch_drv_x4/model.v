// prch_drv_x4 behaviour

`timescale 1ns/1ps
`celldefine
module prch_drv_x4 (PRE, DIS, PRE_N);
  input PRE;
  output DIS, PRE_N;

  // Settled levels; the cross-coupled gates only order the edges
  assign DIS = PRE;
  assign PRE_N = !PRE;

  //@specify
endmodule
`endcelldefine
