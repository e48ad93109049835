// Testbench of mash111: prints the codes of every feedback cycle for test_mash.py
`timescale 1ns/1ps

module mash_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              n_int = 1'b0;
  logic [19:0]       frac = '0;
  logic              dither = 1'b0;
  logic [2:0]        p_m1;
  logic [1:0]        s;
  logic signed [3:0] y;

  int unsigned cycles = 65536;
  int unsigned frac_value = 0;
  int unsigned n_int_value = 0;
  int unsigned dither_value = 0;

  mash111 dut (
    .clk(clk), .rst_n(rst_n), .n_int(n_int), .frac(frac), .dither(dither),
    .p_m1(p_m1), .s(s), .y(y)
  );

  // 100 MHz feedback clock
  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("frac=%d", frac_value)) $fatal(1, "missing +frac");
    void'($value$plusargs("n_int=%d", n_int_value));
    void'($value$plusargs("dither=%d", dither_value));
    void'($value$plusargs("cycles=%d", cycles));
    frac   = frac_value[19:0];
    n_int  = n_int_value[0];
    dither = dither_value[0];
    $display("# mash_tb frac=%0d n_int=%0d dither=%0d cycles=%0d", frac, n_int, dither, cycles);

    // Held in reset over two clock edges
    repeat (2) @(posedge clk);
    #1 $display("reset %0d %0d %0d", p_m1, s, y);

    // Release between edges
    @(negedge clk) rst_n = 1'b1;

    repeat (cycles) begin
      @(posedge clk);
      #1 $display("cycle %0d %0d %0d", y, p_m1, s);
    end

    // Asynchronous reset in mid-cycle, away from any edge
    #2 rst_n = 1'b0;
    #0.5 $display("reset %0d %0d %0d", p_m1, s, y);
    $display("done %0d", cycles);
    $finish(0);
  end

endmodule
