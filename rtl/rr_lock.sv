module rr_lock #(
  parameter int BITS = 10
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [BITS-1:0] count,
  input  logic            enable,
  input  logic            restart,
  input  logic            mask,
  output logic            locked,
  output logic            settled,
  output logic            lost
);

  // the timing file holds every block's values
  /* verilator lint_off UNUSEDPARAM */
  `include "rr_timing.svh"
  /* verilator lint_on UNUSEDPARAM */

  // good windows after lock before near-edge is acted on
  localparam int SETTLED_WINDOWS = 4;
  localparam int GOOD_MAX = LOCK_WINDOWS + SETTLED_WINDOWS;
  localparam int TIMER_BITS = $clog2(WINDOW_CYCLES);
  localparam int GOOD_BITS = $clog2(GOOD_MAX + 1);

  logic                  active;
  logic [TIMER_BITS-1:0] timer;
  logic [BITS-1:0]       start;
  logic [GOOD_BITS-1:0]  good;

  logic [BITS-1:0] window_count;
  logic            window_end;
  logic            window_ok;

  assign window_count = count - start;
  assign window_end = active && (timer == TIMER_BITS'(WINDOW_CYCLES - 1));
  assign window_ok = (window_count >= BITS'(WINDOW_CYCLES - LOCK_TOLERANCE))
                  && (window_count <= BITS'(WINDOW_CYCLES + LOCK_TOLERANCE));
  assign settled = locked && (good == GOOD_BITS'(GOOD_MAX));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      timer <= '0;
      start <= '0;
      good <= '0;
      locked <= 1'b0;
      lost <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (!enable) begin
        active <= 1'b0;
        good <= '0;
        locked <= 1'b0;
      end else if (restart) begin
        active <= 1'b1;
        timer <= '0;
        start <= count;
        good <= '0;
        locked <= 1'b0;
      end else if (active) begin
        timer <= window_end ? '0 : timer + 1'b1;

        // a masked window is not judged, and lock is confirmed afresh after it
        if (mask) begin
          good <= '0;
          locked <= 1'b0;
        end

        // judge each window of W cycles
        if (window_end) begin
          start <= count;
          if (!mask) begin
            if (window_ok) begin
              if (good != GOOD_BITS'(GOOD_MAX)) good <= good + 1'b1;
              if (good >= GOOD_BITS'(LOCK_WINDOWS - 1)) locked <= 1'b1;
            end else begin
              good <= '0;
              locked <= 1'b0;
              lost <= locked;
            end
          end
        end
      end
    end
  end

endmodule
