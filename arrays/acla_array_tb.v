// Testbench of the compact arrays

`timescale 1ps/1ps
module acla_array_tb;
  parameter SIZE = 8;
  localparam COUNT = SIZE * SIZE;

  reg [COUNT-1:0] U, M;
  reg DIS, PRE_N;
  wire [COUNT-1:0] Y;

  reg image_u [0:COUNT-1];
  reg image_m [0:COUNT-1];
  reg [8*1024-1:0] u_file, m_file, dump_file;
  reg evaluating;
  integer dump, window, start, pixel, row, col;

  generate
    if (SIZE == 8) begin : array
      acla_array8 dut (.U(U), .M(M), .DIS(DIS), .PRE_N(PRE_N), .Y(Y));
    end else if (SIZE == 16) begin : array
      acla_array16 dut (.U(U), .M(M), .DIS(DIS), .PRE_N(PRE_N), .Y(Y));
    end else begin : array
      initial $fatal(1, "acla_array_tb: no array of size %0d", SIZE);
    end
  endgenerate

  // Log every change of Y during evaluation, in ps from the moment U and M are applied
  genvar watched;
  generate
    for (watched = 0; watched < COUNT; watched = watched + 1) begin : watch
      always @(Y[watched])
        if (evaluating)
          $fdisplay(dump, "change %0d %0d %b", watched, $time - start, Y[watched]);
    end
  endgenerate

  task write_map(input [8*16-1:0] label);
    for (row = 0; row < SIZE; row = row + 1) begin
      $fwrite(dump, "%0s %0d ", label, row);
      for (col = 0; col < SIZE; col = col + 1)
        $fwrite(dump, "%b", Y[row * SIZE + col]);
      $fwrite(dump, "\n");
    end
  endtask

  initial begin
    evaluating = 0;

    // Read the run's files and window
    if (!$value$plusargs("u=%s", u_file) || !$value$plusargs("m=%s", m_file)
        || !$value$plusargs("dump=%s", dump_file) || !$value$plusargs("window=%d", window))
      $fatal(1, "acla_array_tb: needs +u=FILE +m=FILE +dump=FILE +window=PS");
    if (window <= 0)
      $fatal(1, "acla_array_tb: window %0d ps is not positive", window);
    for (pixel = 0; pixel < COUNT; pixel = pixel + 1) begin
      image_u[pixel] = 1'bx;
      image_m[pixel] = 1'bx;
    end
    $readmemb(u_file, image_u);
    $readmemb(m_file, image_m);
    for (pixel = 0; pixel < COUNT; pixel = pixel + 1)
      if (image_u[pixel] === 1'bx || image_m[pixel] === 1'bx)
        $fatal(1, "acla_array_tb: no U or M bit for pixel %0d", pixel);
    dump = $fopen(dump_file, "w");
    if (dump == 0)
      $fatal(1, "acla_array_tb: cannot write %0s", dump_file);
    $fdisplay(dump, "# Dump of acla_array%0d, written by arrays/acla_array_tb.v", SIZE);
    $fdisplay(dump, "size %0d", SIZE);
    $fdisplay(dump, "window %0d", window);

    // Precharge from idle, so that every x sees PRE_N fall
    U = 0;
    M = 0;
    DIS = 1;
    PRE_N = 1;
    #1000 PRE_N = 0;
    #1000 PRE_N = 1;
    #1000 DIS = 0;
    #1000 write_map("precharged");

    // Apply U and M together and wait out the longest path
    start = $time;
    evaluating = 1;
    for (pixel = 0; pixel < COUNT; pixel = pixel + 1) begin
      U[pixel] = image_u[pixel];
      M[pixel] = image_m[pixel];
    end
    #(window) evaluating = 0;
    write_map("final");
    $fdisplay(dump, "end");
    $fclose(dump);
    $finish;
  end
endmodule
