module rr_band #(
  parameter int BITS = 10
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [BITS-1:0] count,
  input  logic            start,
  input  logic            abort,
  input  logic            set,
  input  logic [2:0]      set_band,
  input  logic            gap,
  output logic [2:0]      band,
  output logic            done,
  output logic            error,
  output logic            retried
);

  // the timing file holds every block's values
  /* verilator lint_off UNUSEDPARAM */
  `include "rr_timing.svh"
  /* verilator lint_on UNUSEDPARAM */

  // the window opens at the (S + 1)th fall after the band changes; the count lags two cycles
  localparam int OPEN = SETTLE_CYCLES + 1;
  localparam int CLOSE = SETTLE_CYCLES + WINDOW_CYCLES + 1;
  localparam int FINE_CLOSE = SETTLE_CYCLES + FINE_CYCLES + 1;
  // The trial is judged this many cycles after its window closes. The watchdog can report a short
  // reference gap up to three fdiv edges after ref is back (nine cycles at fref/3), and the report
  // takes three more to cross.
  localparam int GAP_CYCLES = 12;
  localparam int JUDGE = CLOSE + GAP_CYCLES;
  localparam int FINE_JUDGE = FINE_CLOSE + GAP_CYCLES;
  localparam int TIMER_BITS = $clog2(FINE_JUDGE + 1);

  logic                  busy;
  logic [TIMER_BITS-1:0] timer;
  logic [BITS-1:0]       opened;
  logic [BITS-1:0]       closed;
  logic [1:0]            step;
  logic [2:0]            chosen;
  logic                  have_below;
  logic [BITS-1:0]       below;
  logic [BITS-1:0]       above;
  // the two candidates of a near tie are being counted over FINE_CYCLES
  logic                  fine;

  logic [BITS-1:0] measured;
  logic            slow;
  logic [2:0]      next_chosen;
  logic [BITS-1:0] next_below;
  logic [BITS-1:0] next_above;
  logic            next_have_below;
  logic [2:0]      result;
  logic            near_tie;
  logic [BITS:0]   pair;
  logic [BITS:0]   fine_pair;
  logic [TIMER_BITS-1:0] close_at;
  logic [TIMER_BITS-1:0] judge_at;

  assign measured = closed - opened;
  assign slow = measured <= BITS'(WINDOW_CYCLES);

  // distance of a count from W
  function automatic logic [BITS-1:0] distance(input logic [BITS-1:0] value);
    return (value > BITS'(WINDOW_CYCLES)) ? value - BITS'(WINDOW_CYCLES) : BITS'(WINDOW_CYCLES) - value;
  endfunction

  // binary search for the fastest band not above N fref, then the nearer of it and the next
  always_comb begin
    next_chosen = chosen;
    next_below = below;
    next_above = above;
    next_have_below = have_below;
    if (step == 2'd3) begin
      next_below = measured;
      next_have_below = slow;
    end else if (slow) begin
      next_chosen = band;
      next_below = measured;
      next_have_below = 1'b1;
    end else begin
      next_above = measured;
    end

    result = next_chosen;
    if (next_chosen != 3'd7 && next_have_below && distance(next_above) < distance(next_below))
      result = next_chosen + 3'd1;

    // the nearer of the two is nearer W when their counts sum to less than 2 W
    pair = {1'b0, next_below} + {1'b0, next_above};
    near_tie = next_chosen != 3'd7 && next_have_below
               && pair + (BITS+1)'(TIE_COUNTS) >= (BITS+1)'(2 * WINDOW_CYCLES)
               && pair <= (BITS+1)'(2 * WINDOW_CYCLES + TIE_COUNTS);
  end

  // the fine count of the upper candidate against the lower one's, on the tie the lower band
  assign fine_pair = {1'b0, below} + {1'b0, measured};
  assign close_at = fine ? TIMER_BITS'(FINE_CLOSE) : TIMER_BITS'(CLOSE);
  assign judge_at = fine ? TIMER_BITS'(FINE_JUDGE) : TIMER_BITS'(JUDGE);

  // reference gaps in search, a toggle from the watchdog (fdiv)
  logic gap_s;
  logic gap_last;
  logic gap_seen;

  rr_sync u_gap_sync (.clk(clk), .rst_n(rst_n), .d(gap), .q(gap_s));

  assign gap_seen = gap_s != gap_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gap_last <= 1'b0;
      retried <= 1'b0;
      band <= 3'd0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= 1'b0;
      timer <= '0;
      opened <= '0;
      closed <= '0;
      step <= 2'd0;
      chosen <= 3'd0;
      have_below <= 1'b0;
      below <= '0;
      above <= '0;
      fine <= 1'b0;
    end else begin
      done <= 1'b0;
      error <= 1'b0;
      retried <= 1'b0;
      gap_last <= gap_s;

      if (abort) begin
        busy <= 1'b0;
      end else if (start) begin
        band <= 3'd4;
        busy <= 1'b1;
        timer <= '0;
        step <= 2'd0;
        chosen <= 3'd0;
        have_below <= 1'b0;
        fine <= 1'b0;
      end else if (set && !busy) begin
        band <= set_band;
        done <= 1'b1;
      end else if (busy && gap_seen) begin
        // the count of a window that met a gap is too high: the same band again from its settling
        timer <= '0;
        retried <= 1'b1;
      end else if (busy) begin
        timer <= timer + 1'b1;
        if (timer == TIMER_BITS'(OPEN)) opened <= count;
        if (timer == close_at) closed <= count;

        if (timer == judge_at && fine) begin
          timer <= '0;
          if (measured < BITS'(COUNT_FLOOR)) begin
            busy <= 1'b0;
            error <= 1'b1;
          end else if (band == chosen) begin
            // the lower candidate's fine count, then the upper one
            below <= measured;
            band <= chosen + 3'd1;
          end else begin
            band <= (fine_pair < (BITS+1)'(2 * FINE_CYCLES)) ? chosen + 3'd1 : chosen;
            busy <= 1'b0;
            done <= 1'b1;
          end
        end else if (timer == judge_at) begin
          chosen <= next_chosen;
          below <= next_below;
          above <= next_above;
          have_below <= next_have_below;
          timer <= '0;

          // a dead ring or a failing divider, never a slow band
          if (measured < BITS'(COUNT_FLOOR)) begin
            busy <= 1'b0;
            error <= 1'b1;
          end else if (step == 2'd0) begin
            band <= next_chosen | 3'd2;
            step <= 2'd1;
          end else if (step == 2'd1) begin
            band <= next_chosen | 3'd1;
            step <= 2'd2;
          end else if (step == 2'd2 && next_chosen == 3'd0 && !next_have_below) begin
            // no trial was slow enough: band 0 is measured for the last comparison
            band <= 3'd0;
            step <= 2'd3;
          end else if (near_tie) begin
            // both candidates again over the fine window, the lower one first
            band <= next_chosen;
            fine <= 1'b1;
          end else begin
            band <= result;
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end
  end

endmodule
