`timescale 1ns / 1fs

module rr_lock_tb;

  `include "rr_timing.svh"

  localparam real TREF = 15.625;
  localparam int BITS = 10;

  logic ref_clk = 1'b0;
  logic fdiv = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b0;
  logic restart = 1'b0;
  logic mask = 1'b0;

  logic [BITS-1:0] count;
  logic            locked;
  logic            settled;
  logic            lost;

  rr_count #(.BITS(BITS)) u_count (
    .fdiv(fdiv), .fdiv_rst_n(rst_n), .ref_clk(ref_clk), .ref_rst_n(rst_n), .count(count)
  );

  rr_lock #(.BITS(BITS)) dut (
    .clk(ref_clk), .rst_n(rst_n), .count(count), .enable(enable), .restart(restart), .mask(mask),
    .locked(locked), .settled(settled), .lost(lost)
  );

  // ref rises at k TREF
  always begin
    #(TREF / 2) ref_clk = 1'b1;
    #(TREF / 2) ref_clk = 1'b0;
  end

  // fdiv: rises every period, each moved by a uniform random offset within +-jitter
  real period = TREF;
  real jitter = 0.0;
  real next_rise = TREF / 2;
  int  seed = 7;

  always begin
    real offset;
    offset = jitter * (2.0 * ($urandom(seed) % 10001) / 10000.0 - 1.0);
    seed = seed + 1;
    #(next_rise + offset - $realtime) fdiv = 1'b1;
    #(period / 2) fdiv = 1'b0;
    next_rise = next_rise + period;
  end

  int failures = 0;
  int lost_pulses = 0;
  int odd_windows = 0;

  always @(posedge ref_clk) begin
    if (lost) lost_pulses++;
    if (dut.window_end && !mask && dut.window_count != BITS'(WINDOW_CYCLES)) odd_windows++;
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL: %s", what);
  endtask

  task automatic start_windows();
    @(negedge ref_clk) restart = 1'b1;
    @(negedge ref_clk) restart = 1'b0;
    lost_pulses = 0;
    odd_windows = 0;
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  task automatic tolerance_case(input int counted, input bit locks);
    period = TREF * WINDOW_CYCLES / counted;
    jitter = 0.0;
    start_windows();
    cycles(6 * WINDOW_CYCLES);
    if (locked !== locks) fail($sformatf("%0d counts a window: locked = %b", counted, locked));
  endtask

  // reset falls at 1 ns: an asynchronous reset acts on its edge
  initial #1 rst_n = 1'b0;

  initial begin
    enable = 1'b1;
    cycles(4);
    rst_n = 1'b1;
    cycles(4);

    // fdiv within +-300 ps of ref: locked after L windows, then 10,000 cycles with every count W
    jitter = 0.3;
    start_windows();
    cycles((LOCK_WINDOWS + 1) * WINDOW_CYCLES);
    if (!locked) fail("no lock with fdiv within 300 ps of ref");
    cycles(10000);
    if (!locked || lost_pulses != 0) fail($sformatf("false loss of lock: %0d", lost_pulses));
    if (odd_windows != 0) fail($sformatf("%0d windows did not count W with fdiv near ref", odd_windows));
    if (!settled) fail("not settled after 10,000 cycles");

    // a divider at N - 2 or N + 2 never locks
    for (int n = 8; n <= 15; n++) begin
      for (int delta = -2; delta <= 2; delta += 4) begin
        period = TREF * (n + delta) / n;
        jitter = 0.3;
        start_windows();
        repeat (10 * WINDOW_CYCLES) begin
          @(posedge ref_clk);
          if (locked) begin
            fail($sformatf("locked with N = %0d dividing by %0d", n, n + delta));
            break;
          end
        end
      end
    end

    // tolerance: W +- 1 locks, W +- 2 does not
    tolerance_case(WINDOW_CYCLES + 1, 1'b1);
    tolerance_case(WINDOW_CYCLES - 1, 1'b1);
    tolerance_case(WINDOW_CYCLES + 2, 1'b0);
    tolerance_case(WINDOW_CYCLES - 2, 1'b0);

    // loss of lock: N + 2 after lock, seen within two windows
    period = TREF;
    jitter = 0.0;
    start_windows();
    cycles(4 * WINDOW_CYCLES);
    period = TREF * 17 / 15;
    cycles(2 * WINDOW_CYCLES);
    if (locked || lost_pulses != 1) fail($sformatf("loss of lock: locked %b, %0d pulses", locked, lost_pulses));

    // masked during a hop: no loss, lock cleared, and confirmed afresh after the mask
    period = TREF;
    start_windows();
    cycles(4 * WINDOW_CYCLES);
    mask = 1'b1;
    period = TREF * 17 / 15;
    cycles(4 * WINDOW_CYCLES);
    if (lost_pulses != 0 || locked) fail($sformatf("masked: %0d loss pulses, locked %b", lost_pulses, locked));
    period = TREF;
    @(negedge ref_clk) begin
      mask = 1'b0;
      restart = 1'b1;
    end
    @(negedge ref_clk) restart = 1'b0;
    cycles(LOCK_WINDOWS * WINDOW_CYCLES - 2);
    if (locked) fail("locked before L fresh windows after the mask");
    cycles(WINDOW_CYCLES);
    if (!locked || lost_pulses != 0) fail($sformatf("after the mask: locked %b, %0d loss pulses", locked, lost_pulses));

    $display("rr_lock_tb: failures = %0d", failures);
    if (failures != 0) $fatal(1, "rr_lock_tb failed");
    $finish;
  end

endmodule
