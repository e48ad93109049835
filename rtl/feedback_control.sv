// Feedback-clock domain: the modulator, parking and the first count after a wake.
//
// N arrives here whole on an fb edge and drives mash111. After a park request, and GATE_WAIT_FB periods for the
// output gate to close, the oscillator is parked at the first fb edge whose residue, with the lock lag added,
// lies within T_vco / 8 of a whole VCO cycle, or at the PARK_LIMIT-th edge. Every edge registers the first
// count that a restart from that edge needs, FIRST_COUNT_BASE + n_int + round(frac + residue + lag), so the
// codes held when fb stops are the ones the wake uses. Clearing standby resets the park unit at once.

module feedback_control
  import echlo_pkg::*;
(
  input  logic         clk,              // fbclk
  input  logic         rst_n,
  input  logic         park_rst_n,       // low while standby is clear
  input  logic [21:0]  n_word,           // {dither, n_int, frac}, changed on an fb edge
  input  logic         park_request,     // from the reference domain

  output logic [2:0]   p_m1,
  output logic [1:0]   s,
  output logic         park,
  output logic [2:0]   pre_p_m1,
  output logic [1:0]   pre_s
);

  localparam int TOTAL_WIDTH = FRAC_BITS + 6;

  logic                 dither, n_int;
  logic [FRAC_BITS-1:0] frac;

  assign {dither, n_int, frac} = n_word;

  // Modulator
  logic signed [22:0] residue;

  mash111 modulator (
    .clk(clk), .rst_n(rst_n), .n_int(n_int), .frac(frac), .dither(dither),
    .p_m1(p_m1), .s(s),
    /* verilator lint_off PINCONNECTEMPTY */
    .y(),
    /* verilator lint_on PINCONNECTEMPTY */
    .residue(residue)
  );

  // Lock lag, LAG_PERCENT of N in units of 2^-FRAC_BITS VCO cycles
  localparam int LAG_PRODUCT_WIDTH = N_WIDTH + LAG_SHIFT;
  logic [N_WIDTH-1:0]           n_fixed;
  logic [LAG_PRODUCT_WIDTH-1:0] lag_product;
  logic [N_WIDTH-1:0]           lag;

  assign n_fixed     = (N_WIDTH'(N_BASE) + N_WIDTH'(n_int)) << FRAC_BITS | N_WIDTH'(frac);
  assign lag_product = LAG_PRODUCT_WIDTH'(n_fixed) * LAG_PRODUCT_WIDTH'(LAG_NUMBER);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lag <= '0;
    else        lag <= N_WIDTH'(lag_product >> LAG_SHIFT);
  end

  // Restart point: frac + residue + lag, the fb edge after next against whole VCO cycles
  logic signed [TOTAL_WIDTH-1:0] total;
  logic [FRAC_BITS-1:0]          fraction;
  logic                          near_whole;
  logic signed [TOTAL_WIDTH-1:0] count;
  logic [5:0]                    first_count;
  logic [3:0]                    first_p;

  assign total      = TOTAL_WIDTH'(frac) + TOTAL_WIDTH'(residue) + TOTAL_WIDTH'(lag);
  assign fraction   = total[FRAC_BITS-1:0];
  assign near_whole = fraction <= FRAC_BITS'(PARK_TOLERANCE)
                      || fraction >= FRAC_BITS'((1 << FRAC_BITS) - PARK_TOLERANCE);

  assign count       = ((total + TOTAL_WIDTH'(1 << (FRAC_BITS - 1))) >>> FRAC_BITS)
                      + TOTAL_WIDTH'(FIRST_COUNT_BASE) + TOTAL_WIDTH'(n_int);
  assign first_count = count < TOTAL_WIDTH'(FIRST_COUNT_MIN) ? 6'(FIRST_COUNT_MIN)
                     : count > TOTAL_WIDTH'(FIRST_COUNT_MAX) ? 6'(FIRST_COUNT_MAX) : 6'(count);
  assign first_p     = 4'((first_count + 6'd3) >> 2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre_p_m1 <= 3'd6;
      pre_s    <= 2'd2;
    end else begin
      pre_p_m1 <= 3'(first_p - 4'd1);
      pre_s    <= 2'({first_p, 2'b00} - first_count);
    end
  end

  // Park unit
  localparam int WAIT_WIDTH = $clog2(GATE_WAIT_FB + PARK_LIMIT + 1);
  logic                  requested;
  logic                  seeking;
  logic [WAIT_WIDTH-1:0] edges;

  echlo_sync request_sync (.clk(clk), .rst_n(park_rst_n), .d(park_request), .q(requested));

  always_ff @(posedge clk or negedge park_rst_n) begin
    if (!park_rst_n) begin
      seeking <= 1'b0;
      edges   <= '0;
      park    <= 1'b0;
    end else if (requested && !park) begin
      seeking <= 1'b1;
      if (seeking) edges <= edges + 1'b1;
      if (seeking && edges >= WAIT_WIDTH'(GATE_WAIT_FB)
          && (near_whole || edges == WAIT_WIDTH'(GATE_WAIT_FB + PARK_LIMIT - 1)))
        park <= 1'b1;
    end
  end

endmodule
