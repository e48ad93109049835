// Band search and gain calibration.
//
// With vctrl forced to vmid, five trials count cntclk (f_vco / 8) over SEARCH_WINDOW reference periods and set
// the band bits from the top, keeping a bit while the count still reaches the target, since a higher code is a
// lower frequency; one more count at the last trial's neighbour brackets the target and the nearer band is
// taken. Three GAIN_WINDOW counts follow, at vmid (no new settle) and at vmid -+ one ladder step. They give
// the lock point's vctrl on the piecewise line through them, and K_vco there from the two secants; icode is
// the code whose I_cp times that gain lies nearest the design product, found by cross products with a serial
// multiplier, so no divider is needed. The counts are kept, and a retune recomputes icode for a new target
// without any force, for an N write inside W while the loop runs.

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
  input  logic                      retune,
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
  output logic [COUNT_BITS-1:0]     count_mid,
  output logic                      force_vmid,
  output logic                      force_low,
  output logic                      force_high
);

  localparam int TIMER_WIDTH = $clog2(VCO_WAIT + 1);
  localparam int READ_WAIT   = 3;
  localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;
  localparam int ICODE_NOMINAL = (DESIGN_ICP_UA * 1000 + ICP_UNIT_NA / 2) / ICP_UNIT_NA - ICP_OFFSET;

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
    IDLE, SETTLE, GAP, WINDOW, READ, DECIDE, SECANTS, SETUP, MULTIPLY, GAIN, REACH, RELEASE, FINISH
  } state_t;

  typedef enum logic [2:0] {TRIAL, NEIGHBOUR, MID, LOW, HIGH} measure_t;

  state_t                  state;
  measure_t                measure;
  logic [TIMER_WIDTH-1:0]  timer;
  logic [BAND_BITS-1:0]    prefix;
  logic [2:0]              bit_index;
  logic [BAND_BITS-1:0]    trial_band;
  logic [COUNT_BITS-1:0]   trial_count;
  logic [COUNT_BITS-1:0]   count_low, count_high;
  logic                    counts_valid;
  logic                    retuning;
  logic                    reach;

  function automatic logic [COUNT_BITS+TARGET_FRAC:0] distance(input logic [COUNT_BITS-1:0] value,
                                                               input logic [TARGET_WIDTH-1:0] aim);
    logic signed [COUNT_BITS+TARGET_FRAC+1:0] difference;
    difference = signed'({2'b00, value, {TARGET_FRAC{1'b0}}}) - signed'((COUNT_BITS + TARGET_FRAC + 2)'(aim));
    return (COUNT_BITS + TARGET_FRAC + 1)'(difference < 0 ? -difference : difference);
  endfunction

  logic kept;
  assign kept = {count, {TARGET_FRAC{1'b0}}} >= (COUNT_BITS + TARGET_FRAC)'(target);

  // Secants and the lock point
  // below and above are the secants in counts a ladder step; offset is the target, scaled to the gain window,
  // above the vmid count in 2^-TARGET_FRAC counts, so the lock point lies offset / span steps from vmid.
  localparam int SECANT_WIDTH = COUNT_BITS + 2;
  localparam int OFFSET_WIDTH = COUNT_BITS + TARGET_FRAC + 3;
  localparam int UNITS_WIDTH  = $clog2(ICP_OFFSET + ICODE_MAX + 1);

  logic signed [SECANT_WIDTH-1:0] below, above, secant, difference;
  logic signed [OFFSET_WIDTH-1:0] offset, span;
  logic                           rising, outside;

  assign secant     = offset > 0 ? above : below;
  assign span       = OFFSET_WIDTH'(secant) <<< TARGET_FRAC;
  assign rising     = secant > 0;
  assign outside    = (offset <<< 1) <= -span || (offset <<< 1) >= span;
  assign difference = above - below;

  // Serial multiplier
  // gain / (2 span) is K at the lock point and reference = 2 span GAIN_TARGET. Three passes, one multiplier
  // bit a cycle, give
  //   reference = 2^(TARGET_FRAC+1) GAIN_TARGET secant
  //   gain      = 2^TARGET_FRAC (below + above) secant + 2 offset (above - below)   between the midpoints
  //   gain      = 2^(TARGET_FRAC+1) secant^2                                         outside them
  // and gain stays under 2^(2 COUNT_BITS + TARGET_FRAC + 2), which sets the width.
  localparam int WIDE = 2 * COUNT_BITS + TARGET_FRAC + 2 + GAIN_FRAC + UNITS_WIDTH + 2;
  localparam logic signed [WIDE-1:0] REFERENCE_UNIT = WIDE'(GAIN_TARGET) <<< (TARGET_FRAC + 1);

  logic [1:0]                     pass;
  logic signed [WIDE-1:0]         multiplicand, accumulator;
  logic        [SECANT_WIDTH-1:0] multiplier;
  logic signed [WIDE-1:0]         gain, reference;

  // Gain code
  // product = units x gain x 2^GAIN_FRAC rises with units, so the nearest code is the one where it first
  // reaches reference or the one before; a tie goes to the lower code.
  logic signed [WIDE-1:0]         product, step;
  logic [UNITS_WIDTH-1:0]         units;
  logic [ICODE_BITS-1:0]          best_code;
  logic                           lower_nearer;

  assign step         = gain <<< GAIN_FRAC;
  assign lower_nearer = (reference <<< 1) + step <= (product <<< 1);

  // Reach: both secants rise and the lock point lies inside the control range
  // offset GAIN_STEP_MV <= span RANGE_*_MV, with the three constants divided by their common factor (50) to
  // keep the constant multipliers small.
  function automatic int common_factor(input int first, input int second);
    int a = first, b = second, rest;
    while (b != 0) begin
      rest = a % b;
      a = b;
      b = rest;
    end
    return a;
  endfunction

  localparam int REACH_COMMON = common_factor(GAIN_STEP_MV, common_factor(RANGE_LOW_MV, RANGE_HIGH_MV));
  localparam int REACH_WIDTH  = OFFSET_WIDTH + 12;
  logic signed [REACH_WIDTH-1:0] reach_offset, reach_span;

  assign reach_offset = REACH_WIDTH'(offset) * REACH_WIDTH'(GAIN_STEP_MV / REACH_COMMON);
  assign reach_span   = offset > 0 ? REACH_WIDTH'(span) * REACH_WIDTH'(RANGE_HIGH_MV / REACH_COMMON)
                                   : REACH_WIDTH'(span) * REACH_WIDTH'(RANGE_LOW_MV / REACH_COMMON);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= IDLE;
      measure           <= TRIAL;
      timer             <= '0;
      busy              <= 1'b0;
      done              <= 1'b0;
      fail              <= 1'b0;
      band              <= BAND_BITS'(1 << (BAND_BITS - 1));
      icode             <= ICODE_BITS'(ICODE_NOMINAL);
      count_mid         <= '0;
      force_vmid        <= 1'b0;
      force_low         <= 1'b0;
      force_high        <= 1'b0;
      count_enable      <= 1'b0;
      count_clear       <= 1'b1;
      prefix            <= '0;
      bit_index         <= '0;
      trial_band        <= '0;
      trial_count       <= '0;
      count_low         <= '0;
      count_high        <= '0;
      counts_valid      <= 1'b0;
      retuning          <= 1'b0;
      reach             <= 1'b0;
      below             <= '0;
      above             <= '0;
      offset            <= '0;
      pass              <= '0;
      multiplicand      <= '0;
      accumulator       <= '0;
      multiplier        <= '0;
      gain              <= '0;
      reference         <= '0;
      product           <= '0;
      best_code         <= '0;
      units             <= '0;
    end else if (cancel && busy) begin
      state        <= IDLE;
      busy         <= 1'b0;
      done         <= 1'b0;
      force_vmid   <= 1'b0;
      force_low    <= 1'b0;
      force_high   <= 1'b0;
      count_enable <= 1'b0;
      count_clear  <= 1'b1;
    end else if (start && !busy) begin
      state        <= SETTLE;
      busy         <= 1'b1;
      done         <= 1'b0;
      fail         <= 1'b0;
      counts_valid <= 1'b0;
      retuning     <= 1'b0;
      force_vmid   <= 1'b1;
      timer        <= cold ? TIMER_WIDTH'(VCO_WAIT) : TIMER_WIDTH'(FORCE_SETTLE);
    end else if (retune && !busy && counts_valid && !icode_override) begin
      // A newer target restarts a retune that is still running.
      state    <= SECANTS;
      done     <= 1'b0;
      retuning <= 1'b1;
    end else begin
      done <= 1'b0;
      if (timer != '0) timer <= timer - 1'b1;

      case (state)
        IDLE: ;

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
            timer        <= (measure == TRIAL || measure == NEIGHBOUR) ? TIMER_WIDTH'(SEARCH_WINDOW - 1)
                                                                       : TIMER_WIDTH'(GAIN_WINDOW - 1);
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

            // The vmid gain count follows on the chosen band; vctrl is still forced there.
            NEIGHBOUR: begin
              // With the band overridden, this branch is entered without a count.
              if (!band_override) begin
                if (band > trial_band ? distance(count, target) >= distance(trial_count, target)
                                      : distance(count, target) > distance(trial_count, target)) begin
                  band <= trial_band;
                end
              end
              measure <= MID;
            end

            MID: begin
              count_mid <= count;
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
              count_high   <= count;
              counts_valid <= 1'b1;
              force_high   <= 1'b0;
              force_vmid   <= 1'b1;
              state        <= SECANTS;
              timer        <= '0;
            end
          endcase
        end

        SECANTS: begin
          below  <= SECANT_WIDTH'(count_mid) - SECANT_WIDTH'(count_low);
          above  <= SECANT_WIDTH'(count_high) - SECANT_WIDTH'(count_mid);
          offset <= (OFFSET_WIDTH'(target) * OFFSET_WIDTH'(GAIN_SCALE))
                    - (OFFSET_WIDTH'(count_mid) <<< TARGET_FRAC);
          state  <= SETUP;
        end

        SETUP: begin
          pass         <= '0;
          accumulator  <= '0;
          multiplicand <= REFERENCE_UNIT;
          multiplier   <= rising ? SECANT_WIDTH'(secant) : '0;
          state        <= MULTIPLY;
        end

        MULTIPLY: begin
          if (multiplier != '0) begin
            if (multiplier[0]) accumulator <= accumulator + multiplicand;
            multiplicand <= multiplicand <<< 1;
            multiplier   <= multiplier >> 1;
          end else begin
            accumulator <= '0;
            pass        <= pass + 1'b1;
            case (pass)
              2'd0: begin
                reference    <= accumulator;
                multiplicand <= outside ? WIDE'(secant) <<< 1 : WIDE'(below) + WIDE'(above);
                multiplier   <= rising ? SECANT_WIDTH'(secant) : '0;
              end
              2'd1: begin
                gain         <= accumulator <<< TARGET_FRAC;
                multiplicand <= WIDE'(offset) <<< 1;
                multiplier   <= (rising && !outside) ? SECANT_WIDTH'(difference < 0 ? -difference : difference)
                                                     : '0;
              end
              default: begin
                gain    <= difference < 0 ? gain - accumulator : gain + accumulator;
                product <= '0;
                units   <= '0;
                state   <= GAIN;
              end
            endcase
          end
        end

        // One multiple of the gain a cycle, codes judged from ICP_OFFSET units up
        GAIN: begin
          if (units >= UNITS_WIDTH'(ICP_OFFSET) && product >= reference) begin
            if (units != UNITS_WIDTH'(ICP_OFFSET) && lower_nearer)
              best_code <= ICODE_BITS'(units - UNITS_WIDTH'(ICP_OFFSET + 1));
            else
              best_code <= ICODE_BITS'(units - UNITS_WIDTH'(ICP_OFFSET));
            state <= REACH;
          end else if (units == UNITS_WIDTH'(ICP_OFFSET + ICODE_MAX)) begin
            // Never reached: the largest code for a rising gain, the smallest for none
            best_code <= gain > 0 ? ICODE_BITS'(ICODE_MAX) : '0;
            state     <= REACH;
          end else begin
            product <= product + step;
            units   <= units + 1'b1;
          end
        end

        // A retune loads its code here and ends; the pump takes it as a gain step in lock.
        REACH: begin
          icode <= best_code;
          reach <= below > 0 && above > 0
                   && (offset > 0 ? reach_offset <= reach_span : -reach_offset <= reach_span);
          if (retuning) begin
            state    <= IDLE;
            retuning <= 1'b0;
          end else begin
            state <= RELEASE;
            timer <= TIMER_WIDTH'(RELEASE_WAIT);
          end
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
