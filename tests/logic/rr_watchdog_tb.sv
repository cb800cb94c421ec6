`timescale 1ns / 1fs

module rr_watchdog_tb;

  localparam real TREF = 15.625;

  logic ref_clk = 1'b0;
  logic fdiv = 1'b0;
  logic rst_n = 1'b1;
  logic searching = 1'b0;
  logic closed = 1'b0;
  logic open = 1'b0;

  logic search_dead;
  logic gap;
  logic missing;
  logic tripped;
  logic hold;
  logic clk_en;

  rr_watchdog dut (
    .ref_clk(ref_clk), .ref_rst_n(rst_n), .fdiv(fdiv), .fdiv_rst_n(rst_n),
    .searching(searching), .closed(closed), .open(open),
    .search_dead(search_dead), .gap(gap), .missing(missing), .tripped(tripped), .hold(hold), .clk_en(clk_en)
  );

  // ref rises at k TREF while it runs
  bit ref_running = 1'b1;

  always begin
    #(TREF / 2) if (ref_running) ref_clk = 1'b1;
    #(TREF / 2) ref_clk = 1'b0;
  end


  // fdiv every period, each rise moved by up to +-jitter
  real period = TREF;
  real jitter = 0.0;
  real next_rise = TREF / 2;
  int  seed = 3;
  int  fdiv_rises = 0;
  bit  align = 1'b0;
  int  rises_at_ref = 0;

  always begin
    real offset;
    real wait_time;
    if (align) begin
      // the next rise on the reference grid
      next_rise = $ceil(($realtime - TREF / 2) / TREF + 1.0) * TREF + TREF / 2;
      align = 1'b0;
    end
    offset = jitter * (2.0 * ($urandom(seed) % 10001) / 10000.0 - 1.0);
    seed = seed + 1;
    wait_time = next_rise + offset - $realtime;
    if (wait_time < 0.0) wait_time = 0.0;
    #(wait_time) fdiv = 1'b1;
    fdiv_rises++;
    #(period / 2) fdiv = 1'b0;
    next_rise = next_rise + period;
  end

  // fdiv rises counted at the last reference rise
  always @(posedge ref_clk) rises_at_ref = fdiv_rises;

  // reference gaps reported in search
  int gaps = 0;
  int gap_edges = 0;

  always @(gap) if (rst_n) begin
    gaps++;
    gap_edges = fdiv_rises - rises_at_ref;
  end

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL: %s", what);
  endtask

  task automatic edges(input int n);
    repeat (n) @(posedge fdiv);
  endtask

  task automatic silent(input string name, input int n, input bit gaps_allowed = 1'b0);
    int flagged = 0;
    int gaps_before = gaps;
    repeat (n) begin
      @(posedge fdiv);
      if (search_dead || missing || tripped || hold) flagged++;
    end
    if (flagged != 0) fail($sformatf("%s: flagged at %0d of %0d fdiv edges", name, flagged, n));
    if (!gaps_allowed && gaps != gaps_before) fail($sformatf("%s: %0d reference gaps reported", name, gaps - gaps_before));
  endtask

  task automatic stop_ref();
    @(negedge ref_clk);
    ref_running = 1'b0;
  endtask

  task automatic start_ref();
    @(posedge fdiv);
    ref_running = 1'b1;
    edges(4);
  endtask

  initial begin
    int seen;
    real gate_time;
    real hold_time;
    int  gate_edges;
    int  hold_edges;

    #1 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    edges(4);

    // Band search sees fdiv at fref/2, fref/4, 4 fref and 8 fref: no flag. In search fdiv stays
    // below 4 fref (the fastest band at N = 8), and at 8 fref a gap of 8 edges may be reported.
    searching = 1'b1;
    period = 2 * TREF;
    silent("search at fref/2", 3000);
    period = 4 * TREF;
    silent("search at fref/4", 3000);
    period = TREF / 4;
    silent("search at 4 fref", 3000);
    period = TREF / 8;
    silent("search at 8 fref", 3000, 1'b1);

    // ref stops during band search: one gap reported after 8 fdiv edges, the error after 256
    period = 2 * TREF;
    edges(8);
    gaps = 0;
    stop_ref();
    seen = 0;
    while (!search_dead && seen < 2000) begin
      @(posedge fdiv);
      seen = fdiv_rises - rises_at_ref;
    end
    $display("search error after %0d fdiv edges without ref, the gap after %0d", seen, gap_edges);
    if (gaps != 1 || gap_edges < 8 || gap_edges > 14) fail($sformatf("%0d gaps reported, the last after %0d fdiv edges", gaps, gap_edges));
    if (seen < 256 || seen > 262) fail($sformatf("search error after %0d fdiv edges without ref, 256 expected", seen));
    if (!missing) fail("ref loss not reported");
    if (hold || clk_en) fail("hold or clk_en from the watchdog during band search");
    start_ref();
    searching = 1'b0;
    edges(4);
    if (search_dead) fail("search error kept after band search ended");

    // locked, fdiv within +-300 ps of ref: silent for 10,000 edges, gate open
    period = TREF;
    jitter = 0.3;
    align = 1'b1;
    edges(2);
    closed = 1'b1;
    open = 1'b1;
    silent("locked, fdiv within 300 ps", 10000);
    if (!clk_en) fail("gate closed while locked");

    // ref stops while locked: the gate closes first, hold follows, the gate stays closed
    stop_ref();
    gate_time = 0.0;
    hold_time = 0.0;
    seen = 0;
    while (seen < 300) begin
      @(posedge fdiv);
      #0.5;
      seen = fdiv_rises - rises_at_ref;
      if (!clk_en && gate_time == 0.0) begin
        gate_time = $realtime;
        gate_edges = seen;
      end
      if (hold && hold_time == 0.0) begin
        hold_time = $realtime;
        hold_edges = seen;
      end
      if (clk_en && gate_time != 0.0) fail("gate reopened in holdover");
      if (seen == 14 && clk_en) fail("gate still open 14 fdiv edges after ref stopped");
    end
    $display("holdover: gate closed at fdiv edge %0d, hold at edge %0d after the last ref edge", gate_edges, hold_edges);
    if (gate_time == 0.0 || hold_time == 0.0) fail("no holdover");
    else if (!(gate_time < hold_time)) fail($sformatf("hold at %0t before the gate closed at %0t", hold_time, gate_time));
    if (!missing || !tripped) fail("ref loss not reported in holdover");

    // ref back: the sequencer holds and closes the gate itself; the watchdog lets go
    start_ref();
    closed = 1'b0;
    open = 1'b0;
    edges(6);
    if (tripped || hold || clk_en) fail("holdover kept after the sequencer took over");
    closed = 1'b1;
    open = 1'b1;
    edges(6);
    if (!clk_en) fail("gate not reopened after a new lock");

    $display("rr_watchdog_tb: failures = %0d", failures);
    if (failures != 0) $fatal(1, "rr_watchdog_tb failed");
    $finish;
  end

endmodule
