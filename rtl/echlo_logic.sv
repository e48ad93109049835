// Echlo logic: registers, sequencer, band search, lock and loss-of-reference detection, modulator and parking.
//
// Each clock domain has its own reset synchroniser, asserted at once and released on the domain's own clock,
// so the feedback and count domains come out of reset only when the oscillator runs. Loss of reference acts
// on the pump and the output gate straight from the lor flip-flop, because the sequencer's own clock is gone.

module echlo_logic
  import echlo_pkg::*;
(
  input  logic                  rst_n,

  // APB3
  input  logic                  pclk,
  input  logic                  psel,
  input  logic                  penable,
  input  logic                  pwrite,
  input  logic [7:0]            paddr,
  input  logic [31:0]           pwdata,
  output logic [31:0]           prdata,
  output logic                  pready,
  output logic                  pslverr,

  // Clocks and the PFD
  input  logic                  refclk,
  input  logic                  fbclk,
  input  logic                  cntclk,
  input  logic                  wdclk,
  input  logic                  updn,

  // Oscillator, pump, PFD, dividers and gate
  output logic                  vco_en,
  output logic [BAND_BITS-1:0]  band,
  output logic                  force_vmid,
  output logic                  force_low,
  output logic                  force_high,
  output logic                  cp_en,
  output logic [ICODE_BITS-1:0] icode,
  output logic                  pfd_en,
  output logic                  div_rst,
  output logic [2:0]            pre_p_m1,
  output logic [1:0]            pre_s,
  output logic [2:0]            p_m1,
  output logic [1:0]            s,
  output logic                  gate_en,

  // Status
  output logic                  locked,
  output logic                  lor,
  output logic                  cal_fail
);

  // Resets
  logic pclk_rst_n, ref_rst_n, fb_rst_n, wd_rst_n, park_rst_n;
  logic standby;

  echlo_reset_sync pclk_reset (.clk(pclk),   .rst_n(rst_n),           .rst_n_out(pclk_rst_n));
  echlo_reset_sync ref_reset  (.clk(refclk), .rst_n(rst_n),           .rst_n_out(ref_rst_n));
  echlo_reset_sync fb_reset   (.clk(fbclk),  .rst_n(rst_n),           .rst_n_out(fb_rst_n));
  echlo_reset_sync wd_reset   (.clk(wdclk),  .rst_n(rst_n),           .rst_n_out(wd_rst_n));
  echlo_reset_sync park_reset (.clk(fbclk),  .rst_n(rst_n & standby), .rst_n_out(park_rst_n));

  // Registers
  logic [21:0] n_word;
  logic [11:0] override_word;
  logic        cal_valid, park;
  logic [9:0]  calibration;

  regs registers (
    .pclk(pclk), .rst_n(pclk_rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .n_word(n_word), .standby(standby), .override_word(override_word),
    .locked(locked), .lor(lor), .cal_fail(cal_fail), .cal_valid(cal_valid), .parked(park),
    .calibration(calibration)
  );

  // Handoffs into the reference and feedback domains
  localparam logic [21:0] N_RESET = {1'b1, 1'b1, 20'd0};
  logic [20:0] n_reference;
  logic [21:0] n_feedback;
  logic [11:0] overrides;
  logic        n_update;

  echlo_handoff #(.WIDTH(21), .RESET(N_RESET[20:0])) n_to_reference (
    .source_clk(pclk), .source_rst_n(pclk_rst_n), .source_data(n_word[20:0]),
    .destination_clk(refclk), .destination_rst_n(ref_rst_n), .destination_data(n_reference),
    .destination_update(n_update)
  );

  echlo_handoff #(.WIDTH(22), .RESET(N_RESET)) n_to_feedback (
    .source_clk(pclk), .source_rst_n(pclk_rst_n), .source_data(n_word),
    .destination_clk(fbclk), .destination_rst_n(fb_rst_n), .destination_data(n_feedback),
    /* verilator lint_off PINCONNECTEMPTY */
    .destination_update()
    /* verilator lint_on PINCONNECTEMPTY */
  );

  echlo_handoff #(.WIDTH(12)) overrides_to_reference (
    .source_clk(pclk), .source_rst_n(pclk_rst_n), .source_data(override_word),
    .destination_clk(refclk), .destination_rst_n(ref_rst_n), .destination_data(overrides),
    /* verilator lint_off PINCONNECTEMPTY */
    .destination_update()
    /* verilator lint_on PINCONNECTEMPTY */
  );

  // Target count of the search window
  logic [N_WIDTH-1:0]      n_fixed;
  logic [TARGET_WIDTH-1:0] target;

  assign n_fixed = (N_WIDTH'(N_BASE) + N_WIDTH'(n_reference[20])) << FRAC_BITS | N_WIDTH'(n_reference[19:0]);
  assign target  = TARGET_WIDTH'(n_fixed >> TARGET_SHIFT);

  // Reference domain
  logic                  standby_seen, lor_seen, park_seen;
  logic                  search_start, search_cold, search_cancel, search_done, search_fail, retune;
  logic [COUNT_BITS-1:0] count_mid;
  logic                  vco_on, divider_hold, run, lock_enable, lock_wake, gate, park_request, lor_acknowledge;
  logic                  reference_toggle;

  echlo_sync #(.WIDTH(3)) reference_sync (
    .clk(refclk), .rst_n(ref_rst_n), .d({park, lor, standby}), .q({park_seen, lor_seen, standby_seen})
  );

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) reference_toggle <= 1'b0;
    else            reference_toggle <= ~reference_toggle;
  end

  seq sequencer (
    .clk(refclk), .rst_n(ref_rst_n), .standby(standby_seen), .lor(lor_seen), .parked(park_seen),
    .locked(locked), .n_update(n_update), .target(target),
    .search_start(search_start), .search_cold(search_cold), .search_cancel(search_cancel),
    .search_done(search_done), .search_fail(search_fail), .count_mid(count_mid), .retune(retune),
    .vco_on(vco_on), .divider_hold(divider_hold), .run(run), .lock_enable(lock_enable), .lock_wake(lock_wake),
    .gate(gate), .park_request(park_request), .lor_acknowledge(lor_acknowledge), .cal_valid(cal_valid),
    .cal_fail(cal_fail)
  );

  band_search search (
    .clk(refclk), .rst_n(ref_rst_n), .cntclk(cntclk), .count_rst_n(rst_n),
    .start(search_start), .cold(search_cold), .cancel(search_cancel), .retune(retune), .target(target),
    .band_override(overrides[5]), .band_value(overrides[4:0]),
    .icode_override(overrides[11]), .icode_value(overrides[10:6]),
    /* verilator lint_off PINCONNECTEMPTY */
    .busy(),
    /* verilator lint_on PINCONNECTEMPTY */
    .done(search_done), .fail(search_fail), .band(band), .icode(icode), .count_mid(count_mid),
    .force_vmid(force_vmid), .force_low(force_low), .force_high(force_high)
  );

  // Band and pump code back to the registers
  echlo_handoff #(.WIDTH(10)) calibration_to_registers (
    .source_clk(refclk), .source_rst_n(ref_rst_n), .source_data({icode, band}),
    .destination_clk(pclk), .destination_rst_n(pclk_rst_n), .destination_data(calibration),
    /* verilator lint_off PINCONNECTEMPTY */
    .destination_update()
    /* verilator lint_on PINCONNECTEMPTY */
  );

  lock_detect lock (
    .clk(refclk), .rst_n(ref_rst_n), .enable(lock_enable), .wake(lock_wake), .updn(updn), .locked(locked)
  );

  // PFD and pump start on a falling edge of the reference.
  logic run_falling;

  always_ff @(negedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) run_falling <= 1'b0;
    else            run_falling <= run;
  end

  // Loss of reference on the ring's clock
  lor_detect loss (
    .clk(wdclk), .rst_n(wd_rst_n), .reference_toggle(reference_toggle), .acknowledge(lor_acknowledge), .lor(lor)
  );

  // Feedback domain
  feedback_control feedback (
    .clk(fbclk), .rst_n(fb_rst_n), .park_rst_n(park_rst_n), .n_word(n_feedback), .park_request(park_request),
    .p_m1(p_m1), .s(s), .park(park), .pre_p_m1(pre_p_m1), .pre_s(pre_s)
  );

  // Outputs
  // Each is a flip-flop, or flip-flops of other domains gated together, and every one of them turns off.
  assign vco_en  = vco_on & ~park;
  assign div_rst = divider_hold | park;
  assign cp_en   = run_falling & ~park & ~lor;
  assign pfd_en  = run_falling & ~park;
  assign gate_en = gate & ~lor;

endmodule
