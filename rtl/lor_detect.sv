// Loss-of-reference detector on the lor_osc ring's clock (wdclk).
//
// A flop in the reference domain toggles at every reference edge; here it passes a two-flop synchroniser, and a
// run of quiet samples longer than the longest gap that a running reference leaves raises lor. That gap is one
// reference period, 1.5 to 4.5 ring cycles over the ring's corners, too wide a spread for one fixed count, so
// the threshold comes from the ring itself: the ring cycles of LOR_CAL_CHANGES toggle changes, plus a margin,
// in reference periods, plus one. lor falls once the reference has toggled LOR_RETURN_CHANGES times and the
// sequencer has acknowledged it. Until the toggle first moves after reset, which takes the reference domain's
// own reset synchroniser, only a full quiet count flags.

module lor_detect
  import echlo_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic reference_toggle,
  input  logic acknowledge,
  output logic lor
);

  localparam int QUIET_WIDTH  = 4;
  localparam int SPAN_WIDTH   = 7;
  localparam int CHANGE_WIDTH = $clog2(LOR_CAL_CHANGES);
  localparam int RETURN_WIDTH = $clog2(LOR_RETURN_CHANGES + 1);
  localparam logic [QUIET_WIDTH-1:0] QUIET_FULL = '1;
  localparam logic [SPAN_WIDTH-1:0]  SPAN_FULL  = '1;

  // Toggle in, and the sequencer's acknowledge
  logic toggle_meta, toggle_now, toggle_last;
  logic acknowledged;
  logic change;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {toggle_last, toggle_now, toggle_meta} <= 3'b000;
    else        {toggle_last, toggle_now, toggle_meta} <= {toggle_now, toggle_meta, reference_toggle};
  end

  assign change = toggle_now ^ toggle_last;

  echlo_sync acknowledge_sync (.clk(clk), .rst_n(rst_n), .d(acknowledge), .q(acknowledged));

  // Quiet run and the flag
  logic [QUIET_WIDTH-1:0]  quiet;
  logic [QUIET_WIDTH-1:0]  threshold;
  logic [RETURN_WIDTH-1:0] returned;
  logic                    running;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet    <= '0;
      lor      <= 1'b0;
      returned <= '0;
      running  <= 1'b0;
    end else begin
      if (change)                quiet <= '0;
      else if (quiet != QUIET_FULL) quiet <= quiet + 1'b1;

      if (!lor) returned <= '0;
      else if (change && returned != RETURN_WIDTH'(LOR_RETURN_CHANGES)) returned <= returned + 1'b1;

      if (change) running <= 1'b1;

      if (!lor && !change && {1'b0, quiet} + 1'b1 >= {1'b0, running ? threshold : QUIET_FULL})
        lor <= 1'b1;
      else if (lor && acknowledged && returned == RETURN_WIDTH'(LOR_RETURN_CHANGES))
        lor <= 1'b0;
    end
  end

  // Threshold from the ring's period
  // A window opens at a toggle change and closes LOR_CAL_CHANGES changes later. Windows that saw lor, or whose
  // span ran out, are thrown away.
  logic                    opened;
  logic [CHANGE_WIDTH-1:0] changes;
  logic [SPAN_WIDTH-1:0]   span;
  logic [SPAN_WIDTH:0]     span_periods;

  assign span_periods = ({1'b0, span} + (SPAN_WIDTH + 1)'(LOR_CAL_MARGIN)) / (SPAN_WIDTH + 1)'(LOR_CAL_CHANGES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      opened    <= 1'b0;
      changes   <= '0;
      span      <= '0;
      threshold <= QUIET_WIDTH'(LOR_QUIET_DEFAULT);
    end else if (lor) begin
      opened  <= 1'b0;
      changes <= '0;
      span    <= '0;
    end else if (change && !opened) begin
      opened  <= 1'b1;
      changes <= '0;
      span    <= SPAN_WIDTH'(1);
    end else if (change && changes == CHANGE_WIDTH'(LOR_CAL_CHANGES - 1)) begin
      if (span != SPAN_FULL) threshold <= QUIET_WIDTH'(span_periods + 1'b1);
      changes <= '0;
      span    <= SPAN_WIDTH'(1);
    end else begin
      if (change)            changes <= changes + 1'b1;
      if (span != SPAN_FULL) span    <= span + 1'b1;
    end
  end

endmodule
