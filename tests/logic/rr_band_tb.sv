`timescale 1ns / 1fs

module rr_band_tb;

  `include "rr_timing.svh"

  localparam real TREF = 15.625;
  localparam int BITS = 10;
  localparam int OPEN = SETTLE_CYCLES + 1;

  logic ref_clk = 1'b0;
  logic fdiv = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic abort = 1'b0;
  logic set = 1'b0;
  logic [2:0] set_band = 3'd0;
  logic gap = 1'b0;

  logic [BITS-1:0] count;
  logic [2:0]      band;
  logic            done;
  logic            error;
  logic            retried;

  rr_count #(.BITS(BITS)) u_count (
    .fdiv(fdiv), .fdiv_rst_n(rst_n), .ref_clk(ref_clk), .ref_rst_n(rst_n), .count(count)
  );

  rr_band #(.BITS(BITS)) dut (
    .clk(ref_clk), .rst_n(rst_n), .count(count), .start(start), .abort(abort), .set(set),
    .set_band(set_band), .gap(gap), .band(band), .done(done), .error(error), .retried(retried)
  );

  always begin
    #(TREF / 2) ref_clk = 1'b1;
    #(TREF / 2) ref_clk = 1'b0;
  end

  // fdiv of the band in use: counts[band] rises in W reference cycles, each period moved by up to
  // +-spread when it is set; a count of 0 is a stopped ring
  real counts [8];
  real spread = 0.0;
  int  seed = 11;

  always begin
    real period;
    if ($isunknown(band) || counts[band] == 0) begin
      #(TREF);
    end else begin
      period = TREF * WINDOW_CYCLES / counts[band];
      period = period * (1.0 + spread * (2.0 * ($urandom(seed) % 10001) / 10000.0 - 1.0));
      seed = seed + 1;
      #(period / 2) fdiv = 1'b1;
      #(period / 2) fdiv = 1'b0;
    end
  end

  // fdiv rises up to each fall of ref; fall c follows the c-th rise of ref
  int cycle = 0;
  int rises = 0;
  int rises_at_fall [0:65535];

  always @(posedge fdiv) rises++;
  always @(posedge ref_clk) cycle++;

  // each measurement against the tb's own count between the falls S and S + W after the band changed
  int failures = 0;
  int started;
  int measured [8];
  int expected [8];
  int expected_fine [8];
  bit fine_done [8];
  int order [$];

  task automatic fail(input string what);
    failures++;
    $display("FAIL: %s", what);
  endtask

  always @(negedge ref_clk) begin
    rises_at_fall[cycle % 65536] = rises;
    if (dut.busy && dut.timer == 0) begin
      started = cycle;
      order.push_back(band);
    end
    if (dut.busy && !dut.fine && dut.timer == dut.JUDGE) begin
      expected[band] = rises_at_fall[(started + SETTLE_CYCLES + WINDOW_CYCLES) % 65536]
                     - rises_at_fall[(started + SETTLE_CYCLES) % 65536];
      measured[band] = int'(dut.measured);
      if (measured[band] != expected[band])
        fail($sformatf("band %0d counted %0d, %0d rises between the falls S and S + W", band, measured[band], expected[band]));
    end
    if (dut.busy && dut.fine && dut.timer == dut.FINE_JUDGE) begin
      expected_fine[band] = rises_at_fall[(started + SETTLE_CYCLES + FINE_CYCLES) % 65536]
                          - rises_at_fall[(started + SETTLE_CYCLES) % 65536];
      fine_done[band] = 1'b1;
      if (int'(dut.measured) != expected_fine[band])
        fail($sformatf("band %0d counted %0d over the fine window, %0d rises between the falls S and S + F",
                       band, int'(dut.measured), expected_fine[band]));
    end
  end

  // the model's choice from the tb's own counts: the upper band when the pair sums to less than 2 W,
  // counted again over the fine window when the sum is within TIE_COUNTS of 2 W
  function automatic int model_choice();
    int chosen = 0;
    int pair;
    bit known [8];
    foreach (order[i]) known[order[i]] = 1'b1;
    for (int bit_value = 4; bit_value >= 1; bit_value /= 2)
      if (expected[chosen | bit_value] <= WINDOW_CYCLES) chosen = chosen | bit_value;
    if (chosen < 7 && expected[chosen] <= WINDOW_CYCLES) begin
      if (!known[chosen + 1]) return -1;
      pair = expected[chosen] + expected[chosen + 1];
      if (pair >= 2 * WINDOW_CYCLES - TIE_COUNTS && pair <= 2 * WINDOW_CYCLES + TIE_COUNTS) begin
        if (!fine_done[chosen] || !fine_done[chosen + 1]) return -1;
        if (expected_fine[chosen] + expected_fine[chosen + 1] < 2 * FINE_CYCLES) chosen = chosen + 1;
      end else if (pair < 2 * WINDOW_CYCLES) begin
        chosen = chosen + 1;
      end
    end
    return chosen;
  endfunction

  task automatic search(output int result, output bit failed);
    order.delete();
    foreach (fine_done[b]) fine_done[b] = 1'b0;
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    result = -1;
    failed = 1'b0;
    repeat (6 * (dut.JUDGE + 1) + 2 * (dut.FINE_JUDGE + 1)) begin
      @(posedge ref_clk);
      if (done) begin
        result = band;
        break;
      end
      if (error) begin
        failed = 1'b1;
        break;
      end
    end
  endtask

  task automatic known_case(input string name, input int want, input string want_order);
    int result;
    bit failed;
    string seen;
    search(result, failed);
    seen = "";
    foreach (order[i]) seen = {seen, $sformatf("%0d", order[i])};
    if (failed) fail($sformatf("%s: error", name));
    else if (result != want) fail($sformatf("%s: band %0d, expected %0d", name, result, want));
    if (seen != want_order) fail($sformatf("%s: bands measured %s, expected %s", name, seen, want_order));
  endtask

  task automatic error_case(input string name, input bit want_error);
    int result;
    bit failed;
    search(result, failed);
    if (failed != want_error) fail($sformatf("%s: error %b, expected %b", name, failed, want_error));
  endtask

  // reset falls at 1 ns: an asynchronous reset acts on its edge
  initial #1 rst_n = 1'b0;

  initial begin
    int result;
    bit failed;

    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // counts of bands 0..7, the model's choice, the bands measured in order; a pair of candidates
    // whose counts sum to within TIE_COUNTS of 2 W is counted again over the fine window
    counts = '{20, 24, 28, 30, 37, 39, 44, 50};
    known_case("slower band nearer, no tie", 3, "423");
    counts = '{20, 24, 26, 27, 34, 40, 44, 50};
    known_case("faster band nearer, no tie", 4, "423");
    counts = '{20, 24, 28, 31, 35, 39, 44, 50};
    known_case("slowest above N fref", 3, "423");
    counts = '{20, 24, 28, 30, 33, 36, 40, 44};
    known_case("next band nearer", 4, "42334");
    counts = '{20, 24, 28, 31, 33, 36, 40, 44};
    known_case("a tie keeps the slower", 3, "42334");
    counts = '{20, 24, 28, 29.4, 34.4, 39, 44, 50};
    known_case("near tie decided by the fine count", 4, "42334");
    counts = '{36, 38, 40, 42, 44, 46, 48, 50};
    known_case("every band fast, band 0 far", 0, "4210");
    counts = '{30, 33, 36, 40, 44, 48, 52, 56};
    known_case("every trial fast, band 1 nearer", 1, "421001");
    counts = '{10, 12, 14, 16, 18, 20, 22, 24};
    known_case("every band slow", 7, "467");
    counts = '{10, 12, 14, 16, 26, 31, 34, 40};
    known_case("odd band chosen", 5, "46556");

    // count floor: a stopped ring and a count under the floor end in error, the floor itself does not
    counts = '{0, 0, 0, 0, 0, 0, 0, 0};
    error_case("stopped ring", 1'b1);
    counts = '{40, 40, 40, 40, COUNT_FLOOR - 1, 40, 40, 40};
    error_case("under the floor", 1'b1);
    counts = '{COUNT_FLOOR, COUNT_FLOOR, COUNT_FLOOR, COUNT_FLOOR, COUNT_FLOOR,
                                 COUNT_FLOOR, COUNT_FLOOR, COUNT_FLOOR};
    error_case("at the floor", 1'b0);

    // fdiv periods scattered by +-30 %: the window's place decides each count
    spread = 0.3;
    for (int trial = 0; trial < 20; trial++) begin
      int model;
      for (int b = 0; b < 8; b++) counts[b] = 22 + 2 * b + trial % 5;
      search(result, failed);
      model = model_choice();
      if (failed || result != model) fail($sformatf("scattered case %0d: band %0d, model %0d", trial, result, model));
    end
    spread = 0.0;

    // a reference gap reported in the window of band 2: that trial again, then the same choice
    counts = '{20, 24, 28, 31, 35, 39, 44, 50};
    fork
      known_case("gap in a window", 3, "4223");
      begin
        wait (dut.busy && band == 3'd2 && dut.timer == OPEN + 10);
        @(negedge ref_clk) gap = ~gap;
        @(posedge retried);
      end
    join

    // a set band is taken at once
    @(negedge ref_clk) begin
      set = 1'b1;
      set_band = 3'd6;
    end
    @(negedge ref_clk) set = 1'b0;
    if (band != 3'd6 || !done) fail("set band not taken");

    $display("rr_band_tb: failures = %0d", failures);
    if (failures != 0) $fatal(1, "rr_band_tb failed");
    $finish;
  end

endmodule
