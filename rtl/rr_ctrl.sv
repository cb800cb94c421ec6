module rr_ctrl (
  // bus
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        irq,

  // from the macro
  input  logic        ref_clk,
  input  logic        fdiv,
  input  logic        near_lo,
  input  logic        near_hi,

  // to the macro
  output logic        en,
  output logic        hold,
  output logic [2:0]  band,
  output logic [2:0]  p,
  output logic        clk_en,
  output logic        locked
);

  localparam int COUNT_BITS = 10;

  // resets: asserted at once, released on each domain's own clock. The fdiv domain is also held
  // while the en pin is low and wakes on the third fdiv edge after en, so the divider's first two
  // periods, short from its unknown start, are never counted.
  logic pclk_rst_n;
  logic ref_rst_n;
  logic fdiv_rst_n;
  logic fdiv_arst_n;

  assign fdiv_arst_n = presetn && en;

  rr_reset u_pclk_reset (.clk(pclk), .arst_n(presetn), .rst_n(pclk_rst_n));
  rr_reset u_ref_reset (.clk(ref_clk), .arst_n(presetn), .rst_n(ref_rst_n));
  rr_reset u_fdiv_reset (.clk(fdiv), .arst_n(fdiv_arst_n), .rst_n(fdiv_rst_n));

  // registers
  logic        ctrl_en;
  logic        seq_en;
  logic        calibrate;
  logic        relock;
  logic [2:0]  ratio;
  logic        ratio_request;
  logic [31:0] table_entries;
  logic        table_write;
  logic [2:0]  table_index;
  logic [3:0]  table_entry;

  logic        seq_hold;
  logic        seq_locked;
  logic        gate;
  logic        searching;
  logic        cal_busy;
  logic        near_edge;
  logic        lol_event;
  logic        cal_err_event;
  logic        ref_gap_event;
  logic        calibrate_seen;
  logic        relock_seen;
  logic        command_open;
  logic        ratio_taken;
  logic        ratio_open;

  logic        wd_search_dead;
  logic        wd_gap;
  logic        wd_missing;
  logic        wd_tripped;
  logic        wd_hold;
  logic        wd_clk_en;
  logic        wd_beat;

  rr_regs u_regs (
    .pclk(pclk), .rst_n(pclk_rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .irq(irq),
    .ctrl_en(ctrl_en), .calibrate(calibrate), .relock(relock), .ratio(ratio), .ratio_request(ratio_request),
    .seq_locked(seq_locked), .seq_cal_busy(cal_busy), .seq_near_edge(near_edge), .seq_band(band),
    .seq_lol(lol_event), .seq_cal_err(cal_err_event), .seq_ratio_open(ratio_open),
    .seq_ratio_taken(ratio_taken), .seq_en(seq_en), .seq_ref_gap(ref_gap_event),
    .seq_calibrate_seen(calibrate_seen), .seq_relock_seen(relock_seen), .seq_command_open(command_open),
    .ref_beat(wd_beat), .wd_search_dead(wd_search_dead), .wd_missing(wd_missing), .wd_tripped(wd_tripped),
    .table_entries(table_entries), .table_write(table_write), .table_index(table_index),
    .table_entry(table_entry)
  );

  // band table
  logic [31:0] ref_entries;
  logic        table_found;
  logic [2:0]  found_index;

  rr_table u_table (
    .pclk(pclk), .pclk_rst_n(pclk_rst_n),
    .bus_write(table_write), .bus_index(table_index), .bus_entry(table_entry), .entries(table_entries),
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .found(table_found), .found_index(found_index), .found_band(band), .ref_entries(ref_entries)
  );

  // fdiv count at ref's falls
  logic [COUNT_BITS-1:0] count;

  rr_count #(.BITS(COUNT_BITS)) u_count (
    .fdiv(fdiv), .fdiv_rst_n(fdiv_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .count(count)
  );

  // band search
  logic                  band_start;
  logic                  band_abort;
  logic                  band_set;
  logic [2:0]            band_set_value;
  logic                  band_done;
  logic                  band_error;
  logic                  band_retried;

  rr_band #(.BITS(COUNT_BITS)) u_band (
    .clk(ref_clk), .rst_n(ref_rst_n), .count(count),
    .start(band_start), .abort(band_abort), .set(band_set), .set_band(band_set_value), .gap(wd_gap),
    .band(band), .done(band_done), .error(band_error), .retried(band_retried)
  );

  // lock detector
  logic lock_enable;
  logic lock_restart;
  logic lock_mask;
  logic lock_locked;
  logic lock_settled;
  logic lock_lost;

  rr_lock #(.BITS(COUNT_BITS)) u_lock (
    .clk(ref_clk), .rst_n(ref_rst_n), .count(count),
    .enable(lock_enable), .restart(lock_restart), .mask(lock_mask),
    .locked(lock_locked), .settled(lock_settled), .lost(lock_lost)
  );

  // ratio launch
  logic       hop_clear;
  logic       hop_load;
  logic [2:0] hop_ratio;
  logic       hop_busy;

  rr_hop u_hop (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .clear(hop_clear), .load(hop_load), .ratio(hop_ratio), .busy(hop_busy),
    .fdiv(fdiv), .fdiv_rst_n(fdiv_rst_n), .p(p)
  );

  // sequencer
  rr_seq u_seq (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .ctrl_en(ctrl_en), .calibrate(calibrate), .relock(relock), .ratio_bus(ratio), .ratio_request(ratio_request),
    .near_lo(near_lo), .near_hi(near_hi),
    .wd_search_dead(wd_search_dead), .wd_tripped(wd_tripped),
    .table_entries(ref_entries), .table_found(table_found), .table_index(found_index),
    .band_start(band_start), .band_abort(band_abort), .band_set(band_set), .band_set_value(band_set_value),
    .band(band), .band_done(band_done), .band_error(band_error), .band_retried(band_retried),
    .lock_enable(lock_enable), .lock_restart(lock_restart), .lock_mask(lock_mask),
    .lock_locked(lock_locked), .lock_settled(lock_settled), .lock_lost(lock_lost),
    .hop_clear(hop_clear), .hop_load(hop_load), .hop_ratio(hop_ratio), .hop_busy(hop_busy),
    .en(seq_en), .hold(seq_hold), .gate(gate), .searching(searching), .cal_busy(cal_busy),
    .locked(seq_locked), .near_edge(near_edge),
    .lol_event(lol_event), .cal_err_event(cal_err_event), .ref_gap_event(ref_gap_event),
    .calibrate_seen(calibrate_seen), .relock_seen(relock_seen), .command_open(command_open),
    .ratio_taken(ratio_taken), .ratio_open(ratio_open)
  );

  // watchdog: holdover and the gate's enable, from fdiv
  rr_watchdog u_watchdog (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .fdiv(fdiv), .fdiv_rst_n(fdiv_rst_n),
    .searching(searching), .closed(!seq_hold), .open(gate),
    .search_dead(wd_search_dead), .gap(wd_gap), .missing(wd_missing), .tripped(wd_tripped),
    .hold(wd_hold), .clk_en(wd_clk_en), .beat(wd_beat)
  );

  // CTRL.en = 0 reaches en and hold from pclk as well, since a stopped ref freezes the sequencer
  assign en = seq_en && ctrl_en;

  // any holds the loop: the sequencer, the watchdog while ref is gone, or CTRL.en = 0
  assign hold = seq_hold || wd_hold || !ctrl_en;

  // The gate opens from fdiv, after the sequencer's enable has crossed, and closes from whichever
  // domain closes it first: ref for band search and hops (fdiv may have stopped with a dead ring),
  // fdiv in holdover. d2s retimes the level on its own clock.
  assign clk_en = wd_clk_en && gate;

  // the pin drops with the gate in holdover, when the sequencer's own state is frozen
  assign locked = seq_locked && clk_en;

endmodule
