// Lock detector on the reference clock.
//
// UP or DN is sampled at each falling edge of the reference, where both are low in lock, through a two-flop
// synchroniser. Lock is declared after LOCK_SAMPLES clean samples in a row, or WAKE_LOCK_SAMPLES after a wake,
// and dropped at the first dirty sample. In lock the pulses end within a few ns of the rising edge, so a pulse
// still high at the falling edge means fb is over half a period off: a slip, which a tristate PFD shows once.

module lock_detect
  import echlo_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic wake,
  input  logic updn,
  output logic locked
);

  localparam int COUNT_WIDTH = $clog2(LOCK_SAMPLES + 1);

  // Sampling at the falling edge
  logic updn_meta, dirty;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) {dirty, updn_meta} <= 2'b00;
    else        {dirty, updn_meta} <= {updn_meta, updn};
  end

  // Clean run
  logic [COUNT_WIDTH-1:0] clean;
  logic [COUNT_WIDTH-1:0] needed;

  assign needed = wake ? COUNT_WIDTH'(WAKE_LOCK_SAMPLES) : COUNT_WIDTH'(LOCK_SAMPLES);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean  <= '0;
      locked <= 1'b0;
    end else if (!enable || dirty) begin
      clean  <= '0;
      locked <= 1'b0;
    end else if (!locked) begin
      clean  <= clean + 1'b1;
      locked <= clean + 1'b1 >= needed;
    end
  end

endmodule
