// Checkerboard of the pair's models

`timescale 1ns/1ps
module checker_tb;
  localparam ROWS = 4;
  localparam COLUMNS = 5;

  reg [ROWS * COLUMNS - 1:0] u, m;
  reg pre_n, dis;
  wire [ROWS * COLUMNS - 1:0] y;

  // Inputs of a cell from its neighbour, or the idle level of its type at the edge
  function integer index(input integer row, input integer column);
    index = row * COLUMNS + column;
  endfunction

  genvar row, column;
  generate
    for (row = 0; row < ROWS; row = row + 1) begin : grid_row
      for (column = 0; column < COLUMNS; column = column + 1) begin : grid_column
        localparam HERE = row * COLUMNS + column;
        localparam IDLE = (row + column) % 2;
        wire yn = row > 0 ? y[HERE - COLUMNS] : IDLE;
        wire ys = row < ROWS - 1 ? y[HERE + COLUMNS] : IDLE;
        wire yw = column > 0 ? y[HERE - 1] : IDLE;
        wire ye = column < COLUMNS - 1 ? y[HERE + 1] : IDLE;
        if ((row + column) % 2 == 0) begin : n_type
          acla_ncb_x1 pixel (.U(u[HERE]), .M(m[HERE]), .YN(yn), .YE(ye), .YW(yw), .YS(ys),
            .PRE_N(pre_n), .Y(y[HERE]));
        end else begin : p_type
          acla_pcb_x1 pixel (.U(!u[HERE]), .M(!m[HERE]), .YN(yn), .YE(ye), .YW(yw), .YS(ys),
            .DIS(dis), .Y(y[HERE]));
        end
      end
    end
  endgenerate

  // Fired map: an n-type cell fires low, a p-type cell high
  function [ROWS * COLUMNS - 1:0] fired(input [ROWS * COLUMNS - 1:0] outputs);
    integer r, c;
    for (r = 0; r < ROWS; r = r + 1)
      for (c = 0; c < COLUMNS; c = c + 1)
        fired[index(r, c)] = (r + c) % 2 == 0 ? !outputs[index(r, c)] : outputs[index(r, c)];
  endfunction

  // Print a phase's fired map, one row a line, x where an output is unknown
  task show(input [8 * 16 - 1:0] phase);
    integer r, c;
    reg [8 * COLUMNS - 1:0] line;
    reg [ROWS * COLUMNS - 1:0] map;
    begin
      map = fired(y);
      for (r = 0; r < ROWS; r = r + 1) begin
        line = "";
        for (c = 0; c < COLUMNS; c = c + 1)
          line = {line, y[index(r, c)] === 1'bx ? "x" : (map[index(r, c)] ? "1" : "0")};
        $display("%0s %0d %0s", phase, r, line);
      end
    end
  endtask

  // Object: an L-shaped region and a separate pixel at 3,4. Markers at 0,0 and
  // at 2,3, whose U is low, so only the L fires.
  initial begin
    u = 0;
    m = 0;
    pre_n = 1'b0;
    dis = 1'b1;
    #1 show("precharge");

    // Evaluate: release the precharge, then apply U and M
    pre_n = 1'b1;
    dis = 1'b0;
    #1 u = 20'b10000_00001_00001_00111;
    #1 show("waiting");
    m[index(0, 0)] = 1'b1;
    m[index(2, 3)] = 1'b1;
    #1 show("fired");

    // End of the cycle: U and M fall first, and every output keeps its state
    u = 0;
    m = 0;
    #1 show("held");

    // Precharge again
    pre_n = 1'b0;
    dis = 1'b1;
    #1 show("restored");

    // A marked object pixel of each type during precharge fights the precharge
    u[index(0, 0)] = 1'b1;
    m[index(0, 0)] = 1'b1;
    u[index(0, 1)] = 1'b1;
    m[index(0, 1)] = 1'b1;
    #1 show("clash");
    $finish;
  end
endmodule
