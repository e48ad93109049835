// MASH 1-1-1 modulator for the feedback divider.
//
// Three 20-bit accumulators in cascade turn the fraction into a carry stream whose mean is frac / 2^20 and
// whose error is shaped by (1 - z^-1)^3. Each stage adds the registered residue of the one before, so the
// carries of the first two stages are delayed to line up with the third before they are combined into y
// (-3 to +4). The divide ratio N = 25 + n_int + y is then split into the counter's codes, P = ceil(N / 4)
// and S = 4P - N, which are registered on the feedback clock for the counter to latch at its next load. The
// residue, -(1 - z^-1)^2 E3, is the sum of y - frac up to the y just registered, in units of 2^-20 VCO
// cycles: it is how far the fb edge after next sits from the ideal fractional divider, which parking needs.

module mash111 #(
  parameter logic [22:0] SEED = 23'h2D_5A3C
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              n_int,
  input  logic [19:0]       frac,
  input  logic              dither,
  output logic [2:0]        p_m1,
  output logic [1:0]        s,
  output logic signed [3:0] y,
  output logic signed [22:0] residue
);

  localparam int WIDTH = 20;

  // A zero seed would stall the LFSR, so it is replaced by one.
  localparam logic [22:0] LFSR_RESET = (SEED == 23'd0) ? 23'd1 : SEED;

  // Dither source
  // x^23 + x^18 + 1, maximal length (2^23 - 1 cycles, 84 ms at 100 MHz)
  logic [22:0] lfsr;
  logic        dither_bit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lfsr <= LFSR_RESET;
    else        lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
  end

  assign dither_bit = dither & lfsr[0];

  // Accumulators
  // The dither adds half an LSB to the mean (2^-21), far below a count of the divider.
  logic [WIDTH-1:0] residue1, residue2, residue3;
  logic             carry1, carry2, carry3;
  logic [WIDTH:0]   sum1, sum2, sum3;

  assign sum1 = {1'b0, residue1} + {1'b0, frac} + {{WIDTH{1'b0}}, dither_bit};
  assign sum2 = {1'b0, residue2} + {1'b0, residue1};
  assign sum3 = {1'b0, residue3} + {1'b0, residue2};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {carry1, residue1} <= '0;
      {carry2, residue2} <= '0;
      {carry3, residue3} <= '0;
    end else begin
      {carry1, residue1} <= sum1;
      {carry2, residue2} <= sum2;
      {carry3, residue3} <= sum3;
    end
  end

  // Carry alignment
  // Stage k sees the residue of stage k-1 one cycle late, so carry1 waits two cycles and carry2 one.
  logic carry1_z1, carry1_z2;
  logic carry2_z1, carry2_z2;
  logic carry3_z1, carry3_z2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {carry1_z1, carry1_z2} <= '0;
      {carry2_z1, carry2_z2} <= '0;
      {carry3_z1, carry3_z2} <= '0;
    end else begin
      {carry1_z1, carry1_z2} <= {carry1, carry1_z1};
      {carry2_z1, carry2_z2} <= {carry2, carry2_z1};
      {carry3_z1, carry3_z2} <= {carry3, carry3_z1};
    end
  end

  // Residue
  // sum(y - frac) = -(e3[n-1] - 2 e3[n-2] + e3[n-3]) with y registered at edge n, e3 = residue3 / 2^20
  logic [WIDTH-1:0] residue3_z1, residue3_z2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {residue3_z1, residue3_z2} <= '0;
      residue <= '0;
    end else begin
      {residue3_z1, residue3_z2} <= {residue3, residue3_z1};
      residue <= 23'(signed'({1'b0, residue3_z1, 1'b0}) - signed'({3'b000, residue3})
                     - signed'({3'b000, residue3_z2}));
    end
  end

  // Noise cancellation
  // y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3
  logic signed [3:0] y_next;

  always_comb begin
    y_next = signed'({3'b000, carry1_z2})
           + signed'({3'b000, carry2_z1}) - signed'({3'b000, carry2_z2})
           + signed'({3'b000, carry3}) - signed'({2'b00, carry3_z1, 1'b0}) + signed'({3'b000, carry3_z2});
  end

  // Counter codes
  // N = 22 to 30 gives P = 6 to 8 and S = 0 to 3.
  logic [4:0] n_next;
  logic [5:0] p_next;
  logic [1:0] s_next;

  always_comb begin
    n_next = 5'(6'sd25 + signed'({5'b00000, n_int}) + 6'(y_next));
    p_next = (6'(n_next) + 6'd3) >> 2;
    s_next = 2'((p_next << 2) - 6'(n_next));
  end

  // Output registers
  // Reset leaves a legal modulus, N = 26 (P = 7, S = 2).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      p_m1 <= 3'd6;
      s    <= 2'd2;
      y    <= 4'sd0;
    end else begin
      p_m1 <= 3'(p_next - 6'd1);
      s    <= s_next;
      y    <= y_next;
    end
  end

endmodule
