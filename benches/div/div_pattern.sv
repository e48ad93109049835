// Divide-ratio pattern for the div bench, run by ngspice d_cosim under Icarus
`timescale 1ns/1fs

// A new N_inst on every fb edge, held in reset at the modulator's reset code (26). The eleven codes hold
// every N_inst from 22 to 30 and both directions of the steps 22 <-> 30 and 23 <-> 29.
// One input vector and one output vector: d_cosim maps its first node to the vector's MSB.
module div_pattern #(
  parameter LOG = "div_pattern.log"
) (
  input  wire [1:0] digital_in,   // fb, rst_n
  output wire [4:0] digital_out   // p_m1[2:0], s[1:0], inverted for the kit inverters after them
);

  localparam int LENGTH = 11;

  wire fb = digital_in[1];
  wire rst_n = digital_in[0];

  logic [3:0] index;
  logic [4:0] codes;

  // {P - 1, S} for N_inst = 4P - S
  always_comb begin
    case (index)
      4'd0:    codes = {3'd6, 2'd2};  // 26
      4'd1:    codes = {3'd5, 2'd2};  // 22
      4'd2:    codes = {3'd7, 2'd2};  // 30
      4'd3:    codes = {3'd5, 2'd2};  // 22
      4'd4:    codes = {3'd7, 2'd3};  // 29
      4'd5:    codes = {3'd5, 2'd1};  // 23
      4'd6:    codes = {3'd7, 2'd3};  // 29
      4'd7:    codes = {3'd5, 2'd0};  // 24
      4'd8:    codes = {3'd6, 2'd3};  // 25
      4'd9:    codes = {3'd6, 2'd1};  // 27
      default: codes = {3'd6, 2'd0};  // 28
    endcase
  end

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) index <= 4'd0;
    else if (index == LENGTH - 1) index <= 4'd0;
    else index <= index + 4'd1;
  end

  assign digital_out = ~codes;

  // Edge log: the codes presented after each edge, read at the edge's own time
  integer log_file;

  initial begin
    log_file = $fopen(LOG, "w");
    if (log_file == 0) $fatal(1, "div_pattern: cannot open %s", LOG);
    $fdisplay(log_file, "# fb_time_ns index p_m1 s");
    $fflush(log_file);
  end

  always @(posedge fb) begin
    if (rst_n) $fstrobe(log_file, "%.6f %0d %0d %0d", $realtime, index, codes[4:2], codes[1:0]);
  end

  always @(negedge fb) $fflush(log_file);

endmodule
