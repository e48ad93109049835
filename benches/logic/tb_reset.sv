// Reset test of echlo_logic: inputs and state start unknown; every output must be 0 or 1 once reset is applied
`timescale 1ns/1ps

module tb_reset;

  import echlo_pkg::*;

  logic        rst_n, pclk, psel, penable, pwrite, refclk, fbclk, cntclk, wdclk, updn;
  logic [7:0]  paddr;
  logic [31:0] pwdata;

  logic [31:0]           prdata;
  logic                  pready, pslverr;
  logic                  vco_en, force_vmid, force_low, force_high, cp_en, pfd_en, div_rst, gate_en;
  logic [BAND_BITS-1:0]  band;
  logic [ICODE_BITS-1:0] icode;
  logic [2:0]            pre_p_m1, p_m1;
  logic [1:0]            pre_s, s;
  logic                  locked, lor, cal_fail;

  echlo_logic dut (.*);

  localparam int WIDTH = 32 + 2 + 8 + BAND_BITS + ICODE_BITS + 3 + 3 + 2 + 2 + 3;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;

  assign outputs = {prdata, pready, pslverr, vco_en, force_vmid, force_low, force_high, cp_en, pfd_en, div_rst,
                    gate_en, band, icode, pre_p_m1, p_m1, pre_s, s, locked, lor, cal_fail};

  // Marks every output bit that is ever X or Z at a check
  task automatic check(input string when);
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        if (!unknown[bit_index]) $display("unknown bit %0d %s at %0t", bit_index, when, $time);
        unknown[bit_index] = 1'b1;
      end
  endtask

  int checks = 0;

  initial begin
    // Everything unknown, clocks included; then reset alone is driven
    {rst_n, pclk, psel, penable, pwrite, refclk, fbclk, cntclk, wdclk, updn} = 'x;
    paddr = 'x;
    pwdata = 'x;
    #5 rst_n = 1'b0;
    #20 check("in reset, inputs unknown");
    checks++;

    // Inputs defined and clocks running, reset still held, then released
    {psel, penable, pwrite, updn} = '0;
    paddr = '0;
    pwdata = '0;
    {pclk, refclk, fbclk, cntclk, wdclk} = '0;
    fork
      forever #10 pclk = ~pclk;
      forever #5 refclk = ~refclk;
      forever #1.111 wdclk = ~wdclk;
      forever #1.5 cntclk = ~cntclk;
      begin
        #200 rst_n = 1'b1;
        repeat (3000) begin
          #1 check("after reset");
          checks++;
        end
        $display("reset_test checks=%0d unknown_bits=%0d", checks, $countones(unknown));
        $finish(0);
      end
    join
  end

endmodule
