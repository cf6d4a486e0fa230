// TEWA routed block

module tewa_block #(
  parameter ROWS = 5,
  parameter COLUMNS = 4,
  parameter LINE = 4,
  parameter CHECKER_ROWS = 2,
  parameter CHECKER_COLUMNS = 4
) (
  input  wire                         clock,
  input  wire                         reset_n,
  input  wire                         load_in,
  input  wire                         array_precharge,
  input  wire                         line_precharge,
  input  wire                         enable_in,
  output wire                         enable_out,
  output wire                         load_out,
  output wire [ROWS * COLUMNS - 1:0]  array_out,
  output wire [LINE - 1:0]            line_out,
  output wire [CHECKER_ROWS * CHECKER_COLUMNS - 1:0] checker_out
);

  localparam PITCH = COLUMNS + 2;
  localparam CELLS = ROWS * COLUMNS;
  localparam CHECKER_PITCH = CHECKER_COLUMNS + 2;
  localparam CHECKER_CELLS = CHECKER_ROWS * CHECKER_COLUMNS;
  localparam CHECKER_LOADS = 2 * CELLS + LINE;
  localparam LOADS = CHECKER_LOADS + 2 * CHECKER_CELLS;

  genvar row, column, position;
  genvar checker_row, checker_column;

  // Load chain
  wire [LOADS:0] load;
  assign load[0] = load_in;
  assign load_out = load[LOADS];

  wire [4 * COLUMNS:0] enable;
  assign enable[0] = enable_in;
  assign enable_out = enable[4 * COLUMNS];

  // Precharge drivers
  wire array_discharge, array_precharge_n, line_clear;

  prch_drv_x4 array_driver (
    .PRE(array_precharge),
    .DIS(array_discharge),
    .PRE_N(array_precharge_n)
  );

  prch_drv_x4 line_driver (
    .PRE(line_precharge),
    .DIS(line_clear),
    .PRE_N()
  );

  // Array outputs, with a border of zeros
  wire [(ROWS + 2) * PITCH - 1:0] y;

  generate
    for (row = 0; row < ROWS + 2; row = row + 1) begin : border_row
      for (column = 0; column < PITCH; column = column + 1) begin : border_column
        if (row == 0 || row == ROWS + 1 || column == 0 || column == PITCH - 1) begin : zero
          assign y[row * PITCH + column] = 1'b0;
        end
      end
    end
  endgenerate

  // Array
  generate
    for (row = 0; row < ROWS; row = row + 1) begin : array_row
      for (column = 0; column < COLUMNS; column = column + 1) begin : array_column
        localparam INDEX = row * COLUMNS + column;
        localparam HERE = (row + 1) * PITCH + column + 1;
        wire u, m;

        sg13g2_dfrbp_1 u_register (
          .CLK(clock), .RESET_B(reset_n), .D(load[2 * INDEX]), .Q(u), .Q_N()
        );
        sg13g2_dfrbp_1 m_register (
          .CLK(clock), .RESET_B(reset_n), .D(u), .Q(m), .Q_N()
        );
        assign load[2 * INDEX + 1] = u;
        assign load[2 * INDEX + 2] = m;

        if (row < 3) begin : dynamic
          acla_dyn_x1 pixel (
            .U(u), .M(m),
            .YN(y[HERE - PITCH]), .YE(y[HERE + 1]), .YW(y[HERE - 1]), .YS(y[HERE + PITCH]),
            .DIS(array_discharge), .PRE_N(array_precharge_n), .Y(y[HERE])
          );
        end else if (row == 3) begin : doubled
          acla_dyn_x2 pixel (
            .U(u), .M(m),
            .YN(y[HERE - PITCH]), .YE(y[HERE + 1]), .YW(y[HERE - 1]), .YS(y[HERE + PITCH]),
            .DIS(array_discharge), .PRE_N(array_precharge_n), .Y(y[HERE])
          );
        end else begin : directed
          wire [3:0] c;
          genvar k;
          for (k = 0; k < 4; k = k + 1) begin : c_register
            sg13g2_dfrbp_1 flop (
              .CLK(clock), .RESET_B(reset_n), .D(enable[4 * column + k]), .Q(c[k]), .Q_N()
            );
            assign enable[4 * column + k + 1] = c[k];
          end
          acla_dir_x1 pixel (
            .U(u), .M(m),
            .YN(y[HERE - PITCH]), .YE(y[HERE + 1]), .YW(y[HERE - 1]), .YS(y[HERE + PITCH]),
            .CN(c[0]), .CE(c[1]), .CW(c[2]), .CS(c[3]),
            .DIS(array_discharge), .PRE_N(array_precharge_n), .Y(y[HERE])
          );
        end

        sg13g2_dfrbp_1 y_register (
          .CLK(clock), .RESET_B(reset_n), .D(y[HERE]), .Q(array_out[INDEX]), .Q_N()
        );
      end
    end
  endgenerate

  // Propagation line, with zeros at both ends
  wire [LINE + 1:0] p;
  assign p[0] = 1'b0;
  assign p[LINE + 1] = 1'b0;

  generate
    for (position = 0; position < LINE; position = position + 1) begin : line
      wire m;

      sg13g2_dfrbp_1 m_register (
        .CLK(clock), .RESET_B(reset_n), .D(load[2 * CELLS + position]), .Q(m), .Q_N()
      );
      assign load[2 * CELLS + position + 1] = m;

      prop_or_kp_x1 gate (
        .PN(1'b0),
        .PE(p[position + 2]),
        .PW(p[position]),
        .PS(1'b0),
        .M(m),
        .PRE(line_clear),
        .P(p[position + 1])
      );

      sg13g2_dfrbp_1 p_register (
        .CLK(clock), .RESET_B(reset_n), .D(p[position + 1]), .Q(line_out[position]), .Q_N()
      );
    end
  endgenerate

  // Checkerboard patch. The n-type cells sit where the row and column sum is
  // even, counted with the border. A p-type cell takes U and M from the inverted
  // register outputs, and the border reads as idle to the cells beside it: 0 to
  // an n-type cell, 1 to a p-type cell.
  wire [(CHECKER_ROWS + 2) * CHECKER_PITCH - 1:0] z;

  generate
    for (checker_row = 0; checker_row < CHECKER_ROWS + 2; checker_row = checker_row + 1) begin : patch_border_row
      for (checker_column = 0; checker_column < CHECKER_PITCH; checker_column = checker_column + 1) begin : patch_border_column
        if (checker_row == 0 || checker_row == CHECKER_ROWS + 1 || checker_column == 0
            || checker_column == CHECKER_PITCH - 1) begin : idle
          assign z[checker_row * CHECKER_PITCH + checker_column] = (checker_row + checker_column) % 2 == 0;
        end
      end
    end
  endgenerate

  generate
    for (checker_row = 0; checker_row < CHECKER_ROWS; checker_row = checker_row + 1) begin : patch_row
      for (checker_column = 0; checker_column < CHECKER_COLUMNS; checker_column = checker_column + 1) begin : patch_column
        localparam INDEX = checker_row * CHECKER_COLUMNS + checker_column;
        localparam HERE = (checker_row + 1) * CHECKER_PITCH + checker_column + 1;
        localparam LOAD = CHECKER_LOADS + 2 * INDEX;
        wire u, u_n, m, m_n;

        sg13g2_dfrbp_1 u_register (
          .CLK(clock), .RESET_B(reset_n), .D(load[LOAD]), .Q(u), .Q_N(u_n)
        );
        sg13g2_dfrbp_1 m_register (
          .CLK(clock), .RESET_B(reset_n), .D(u), .Q(m), .Q_N(m_n)
        );
        assign load[LOAD + 1] = u;
        assign load[LOAD + 2] = m;

        if ((checker_row + checker_column) % 2 == 0) begin : n_type
          acla_ncb_x1 pixel (
            .U(u), .M(m),
            .YN(z[HERE - CHECKER_PITCH]), .YE(z[HERE + 1]), .YW(z[HERE - 1]), .YS(z[HERE + CHECKER_PITCH]),
            .PRE_N(array_precharge_n), .Y(z[HERE])
          );
        end else begin : p_type
          acla_pcb_x1 pixel (
            .U(u_n), .M(m_n),
            .YN(z[HERE - CHECKER_PITCH]), .YE(z[HERE + 1]), .YW(z[HERE - 1]), .YS(z[HERE + CHECKER_PITCH]),
            .DIS(array_discharge), .Y(z[HERE])
          );
        end

        sg13g2_dfrbp_1 y_register (
          .CLK(clock), .RESET_B(reset_n), .D(z[HERE]), .Q(checker_out[INDEX]), .Q_N()
        );
      end
    end
  endgenerate

endmodule
