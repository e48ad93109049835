// Start-up, standby and recovery sequencer on the reference clock.
//
// After reset it waits for the bias, turns the oscillator on and has band_search choose the band and pump
// code with vctrl forced; it then releases the dividers on a reference edge, starts the PFD and pump on the
// following falling edge, waits for lock and turns the output gate on. Standby parks the oscillator through the
// feedback domain and a wake restarts it with the dividers held for WAKE_HOLD periods. The calibration-valid
// flag decides what follows a loss of reference: a wake when the last calibration completed, else a new search.
// An N write while the loop runs searches again beyond W and only retunes the pump code inside it.

module seq
  import echlo_pkg::*;
(
  input  logic                    clk,
  input  logic                    rst_n,

  input  logic                    standby,         // synchronised
  input  logic                    lor,             // synchronised
  input  logic                    parked,          // synchronised
  input  logic                    locked,
  input  logic                    n_update,
  input  logic [TARGET_WIDTH-1:0] target,

  output logic                    search_start,
  output logic                    search_cold,
  output logic                    search_cancel,
  input  logic                    search_done,
  input  logic                    search_fail,
  input  logic [COUNT_BITS-1:0]   count_mid,
  output logic                    retune,

  output logic                    vco_on,
  output logic                    divider_hold,
  output logic                    run,             // PFD and pump, retimed to the falling edge in the top
  output logic                    lock_enable,
  output logic                    lock_wake,
  output logic                    gate,
  output logic                    park_request,
  output logic                    lor_acknowledge,
  output logic                    cal_valid,
  output logic                    cal_fail
);

  localparam int TIMER_WIDTH = $clog2(LOCK_TIMEOUT + 1);

  typedef enum logic [3:0] {
    BIAS, START, CALIBRATE, FAIL, RELEASE, LOCKING, LOCKED, PARK, PARKED, HOLD, LOST
  } state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   n_pending;
  logic                   started;

  // A write calls a new search when the target lies more than W from the band's own f(vmid), read from the
  // vmid gain count; a nearer one only retunes the pump code.
  localparam int OFFSET_WIDTH = COUNT_BITS + TARGET_FRAC + 3;
  logic signed [OFFSET_WIDTH-1:0] offset;
  logic                           far;

  assign offset = (OFFSET_WIDTH'(count_mid) <<< TARGET_FRAC) - OFFSET_WIDTH'(target) * OFFSET_WIDTH'(GAIN_SCALE);
  assign far    = (offset < 0 ? -offset : offset) > OFFSET_WIDTH'(RESEARCH_LIMIT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= BIAS;
      timer           <= TIMER_WIDTH'(BIAS_WAIT);
      n_pending       <= 1'b0;
      started         <= 1'b0;
      search_start    <= 1'b0;
      search_cold     <= 1'b0;
      search_cancel   <= 1'b0;
      retune          <= 1'b0;
      vco_on          <= 1'b0;
      divider_hold    <= 1'b1;
      run             <= 1'b0;
      lock_enable     <= 1'b0;
      lock_wake       <= 1'b0;
      gate            <= 1'b0;
      park_request    <= 1'b0;
      lor_acknowledge <= 1'b0;
      cal_valid       <= 1'b0;
      cal_fail        <= 1'b0;
    end else begin
      search_start  <= 1'b0;
      search_cancel <= 1'b0;
      retune        <= 1'b0;
      if (timer != '0) timer <= timer - 1'b1;
      // A write is noted here and acted on from the next cycle, so no branch below can drop it.
      if (n_update) n_pending <= 1'b1;

      if (lor && state != LOST) begin
        // Loss of reference: everything stops where it is until the reference is back.
        state           <= LOST;
        search_cancel   <= 1'b1;
        divider_hold    <= 1'b1;
        run             <= 1'b0;
        lock_enable     <= 1'b0;
        gate            <= 1'b0;
        lor_acknowledge <= 1'b1;
      end else begin
        case (state)
          BIAS: if (timer == '0) begin
            state       <= START;
            started     <= 1'b1;
            vco_on      <= 1'b1;
            search_cold <= 1'b1;
          end

          // Every search starts here, with the latest target and the valid flag cleared.
          START: begin
            state        <= CALIBRATE;
            search_start <= 1'b1;
            cal_valid    <= 1'b0;
            cal_fail     <= 1'b0;
            n_pending    <= 1'b0;
          end

          // A write during the search starts it again with the new target.
          CALIBRATE: begin
            if (n_pending) begin
              // The new search keeps the cancelled one's settling time.
              state         <= START;
              search_cancel <= 1'b1;
            end else if (search_done) begin
              if (search_fail) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state        <= RELEASE;
                cal_valid    <= 1'b1;
                lock_wake    <= 1'b0;
                divider_hold <= 1'b0;
              end
            end
          end

          FAIL: if (n_pending) begin
            state       <= START;
            search_cold <= 1'b0;
          end

          // The dividers left hold on the last edge; the pump and PFD follow on the next falling edge.
          RELEASE: begin
            state       <= LOCKING;
            run         <= 1'b1;
            lock_enable <= 1'b1;
            timer       <= TIMER_WIDTH'(LOCK_TIMEOUT);
          end

          LOCKING, LOCKED: begin
            if ((n_pending && far) || (state == LOCKING && timer == '0)) begin
              state        <= START;
              gate         <= 1'b0;
              run          <= 1'b0;
              lock_enable  <= 1'b0;
              divider_hold <= 1'b1;
              search_cold  <= 1'b0;
            end else if (state == LOCKING) begin
              if (n_pending) begin
                n_pending <= 1'b0;
                retune    <= 1'b1;
              end
              if (locked) begin
                state <= LOCKED;
                gate  <= 1'b1;
              end
            end else begin
              if (n_pending) begin
                n_pending <= 1'b0;
                retune    <= 1'b1;
              end
              if (!locked) begin
                // The gate stays on while the loop pulls back in.
                state     <= LOCKING;
                lock_wake <= 1'b0;
                timer     <= TIMER_WIDTH'(LOCK_TIMEOUT);
              end else if (standby) begin
                state        <= PARK;
                gate         <= 1'b0;
                park_request <= 1'b1;
              end
            end
          end

          // The feedback domain parks the oscillator and cuts the pump at a small residue.
          PARK: begin
            if (!standby) begin
              state        <= HOLD;
              park_request <= 1'b0;
              divider_hold <= 1'b1;
              run          <= 1'b0;
              lock_enable  <= 1'b0;
              timer        <= TIMER_WIDTH'(WAKE_HOLD);
            end else if (parked) begin
              state        <= PARKED;
              divider_hold <= 1'b1;
              run          <= 1'b0;
              lock_enable  <= 1'b0;
            end
          end

          // Clearing standby has already restarted the oscillator; the dividers wait here.
          PARKED: if (!standby) begin
            state        <= HOLD;
            park_request <= 1'b0;
            timer        <= TIMER_WIDTH'(WAKE_HOLD);
          end

          HOLD: if (timer == '0) begin
            state        <= RELEASE;
            lock_wake    <= 1'b1;
            divider_hold <= 1'b0;
          end

          // The reference is back once lor has fallen.
          default: if (!lor) begin
            lor_acknowledge <= 1'b0;
            if (parked) begin
              if (standby) state <= PARKED;
              else         state <= HOLD;
              timer <= TIMER_WIDTH'(WAKE_HOLD);
            end else if (cal_valid) begin
              state <= HOLD;
              timer <= TIMER_WIDTH'(WAKE_HOLD);
            end else if (!started) begin
              state <= BIAS;
              timer <= TIMER_WIDTH'(BIAS_WAIT);
            end else begin
              state       <= START;
              search_cold <= 1'b0;
            end
          end
        endcase
      end
    end
  end

endmodule
