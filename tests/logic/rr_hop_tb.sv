`timescale 1ns / 1fs

module rr_hop_tb;

  localparam real TREF = 15.625;
  localparam real TCKD = 1.0;
  localparam real TDIV = 0.1;
  localparam int DIV_HIGH = 4;

  logic       ref_clk = 1'b0;
  logic       ckd = 1'b0;
  logic       fdiv = 1'b0;
  logic       rst_n = 1'b1;
  logic       load = 1'b0;
  logic [2:0] ratio = 3'd0;
  logic       busy;
  logic [2:0] p;

  rr_hop dut (
    .ref_clk(ref_clk), .ref_rst_n(rst_n), .clear(1'b0), .load(load), .ratio(ratio), .busy(busy),
    .fdiv(fdiv), .fdiv_rst_n(rst_n), .p(p)
  );

  always #(TREF / 2) ref_clk = ~ref_clk;
  always #(TCKD / 2) ckd = ~ckd;

  // the launch the review found wrong, at fdiv's rise, as a check of this testbench's divider
  logic [2:0] p_rise = 3'd0;
  logic [2:0] rise_target = 3'd0;
  bit         from_rise = 1'b0;

  always @(posedge fdiv) p_rise <= rise_target;

  // Divider as the cells read their bits: p0 at fdiv's fall, p1 at its rise, p2 two ckd cycles before
  // the next rise. The period that follows a fall is 8 + p0 + 2 p1 + 4 p2 as read by then.
  logic [2:0] p_div;
  int  cycle = 0;
  int  next_rise = 12;
  int  next_fall = -1;
  int  p2_at = 10;
  bit  s0, s1, s2;
  int  last_rise = 0;
  int  periods [$];

  assign p_div = from_rise ? p_rise : p;

  always @(posedge ckd) begin
    cycle++;
    if (cycle == p2_at) s2 = p_div[2];
    if (cycle == next_rise) begin
      s1 = p_div[1];
      fdiv <= #(TDIV) 1'b1;
      next_fall = cycle + DIV_HIGH;
      periods.push_back(cycle - last_rise);
      last_rise = cycle;
    end
    if (cycle == next_fall) begin
      s0 = p_div[0];
      fdiv <= #(TDIV) 1'b0;
      next_rise = cycle - DIV_HIGH + 8 + s0 + 2 * s1 + 4 * s2;
      p2_at = next_rise - 2;
    end
  end

  int failures = 0;
  real last_fall = 0.0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL: %s", what);
  endtask

  // p changes only just after fdiv falls
  always @(negedge fdiv) last_fall = $realtime;
  always @(p) if (rst_n && $realtime > 2.0 && (fdiv !== 1'b0 || $realtime - last_fall > 0.5))
    fail($sformatf("p changed at %0t, %0.3f ns after fdiv fell", $realtime, $realtime - last_fall));

  task automatic request(input logic [2:0] value);
    if (from_rise) begin
      rise_target = value;
    end else begin
      @(negedge ref_clk);
      if (busy) fail("busy before a request");
      ratio = value;
      load = 1'b1;
      @(negedge ref_clk);
      load = 1'b0;
      @(negedge ref_clk);
      if (!busy) fail("not busy after a request");
    end
  endtask

  function automatic string listed();
    string text = "";
    foreach (periods[i]) text = {text, $sformatf(" %0d", periods[i])};
    return text;
  endfunction

  // the periods after a hop: the old ratio, then the new one only
  function automatic bit clean(input int from_n, input int to_n);
    bit seen_new = 1'b0;
    foreach (periods[i]) begin
      if (periods[i] == to_n) seen_new = 1'b1;
      else if (periods[i] != from_n || seen_new) return 1'b0;
    end
    return seen_new;
  endfunction

  task automatic hop(input int from_n, input int to_n, output bit ok);
    request(3'(from_n - 8));
    repeat (8) @(posedge fdiv);
    if (!from_rise && busy) fail("launch not acknowledged");
    periods.delete();
    request(3'(to_n - 8));
    repeat (8) @(posedge fdiv);
    ok = clean(from_n, to_n);
    if (!from_rise && p != 3'(to_n - 8)) fail($sformatf("p = %0d after the hop to %0d", p, to_n));
  endtask

  initial begin
    int wrong_from_rise;
    bit ok;

    #1 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // every adjacent hop, launched by rr_hop
    for (int n = 8; n < 15; n++) begin
      hop(n, n + 1, ok);
      if (!ok) fail($sformatf("%0d -> %0d: periods%s", n, n + 1, listed()));
      hop(n + 1, n, ok);
      if (!ok) fail($sformatf("%0d -> %0d: periods%s", n + 1, n, listed()));
    end

    // a load that meets a launch in flight waits for its acknowledge, then goes out
    request(3'd2);
    @(negedge ref_clk);
    ratio = 3'd5;
    load = 1'b1;
    @(negedge ref_clk);
    load = 1'b0;
    repeat (2) @(negedge ref_clk);
    if (!busy) fail("not busy with a load waiting");
    repeat (16) @(posedge fdiv);
    if (busy || p != 3'd5) fail($sformatf("a load behind a launch in flight: p = %0d, busy %b", p, busy));

    // the same hops launched at fdiv's rise: the divider must show the review's six wrong-way periods
    from_rise = 1'b1;
    wrong_from_rise = 0;
    for (int n = 8; n < 15; n++) begin
      hop(n, n + 1, ok);
      if (!ok) wrong_from_rise++;
      hop(n + 1, n, ok);
      if (!ok) wrong_from_rise++;
    end
    if (wrong_from_rise != 6) fail($sformatf("%0d of 14 hops wrong with a launch at the rise, 6 expected", wrong_from_rise));

    $display("rr_hop_tb: failures = %0d", failures);
    if (failures != 0) $fatal(1, "rr_hop_tb failed");
    $finish;
  end

endmodule
