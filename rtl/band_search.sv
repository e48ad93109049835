// Band search and gain calibration.
//
// With vctrl forced to vmid, five trials count cntclk (f_vco / 8) over SEARCH_WINDOW reference periods and set
// the band bits from the top, keeping a bit while the count still reaches the target, since a higher code is a
// lower frequency; one more count at the last trial's neighbour brackets the target and the nearer band is
// taken. Two GAIN_WINDOW counts at vmid - 0.2 V and vmid + 0.2 V then give K_vco, the pump code whose I_cp
// times that gain lies nearest the design product, and whether the band reaches the target inside the control
// range; fail is raised when it does not.

module band_search
  import echlo_pkg::*;
(
  input  logic                      clk,              // refclk
  input  logic                      rst_n,
  input  logic                      cntclk,
  input  logic                      count_rst_n,      // raw asynchronous reset for the cntclk side

  input  logic                      start,
  input  logic                      cold,
  input  logic                      cancel,
  input  logic [TARGET_WIDTH-1:0]   target,          // 2^-TARGET_FRAC counts
  input  logic                      band_override,
  input  logic [BAND_BITS-1:0]      band_value,
  input  logic                      icode_override,
  input  logic [ICODE_BITS-1:0]     icode_value,

  output logic                      busy,
  output logic                      done,
  output logic                      fail,
  output logic [BAND_BITS-1:0]      band,
  output logic [ICODE_BITS-1:0]     icode,
  output logic [COUNT_BITS-1:0]     band_count,
  output logic                      force_vmid,
  output logic                      force_low,
  output logic                      force_high
);

  localparam int TIMER_WIDTH = $clog2(VCO_WAIT + 1);
  localparam int READ_WAIT   = 3;
  localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;

  // Counter on cntclk
  // The reference side clears the count through the counter's reset, so a dead oscillator reads 0, and
  // opens the window with a level that crosses a two-flop synchroniser at both of its edges alike. The count
  // is read once the window has been shut for READ_WAIT reference periods, when it no longer moves.
  logic                  count_enable, count_clear;
  logic                  count_domain_rst_n;
  logic                  enable_meta, enable_seen;
  logic [COUNT_BITS-1:0] count;

  echlo_reset_sync count_reset (.clk(cntclk), .rst_n(count_rst_n & ~count_clear), .rst_n_out(count_domain_rst_n));

  always_ff @(posedge cntclk or negedge count_domain_rst_n) begin
    if (!count_domain_rst_n) begin
      {enable_seen, enable_meta} <= 2'b00;
      count <= '0;
    end else begin
      {enable_seen, enable_meta} <= {enable_meta, count_enable};
      if (enable_seen && count != COUNT_FULL) count <= count + 1'b1;
    end
  end

  // Sequence
  typedef enum logic [3:0] {
    IDLE, SETTLE, GAP, WINDOW, READ, DECIDE, GAIN, REACH, RELEASE, FINISH
  } state_t;

  typedef enum logic [1:0] {TRIAL, NEIGHBOUR, LOW, HIGH} measure_t;

  state_t                  state;
  measure_t                measure;
  logic [TIMER_WIDTH-1:0]  timer;
  logic [BAND_BITS-1:0]    prefix;
  logic [2:0]              bit_index;
  logic [BAND_BITS-1:0]    trial_band;
  logic [COUNT_BITS-1:0]   trial_count;
  logic [COUNT_BITS-1:0]   count_low, count_high;
  logic [ICODE_BITS:0]     code_index;
  logic                    reach;

  function automatic logic [COUNT_BITS+TARGET_FRAC:0] distance(input logic [COUNT_BITS-1:0] value,
                                                               input logic [TARGET_WIDTH-1:0] aim);
    logic signed [COUNT_BITS+TARGET_FRAC+1:0] difference;
    difference = signed'({2'b00, value, {TARGET_FRAC{1'b0}}}) - signed'((COUNT_BITS + TARGET_FRAC + 2)'(aim));
    return (COUNT_BITS + TARGET_FRAC + 1)'(difference < 0 ? -difference : difference);
  endfunction

  logic kept;
  assign kept = {count, {TARGET_FRAC{1'b0}}} >= (COUNT_BITS + TARGET_FRAC)'(target);

  // Gain code: |(ICP_OFFSET + i) (high - low) 2^GAIN_FRAC - GAIN_TARGET| at its least, i from 0 up
  localparam int PRODUCT_WIDTH = COUNT_BITS + GAIN_FRAC + ICODE_BITS + 4;
  logic signed [PRODUCT_WIDTH-1:0] difference, product, product_error, best_error;

  assign difference    = PRODUCT_WIDTH'(signed'({1'b0, count_high}) - signed'({1'b0, count_low}));
  assign product_error = product > PRODUCT_WIDTH'(GAIN_TARGET) ? product - PRODUCT_WIDTH'(GAIN_TARGET)
                                                               : PRODUCT_WIDTH'(GAIN_TARGET) - product;

  // Reach: the target between the straight-line frequencies at the control range's ends
  localparam int REACH_WIDTH = COUNT_BITS + TARGET_WIDTH + 16;
  localparam int AIM_SCALE = 2 * GAIN_STEP_MV * (GAIN_WINDOW / SEARCH_WINDOW);
  logic signed [REACH_WIDTH-1:0] middle, aim, span_low, span_high;
  logic signed [REACH_WIDTH-1:0] low_wide, high_wide, target_wide;

  assign low_wide    = REACH_WIDTH'(count_low);
  assign high_wide   = REACH_WIDTH'(count_high);
  assign target_wide = REACH_WIDTH'(target);
  assign middle      = ((low_wide + high_wide) * REACH_WIDTH'(GAIN_STEP_MV)) <<< TARGET_FRAC;
  assign aim         = target_wide * REACH_WIDTH'(AIM_SCALE);
  assign span_low    = (REACH_WIDTH'(difference) * REACH_WIDTH'(RANGE_LOW_MV)) <<< TARGET_FRAC;
  assign span_high   = (REACH_WIDTH'(difference) * REACH_WIDTH'(RANGE_HIGH_MV)) <<< TARGET_FRAC;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      measure      <= TRIAL;
      timer        <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      band         <= BAND_BITS'(1 << (BAND_BITS - 1));
      icode        <= ICODE_BITS'(13);
      band_count   <= '0;
      force_vmid   <= 1'b0;
      force_low    <= 1'b0;
      force_high   <= 1'b0;
      count_enable <= 1'b0;
      count_clear  <= 1'b1;
      prefix       <= '0;
      bit_index    <= '0;
      trial_band   <= '0;
      trial_count  <= '0;
      count_low    <= '0;
      count_high   <= '0;
      code_index   <= '0;
      product      <= '0;
      best_error   <= '0;
      reach        <= 1'b0;
    end else if (cancel) begin
      state        <= IDLE;
      busy         <= 1'b0;
      done         <= 1'b0;
      force_vmid   <= 1'b0;
      force_low    <= 1'b0;
      force_high   <= 1'b0;
      count_enable <= 1'b0;
      count_clear  <= 1'b1;
    end else begin
      done <= 1'b0;
      if (timer != '0) timer <= timer - 1'b1;

      case (state)
        IDLE: if (start) begin
          state      <= SETTLE;
          busy       <= 1'b1;
          fail       <= 1'b0;
          force_vmid <= 1'b1;
          timer      <= cold ? TIMER_WIDTH'(VCO_WAIT) : TIMER_WIDTH'(FORCE_SETTLE);
        end

        SETTLE: if (timer == '0) begin
          if (band_override) begin
            band <= band_value;
            state <= DECIDE;
            measure <= NEIGHBOUR;
          end else begin
            prefix    <= '0;
            bit_index <= 3'(BAND_BITS - 1);
            band      <= BAND_BITS'(1 << (BAND_BITS - 1));
            measure   <= TRIAL;
            state     <= GAP;
            timer     <= TIMER_WIDTH'(COUNT_GAP);
          end
        end

        // One count: clear, settle, window, read
        GAP: begin
          count_clear <= timer > TIMER_WIDTH'(1);
          if (timer == '0) begin
            state        <= WINDOW;
            count_enable <= 1'b1;
            timer        <= (measure == LOW || measure == HIGH) ? TIMER_WIDTH'(GAIN_WINDOW - 1)
                                                                : TIMER_WIDTH'(SEARCH_WINDOW - 1);
          end
        end

        WINDOW: if (timer == '0) begin
          state        <= READ;
          count_enable <= 1'b0;
          timer        <= TIMER_WIDTH'(READ_WAIT);
        end

        READ: if (timer == '0) state <= DECIDE;

        DECIDE: begin
          state <= GAP;
          timer <= TIMER_WIDTH'(COUNT_GAP);
          case (measure)
            TRIAL: begin
              trial_band  <= band;
              trial_count <= count;
              if (bit_index != '0) begin
                band      <= (kept ? band : prefix) | BAND_BITS'(1 << (bit_index - 1'b1));
                prefix    <= kept ? band : prefix;
                bit_index <= bit_index - 1'b1;
              end else begin
                measure <= NEIGHBOUR;
                if (kept) band <= band == BAND_BITS'(BAND_MAX) ? band : band + 1'b1;
                else      band <= band == '0 ? band : band - 1'b1;
              end
            end

            NEIGHBOUR: begin
              // With the band overridden, this branch is entered without a count.
              if (!band_override) begin
                if (band > trial_band ? distance(count, target) < distance(trial_count, target)
                                      : distance(count, target) <= distance(trial_count, target)) begin
                  band_count <= count;
                end else begin
                  band       <= trial_band;
                  band_count <= trial_count;
                end
              end
              if (icode_override) begin
                icode <= icode_value;
                state <= FINISH;
              end else begin
                measure    <= LOW;
                force_vmid <= 1'b0;
                force_low  <= 1'b1;
                timer      <= TIMER_WIDTH'(FORCE_SETTLE);
              end
            end

            LOW: begin
              count_low  <= count;
              measure    <= HIGH;
              force_low  <= 1'b0;
              force_high <= 1'b1;
              timer      <= TIMER_WIDTH'(FORCE_SETTLE);
            end

            default: begin
              count_high <= count;
              force_high <= 1'b0;
              force_vmid <= 1'b1;
              state      <= GAIN;
              code_index <= '0;
              timer      <= '0;
            end
          endcase
        end

        // Gain code, one candidate a cycle
        GAIN: begin
          if (code_index == '0) begin
            product    <= difference * PRODUCT_WIDTH'(ICP_OFFSET << GAIN_FRAC);
            code_index <= code_index + 1'b1;
          end else begin
            if (code_index == (ICODE_BITS + 1)'(1) || product_error < best_error) begin
              icode      <= ICODE_BITS'(code_index - 1'b1);
              best_error <= product_error;
            end
            product <= product + (difference <<< GAIN_FRAC);
            if (code_index == (ICODE_BITS + 1)'(ICODE_MAX + 1)) state <= REACH;
            else code_index <= code_index + 1'b1;
          end
        end

        REACH: begin
          reach <= middle - span_low <= aim && aim <= middle + span_high;
          state <= RELEASE;
          timer <= TIMER_WIDTH'(RELEASE_WAIT);
        end

        RELEASE: if (timer == '0) begin
          fail  <= !reach;
          state <= FINISH;
        end

        default: begin
          state      <= IDLE;
          busy       <= 1'b0;
          done       <= 1'b1;
          force_vmid <= 1'b0;
        end
      endcase
    end
  end

endmodule
