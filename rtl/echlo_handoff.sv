// Multi-bit handoff into another clock domain through a hold register and a toggle.
//
// The source side copies its value into the hold register and flips the toggle, and it does nothing more until
// the toggle's acknowledge has come back, so the hold register never changes while the destination may read it.
// The destination takes the whole word on the edge after it sees the toggle move, so it never holds a mix of
// an old and a new value. A newer source value waiting behind a transfer goes across once the transfer ends.

module echlo_handoff #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             destination_clk,
  input  logic             destination_rst_n,
  output logic [WIDTH-1:0] destination_data,
  output logic             destination_update
);

  logic [WIDTH-1:0] hold;
  logic             toggle;
  logic             acknowledge;
  logic             toggle_seen;
  logic             destination_toggle;

  // Source side

  echlo_sync acknowledge_sync (
    .clk(source_clk), .rst_n(source_rst_n), .d(destination_toggle), .q(acknowledge)
  );

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      hold   <= RESET;
      toggle <= 1'b0;
    end else if (toggle == acknowledge && source_data != hold) begin
      hold   <= source_data;
      toggle <= ~toggle;
    end
  end

  // Destination side
  echlo_sync toggle_sync (
    .clk(destination_clk), .rst_n(destination_rst_n), .d(toggle), .q(toggle_seen)
  );

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      destination_toggle <= 1'b0;
      destination_data   <= RESET;
      destination_update <= 1'b0;
    end else begin
      destination_update <= toggle_seen != destination_toggle;
      if (toggle_seen != destination_toggle) begin
        destination_toggle <= toggle_seen;
        destination_data   <= hold;
      end
    end
  end

endmodule
