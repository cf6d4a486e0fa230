// demo_edges behaviour

`timescale 1ns/1ps
module demo_edges (A, B, C, Y);
  input A, B, C;
  output Y;

  assign Y = (A & !B) ^ C;

  //@specify
endmodule
