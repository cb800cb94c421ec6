`timescale 1ns / 1fs

module rr_ctrl_tb;

  `include "rr_timing.svh"

  localparam real TREF = 15.625;
  localparam real PCLK_PERIOD = 20.0;
  // a behavioural loop: ring at vpre per band (GHz), a span of 0.85 to 1.18 around it, lock 1.5 us
  // after release when N fref is in the band's span
  localparam real F0 = 0.48;
  localparam real BAND_STEP = 1.12;
  localparam real ACQUIRE_NS = 1500.0;
  localparam real HOP_NS = 1000.0;
  // the longest calibration: the start and the preset, then at every ratio four counts and the two
  // fine counts of a near tie, each trial its settling, its window and 14 cycles to its judgement
  localparam real CALIBRATE_US = TREF * 1.0e-3 * (BIAS_CYCLES + PRESET_CYCLES
      + 8 * (4 * (SETTLE_CYCLES + WINDOW_CYCLES + 14) + 2 * (SETTLE_CYCLES + FINE_CYCLES + 14)));

  localparam logic [5:0] CTRL = 6'h00;
  localparam logic [5:0] RATIO = 6'h04;
  localparam logic [5:0] STATUS = 6'h08;
  localparam logic [5:0] BAND = 6'h0c;
  localparam logic [5:0] TABLE = 6'h20;

  localparam int LOCKED = 0;
  localparam int LOL = 1;
  localparam int CAL_BUSY = 2;
  localparam int CAL_ERR = 3;
  localparam int REF_LOST = 4;
  localparam int NEAR_EDGE = 5;
  localparam int HOP_BUSY = 6;

  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [31:0] pwdata = 32'd0;
  logic        ref_clk = 1'b0;
  logic        fdiv = 1'b0;
  logic        near_lo = 1'b0;
  logic        near_hi = 1'b0;

  logic [31:0] prdata;
  logic        pready;
  logic        irq;
  logic        en;
  logic        hold;
  logic [2:0]  band;
  logic [2:0]  p;
  logic        clk_en;
  logic        locked;

  rr_ctrl dut (
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .irq(irq),
    .ref_clk(ref_clk), .fdiv(fdiv), .near_lo(near_lo), .near_hi(near_hi),
    .en(en), .hold(hold), .band(band), .p(p), .clk_en(clk_en), .locked(locked)
  );

  always #(PCLK_PERIOD / 2) pclk = ~pclk;

  bit  ref_running = 1'b1;
  real last_ref = 0.0;

  always begin
    #(TREF / 2) if (ref_running) ref_clk = 1'b1;
    #(TREF / 2) ref_clk = 1'b0;
  end

  always @(posedge ref_clk) last_ref = $realtime;

  // loop model
  bit  dead = 1'b0;
  real changed = 0.0;
  real hopped = -1.0e9;
  int  n_before = 8;

  function automatic real ring_ghz(input int b);
    return F0 * (BAND_STEP ** b);
  endfunction

  function automatic bit reachable(input int b, input int n);
    real target = n * 1.0e-3 * 1000.0 / TREF;
    return target >= 0.85 * ring_ghz(b) && target <= 1.18 * ring_ghz(b);
  endfunction

  always @(hold or band) changed = $realtime;
  always @(p) if (!hold) begin
    hopped = $realtime;
  end

  real last_rise = 0.0;

  always begin
    int  n;
    real next;
    n = 8 + p;
    if (!en || dead || $isunknown(band) || $isunknown(p)) begin
      #(1.0);
    end else begin
      if (!hold && reachable(band, n) && $realtime - changed > ACQUIRE_NS && $realtime - hopped > HOP_NS) begin
        // locked: fdiv 50 ps after ref, or on at TREF if ref has stopped
        next = last_ref + TREF + 0.05;
        if (next <= $realtime) next = last_rise + TREF;
      end else if (!hold && $realtime - hopped <= HOP_NS) begin
        next = last_rise + TREF * n / n_before;
      end else begin
        next = last_rise + n / ring_ghz(band);
      end
      if (next < $realtime) next = $realtime;
      #(next - $realtime) fdiv = 1'b1;
      last_rise = $realtime;
      #(2.0) fdiv = 1'b0;
      if ($realtime - hopped > HOP_NS) n_before = 8 + p;
    end
  end

  // rules that hold at every moment: the gate is never open on a held loop, and a band never
  // changes under an open gate
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  always @(clk_en or hold) if (presetn && clk_en === 1'b1 && hold === 1'b1) fail("clk_en and hold both high");
  always @(band) if (presetn && clk_en === 1'b1) fail("band changed with the gate open");

  int hold_rises = 0;
  int gate_falls = 0;

  always @(posedge hold) hold_rises++;
  always @(negedge clk_en) gate_falls++;

  // bus
  task automatic bus_write(input logic [5:0] address, input logic [31:0] data);
    @(negedge pclk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic bus_read(input logic [5:0] address, output logic [31:0] data);
    @(negedge pclk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = address;
    @(negedge pclk);
    penable = 1'b1;
    #1 data = prdata;
    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic wait_status(input int flag, input logic value, input real limit_us, input string what);
    logic [31:0] status;
    real start = $realtime;
    status = '0;
    while ($realtime - start < limit_us * 1000.0) begin
      bus_read(STATUS, status);
      if (status[flag] === value) return;
      #(100.0);
    end
    fail($sformatf("%s: STATUS = %h after %0.0f us", what, status, limit_us));
  endtask

  task automatic stop_ref();
    @(negedge ref_clk);
    ref_running = 1'b0;
  endtask

  initial begin
    logic [31:0] value;
    logic [31:0] entry;
    int          band_15;
    int          holds;
    int          gates;
    real         written;

    #1 presetn = 1'b0;
    #(200.0);
    presetn = 1'b1;
    #(200.0);

    // power-up at N = 15: search, release, lock, gate open, the table filled
    bus_write(RATIO, 32'd7);
    bus_write(CTRL, 32'd1);
    wait_status(LOCKED, 1'b1, 40.0, "power-up lock");
    if (!clk_en || hold || !locked) fail("locked without the gate open and the loop released");
    bus_read(BAND, value);
    band_15 = value[2:0];
    bus_read(TABLE + 6'd28, entry);
    if (entry[3:0] != {1'b1, value[2:0]}) fail($sformatf("TABLE[7] = %h, BAND = %0d", entry, value));
    if (p != 3'd7) fail($sformatf("p = %0d at N = 15", p));
    $display("power-up: N = 15 locked in band %0d at %0.1f us", band_15, $realtime / 1000.0);

    // S1: near-edge after a settled lock, no better band: one search, the same band, reported, kept
    #(5000.0);
    holds = hold_rises;
    near_hi = 1'b1;
    #(60000.0);
    if (hold_rises - holds != 1) fail($sformatf("%0d searches on a held near-edge flag, 1 expected", hold_rises - holds));
    bus_read(STATUS, value);
    if (!value[NEAR_EDGE] || !value[LOCKED] || !clk_en) fail($sformatf("near edge: STATUS = %h, clk_en %b", value, clk_en));
    if (band != band_15) fail("near edge moved the band");
    near_hi = 1'b0;

    // S4 and a same-band hop: 15 -> 14 with TABLE[6] in the same band; the gate stays open
    bus_write(TABLE + 6'd24, {28'd0, 1'b1, 3'(band_15)});
    gates = gate_falls;
    bus_write(RATIO, 32'd6);
    written = $realtime;
    if (!dut.u_regs.status[HOP_BUSY] || dut.u_regs.status[LOCKED])
      fail("RATIO write: hop_busy not set or locked not cleared in the same cycle");
    wait_status(LOCKED, 1'b1, 20.0, "same-band hop");
    if ($realtime - written < LOCK_WINDOWS * WINDOW_CYCLES * TREF) fail("locked before fresh windows at the new ratio");
    bus_read(STATUS, value);
    if (value[HOP_BUSY]) fail("hop_busy after lock");
    if (p != 3'd6) fail($sformatf("p = %0d after the hop to 14", p));
    if (gate_falls != gates) fail("gate closed on a same-band hop");

    // band hop: 14 -> 8, no table entry, so a search with the gate closed
    bus_write(RATIO, 32'd0);
    wait_status(LOCKED, 1'b1, 40.0, "band hop to 8");
    bus_read(TABLE, entry);
    if (!entry[3]) fail("TABLE[0] not filled by the search");
    if (p != 3'd0) fail($sformatf("p = %0d at N = 8", p));
    bus_write(STATUS, 32'h1a);

    // S2: ref stops while locked; the gate closes before hold (checked throughout); STATUS on pclk
    #(3000.0);
    stop_ref();
    #(2000.0);
    if (clk_en || !hold) fail("no holdover with ref stopped");
    bus_read(STATUS, value);
    if (!value[REF_LOST] || value[LOCKED]) fail($sformatf("ref stopped while locked: STATUS = %h", value));
    ref_running = 1'b1;
    wait_status(LOCKED, 1'b1, 40.0, "relock after ref returned");
    bus_read(STATUS, value);
    if (!value[LOL]) fail("loss of lock not recorded");
    bus_write(STATUS, 32'h1a);

    // D7: ref stops during band search; STATUS read with ref stopped shows the search ended in error
    bus_write(CTRL, 32'h5);
    #(3000.0);
    if (!hold) fail("relock did not start a search");
    stop_ref();
    #(20000.0);
    bus_read(STATUS, value);
    if (!value[CAL_ERR] || value[CAL_BUSY] || !value[REF_LOST]) fail($sformatf("ref stopped in search: STATUS = %h", value));
    $display("ref stopped in band search: STATUS = %h read with ref stopped", value);
    ref_running = 1'b1;
    #(2000.0);
    if (!hold || clk_en) fail("not held after the failed search");
    bus_write(STATUS, 32'h1a);
    bus_write(CTRL, 32'h5);
    wait_status(LOCKED, 1'b1, 40.0, "relock after the failed search");

    // dead ring: counts under the floor end the search in error, never in band 7
    dead = 1'b1;
    bus_write(CTRL, 32'h5);
    wait_status(CAL_ERR, 1'b1, 40.0, "dead ring");
    bus_read(STATUS, value);
    if (value[LOCKED] || clk_en) fail("locked with a dead ring");
    dead = 1'b0;
    bus_write(STATUS, 32'h1a);
    bus_write(CTRL, 32'h5);
    wait_status(LOCKED, 1'b1, 40.0, "relock after the dead ring");
    if (irq) begin
      bus_read(STATUS, value);
      fail($sformatf("irq with STATUS = %h", value));
    end

    // calibrate: a search at every ratio fills the table, then lock at the current ratio
    bus_write(CTRL, 32'h3);
    if (!dut.u_regs.status[CAL_BUSY] || dut.u_regs.status[LOCKED])
      fail("calibrate write: cal_busy not set or locked not cleared in the same cycle");
    #(1000.0);
    bus_read(STATUS, value);
    if (!value[CAL_BUSY]) fail("calibrate not busy");
    wait_status(CAL_BUSY, 1'b0, CALIBRATE_US, "calibrate");
    wait_status(LOCKED, 1'b1, 20.0, "lock after calibrate");
    $display("calibrate: limit %0.1f us, the longest search at every ratio", CALIBRATE_US);
    for (int k = 0; k < 8; k++) begin
      bus_read(TABLE + 6'(4 * k), entry);
      if (!entry[3] || !reachable(entry[2:0], 8 + k)) fail($sformatf("TABLE[%0d] = %h after calibrate", k, entry));
    end

    $display("rr_ctrl_tb: failures = %0d", failures);
    if (failures != 0) $fatal(1, "rr_ctrl_tb failed");
    $finish;
  end

endmodule
