// Two-flop synchroniser into the clock's domain, with asynchronous reset
module echlo_sync #(
  parameter int   WIDTH = 1,
  parameter logic RESET = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {q, meta} <= {(2 * WIDTH){RESET}};
    else        {q, meta} <= {meta, d};
  end

endmodule
