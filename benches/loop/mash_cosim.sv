// mash111 as an ngspice d_cosim model, with an edge log
`timescale 1ns/1fs

// One input vector and one output vector: d_cosim maps its first node to the vector's MSB.
module mash_cosim #(
  parameter int          FRAC   = 367002,
  parameter bit          N_INT  = 1'b0,
  parameter bit          DITHER = 1'b0,
  parameter logic [22:0] SEED   = 23'h2D_5A3C,
  parameter              LOG    = "mash_cosim.log"
) (
  input  wire [1:0] digital_in,   // fb, rst_n
  output wire [4:0] digital_out   // p_m1[2:0], s[1:0]
);

  wire               fb = digital_in[1];
  wire               rst_n = digital_in[0];
  wire [2:0]         p_m1;
  wire [1:0]         s;
  wire signed [3:0]  y;

  mash111 #(.SEED(SEED)) modulator (
    .clk(fb), .rst_n(rst_n), .n_int(N_INT), .frac(FRAC[19:0]), .dither(DITHER),
    .p_m1(p_m1), .s(s), .y(y)
  );

  assign digital_out = {p_m1, s};

  // Edge log
  // $fstrobe reads the outputs after this edge's register updates, at the edge's own time. Edges in reset
  // clock nothing and are not logged (the counter then gets P = 7, S = 2).
  integer log_file;

  initial begin
    log_file = $fopen(LOG, "w");
    if (log_file == 0) $fatal(1, "mash_cosim: cannot open %s", LOG);
    $fdisplay(log_file, "# fb_time_ns y p_m1 s");
    $fflush(log_file);
  end

  always @(posedge fb) begin
    if (rst_n) $fstrobe(log_file, "%.6f %0d %0d %0d", $realtime, y, p_m1, s);
  end

  // The previous edge's line is flushed on each falling edge, so the log is whole when ngspice stops.
  always @(negedge fb) $fflush(log_file);

endmodule
