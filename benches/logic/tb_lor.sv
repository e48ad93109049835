// Loss-of-reference sweep of echlo_logic: ring speeds, ring phases and both stuck levels, then long quiet runs
`timescale 1ns/1ps

module tb_lor;

  import echlo_pkg::*;

  localparam real REF_HALF = 5.0;
  localparam int  PHASES   = 16;

  logic        rst_n;
  logic        pclk = 1'b0, refclk = 1'b0, wdclk = 1'b0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        vco_en, force_vmid, force_low, force_high, cp_en, pfd_en, div_rst, gate_en, locked, lor, cal_fail;
  logic [BAND_BITS-1:0]  band;
  logic [ICODE_BITS-1:0] icode;
  logic [2:0]            pre_p_m1, p_m1;
  logic [1:0]            pre_s, s;

  echlo_logic dut (
    .rst_n(rst_n), .pclk(pclk), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'h00), .pwdata(32'h0),
    .prdata(prdata), .pready(pready), .pslverr(pslverr), .refclk(refclk), .fbclk(1'b0), .cntclk(1'b0),
    .wdclk(wdclk), .updn(1'b0), .vco_en(vco_en), .band(band), .force_vmid(force_vmid), .force_low(force_low),
    .force_high(force_high), .cp_en(cp_en), .icode(icode), .pfd_en(pfd_en), .div_rst(div_rst),
    .pre_p_m1(pre_p_m1), .pre_s(pre_s), .p_m1(p_m1), .s(s), .gate_en(gate_en), .locked(locked), .lor(lor),
    .cal_fail(cal_fail)
  );

  always #10 pclk = ~pclk;

  // Ring: half period, and a one-off delay that moves its phase
  real wd_half = 1.111;
  real wd_skip = 0.0;

  initial forever begin
    #(wd_half + wd_skip);
    wd_skip = 0.0;
    wdclk = ~wdclk;
  end

  // Reference: 10 ns edges with a seeded jitter of up to +-jitter ns
  real    jitter = 0.0;
  integer seed = 7;
  real    last_edge = 0.0;

  function automatic real wobble();
    return jitter * ((($random(seed) % 1001) + 1001) % 1001 - 500) / 500.0;
  endfunction

  task automatic reference(input int periods);
    repeat (periods) begin
      #(REF_HALF + wobble()) refclk = 1'b1;
      last_edge = $realtime;
      #(REF_HALF + wobble()) refclk = 1'b0;
      last_edge = $realtime;
    end
  endtask

  // lor edges
  int  false_flags = 0;
  real lor_time = 0.0;
  logic watching = 1'b0;

  always @(posedge lor) begin
    lor_time = $realtime;
    if (watching) false_flags++;
  end

  real mhz [5] = '{150.0, 200.0, 300.0, 375.0, 450.0};
  real latency;

  initial begin
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    seed = 7;

    // Stuck high (after a rising edge) and stuck low (after a falling edge) at every ring phase
    foreach (mhz[ring]) begin
      wd_half = 500.0 / mhz[ring];
      for (int level = 0; level < 2; level++) begin
        for (int phase = 0; phase < PHASES; phase++) begin
          wd_skip = 2.0 * wd_half * phase / PHASES;
          reference(40);
          if (level == 1) begin
            #(REF_HALF) refclk = 1'b1;
            last_edge = $realtime;
          end
          fork : wait_lor
            @(posedge lor);
            #(20 * 2 * REF_HALF);
          join_any
          disable wait_lor;
          latency = lor ? lor_time - last_edge : 999.0;
          $display("trial %0.1f %0d %0d %0.4f", mhz[ring], level, phase, latency / (2 * REF_HALF));
          #200;
          if (level == 1) #(REF_HALF) refclk = 1'b0;
          reference(20);
        end
      end
    end

    // Long runs with the reference running and a little jitter: never a lor
    jitter = 0.05;
    foreach (mhz[ring]) begin
      wd_half = 500.0 / mhz[ring];
      reference(20);
      watching = 1'b1;
      false_flags = 0;
      reference(10000);
      watching = 1'b0;
      $display("quiet %0.1f %0d %0d", mhz[ring], 10000, false_flags);
    end
    $display("done");
    $finish(0);
  end

endmodule
