// Lock detector on the reference clock.
//
// UP or DN is sampled at each falling edge of the reference, where both are low in lock, through a two-flop
// synchroniser. Lock is declared after LOCK_SAMPLES clean samples in a row, or WAKE_LOCK_SAMPLES after a wake,
// and dropped when UNLOCK_SLIPS of the last UNLOCK_WINDOW samples are dirty, so a single late edge does not.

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

  // Clean run and slip window
  logic [COUNT_WIDTH-1:0]   clean;
  logic [UNLOCK_WINDOW-2:0] window;
  logic [UNLOCK_WINDOW-1:0] window_next;
  logic [COUNT_WIDTH-1:0]   needed;

  assign window_next = {window, dirty};
  assign needed      = wake ? COUNT_WIDTH'(WAKE_LOCK_SAMPLES) : COUNT_WIDTH'(LOCK_SAMPLES);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean  <= '0;
      window <= '0;
      locked <= 1'b0;
    end else if (!enable) begin
      clean  <= '0;
      window <= '0;
      locked <= 1'b0;
    end else if (locked) begin
      window <= window_next[UNLOCK_WINDOW-2:0];
      if ($countones(window_next) >= UNLOCK_SLIPS) begin
        locked <= 1'b0;
        clean  <= '0;
      end
    end else begin
      window <= '0;
      clean  <= dirty ? '0 : clean + 1'b1;
      locked <= !dirty && clean + 1'b1 >= needed;
    end
  end

endmodule
