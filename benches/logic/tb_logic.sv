// Testbench harness of echlo_logic for the cocotb bench: clocks made here, edges placed by the model
`timescale 1ns/1ps

module tb_logic;

  import echlo_pkg::*;

  localparam real REF_HALF = 5.0;
  localparam real FB_HIGH  = 1.5;
  localparam real PCLK_HALF = 15.0;

  logic        rst_n;
  logic        pclk = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        refclk = 1'b0, fbclk = 1'b0, cntclk = 1'b0, wdclk = 1'b0, updn = 1'b0;

  logic                  vco_en, force_vmid, force_low, force_high, cp_en, pfd_en, div_rst, gate_en;
  logic [BAND_BITS-1:0]  band;
  logic [ICODE_BITS-1:0] icode;
  logic [2:0]            pre_p_m1, p_m1;
  logic [1:0]            pre_s, s;
  logic                  locked, lor, cal_fail;

  echlo_logic dut (.*);

  // APB clock, 33.3 MHz: three fb periods a pclk period, so a write can land at any fb cycle
  always #(PCLK_HALF) pclk = ~pclk;

  // Delay from now to an absolute time given by the bench, never negative: a negative delay would be read as
  // an enormous one and stall its process. Each process first waits 1 ps, so that every value the bench wrote
  // in the same step has landed before it is read.
  function automatic real later(input real at);
    return at > $realtime ? at - $realtime : 0.0;
  endfunction

  // Reference
  // Runs on its own grid from ref_start; the bench can stop it after a rising edge (stuck high) or a falling
  // edge (stuck low), and restart it with a rising edge at ref_restart_at.
  real  ref_start = 10.0;
  real  ref_last_edge = 0.0;
  real  ref_restart_at = 0.0;
  logic ref_running = 1'b1;
  logic stop_high = 1'b0, stop_low = 1'b0;
  event ref_restart;
  logic ref_restart_trigger = 1'b0;

  always @(ref_restart_trigger) ->ref_restart;

  initial begin
    #(ref_start);
    forever begin
      refclk = 1'b1;
      ref_last_edge = $realtime;
      if (stop_high) begin
        ref_running = 1'b0;
        stop_high = 1'b0;
        @(ref_restart);
        #0.001;
        #(later(ref_restart_at - REF_HALF)) refclk = 1'b0;
        #(later(ref_restart_at));
      end else begin
        #(REF_HALF) refclk = 1'b0;
        ref_last_edge = $realtime;
        if (stop_low) begin
          ref_running = 1'b0;
          stop_low = 1'b0;
          @(ref_restart);
          #0.001;
          #(later(ref_restart_at));
        end else begin
          #(REF_HALF);
        end
      end
      ref_running = 1'b1;
    end
  end

  // lor_osc ring
  real wd_half = 1.111;
  real wd_phase = 0.0;

  initial begin
    #(wd_phase);
    forever #(wd_half) wdclk = ~wdclk;
  end

  // cntclk = f_vco / 8, from an exact running edge time so that rounding to the step never accumulates
  real  cnt_period = 0.0;
  real  cnt_next = 0.0;
  event cnt_kick;
  logic cnt_trigger = 1'b0;

  always @(cnt_trigger) ->cnt_kick;

  always begin
    if (cnt_period > 0.0) begin
      cnt_next = cnt_next + 0.5 * cnt_period;
      if (cnt_next < $realtime) cnt_next = $realtime;
      #(cnt_next - $realtime) cntclk = ~cntclk;
    end else begin
      cntclk = 1'b0;
      @(cnt_kick);
      cnt_next = $realtime;
    end
  end

  // fb edges at absolute times given by the bench, four slots for the edges of one window
  // Each trigger bit that the bench flips sends its slot's edge.
  real        fb_at0 = 0.0, fb_at1 = 0.0, fb_at2 = 0.0, fb_at3 = 0.0;
  logic [3:0] fb_trigger = '0;

  always @(fb_trigger[0]) begin #0.001; #(later(fb_at0)) fbclk = 1'b1; #(FB_HIGH) fbclk = 1'b0; end
  always @(fb_trigger[1]) begin #0.001; #(later(fb_at1)) fbclk = 1'b1; #(FB_HIGH) fbclk = 1'b0; end
  always @(fb_trigger[2]) begin #0.001; #(later(fb_at2)) fbclk = 1'b1; #(FB_HIGH) fbclk = 1'b0; end
  always @(fb_trigger[3]) begin #0.001; #(later(fb_at3)) fbclk = 1'b1; #(FB_HIGH) fbclk = 1'b0; end

  // UP or DN, high between two times given by the bench, in two slots taken in turn
  real  updn_on_a = 0.0, updn_off_a = 0.0, updn_on_b = 0.0, updn_off_b = 0.0;
  logic updn_trigger_a = 1'b0, updn_trigger_b = 1'b0;

  always @(updn_trigger_a) begin
    #0.001;
    #(later(updn_on_a)) updn = 1'b1;
    #(later(updn_off_a)) updn = 1'b0;
  end

  always @(updn_trigger_b) begin
    #0.001;
    #(later(updn_on_b)) updn = 1'b1;
    #(later(updn_off_b)) updn = 1'b0;
  end

  // fb edge log: time, y and residue after the edge, then what the edge consumed (frac, dither bit), the first
  // accumulator after it, and whether the modulator was out of reset at the edge
  integer      fb_log = 0;
  string       fb_log_name;
  logic        fb_log_flush = 1'b0;
  logic [19:0] consumed_frac;
  logic        consumed_dither, clocked;

  initial if ($value$plusargs("fb_log=%s", fb_log_name)) fb_log = $fopen(fb_log_name, "w");

  always @(fb_log_flush) if (fb_log != 0) $fflush(fb_log);

  always @(posedge fbclk) begin
    if (fb_log != 0) begin
      consumed_frac   = dut.feedback.frac;
      consumed_dither = dut.feedback.modulator.dither_bit;
      clocked         = dut.fb_rst_n;
      $fstrobe(fb_log, "%.4f %0d %0d %0d %0d %0d %0d", $realtime, dut.feedback.modulator.y,
               dut.feedback.modulator.residue, consumed_frac, consumed_dither,
               dut.feedback.modulator.residue1, clocked);
    end
  end

endmodule
