module rr_regs (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  // no register uses the upper bits
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        irq,

  // to the sequencer (ref) and the macro's en and hold
  output logic        ctrl_en,
  output logic        calibrate,
  output logic        relock,
  output logic [2:0]  ratio,
  output logic        ratio_request,

  // from the sequencer (ref)
  input  logic        seq_locked,
  input  logic        seq_cal_busy,
  input  logic        seq_near_edge,
  input  logic [2:0]  seq_band,
  input  logic        seq_lol,
  input  logic        seq_cal_err,
  input  logic        seq_ratio_open,
  input  logic        seq_ratio_taken,
  input  logic        seq_en,
  input  logic        seq_ref_gap,
  input  logic        seq_calibrate_seen,
  input  logic        seq_relock_seen,
  input  logic        seq_command_open,
  input  logic        ref_beat,

  // from the watchdog (fdiv)
  input  logic        wd_search_dead,
  input  logic        wd_missing,
  input  logic        wd_tripped,

  // band table (pclk)
  input  logic [31:0] table_entries,
  output logic        table_write,
  output logic [2:0]  table_index,
  output logic [3:0]  table_entry
);

  localparam logic [5:0] CTRL = 6'h00;
  localparam logic [5:0] RATIO = 6'h04;
  localparam logic [5:0] STATUS = 6'h08;
  localparam logic [5:0] BAND = 6'h0c;
  localparam logic [5:0] TABLE = 6'h20;
  // No reference when its beat has not changed for this many pclk cycles. A beat level lasts 125 ns,
  // at most 26 cycles of a 200 MHz pclk, and 64 cycles are 1.28 us at 50 MHz.
  localparam int REF_QUIET_CYCLES = 64;

  logic       write;
  logic       write_status;
  logic       table_address;
  logic [3:0] table_read;

  assign pready = 1'b1;
  assign write = psel && penable && pwrite;
  assign write_status = write && (paddr == STATUS);
  assign table_address = (paddr & 6'h23) == TABLE;
  assign table_write = write && table_address;
  assign table_index = paddr[4:2];
  assign table_entry = pwdata[3:0];

  // levels from ref: locked, cal_busy, near_edge, the sequencer's en, a command or a ratio taken and
  // not yet locked at; toggles from ref: loss of lock, search error, reference gap in search, the
  // reference's beat; toggles echoed by ref: calibrate, relock, ratio taken
  logic locked_s;
  logic cal_busy_s;
  logic near_edge_s;
  logic seq_en_s;
  logic lol_s;
  logic cal_err_s;
  logic ref_gap_s;
  logic calibrate_seen_s;
  logic relock_seen_s;
  logic ratio_taken_s;
  logic ratio_open_s;
  logic command_open_s;
  logic ref_beat_s;

  rr_sync #(.WIDTH(13)) u_ref_sync (
    .clk(pclk), .rst_n(rst_n),
    .d({seq_locked, seq_cal_busy, seq_near_edge, seq_en, seq_lol, seq_cal_err, seq_ref_gap,
        seq_calibrate_seen, seq_relock_seen, seq_ratio_taken, seq_ratio_open, seq_command_open, ref_beat}),
    .q({locked_s, cal_busy_s, near_edge_s, seq_en_s, lol_s, cal_err_s, ref_gap_s,
        calibrate_seen_s, relock_seen_s, ratio_taken_s, ratio_open_s, command_open_s, ref_beat_s})
  );

  // band, ref to pclk: taken when two synchronised samples agree, so a read never mixes two codes
  logic [2:0] band_s;
  logic [2:0] band_last;
  logic [2:0] band;

  rr_sync #(.WIDTH(3)) u_band_sync (.clk(pclk), .rst_n(rst_n), .d(seq_band), .q(band_s));

  // watchdog levels, fdiv to pclk: they hold until the sequencer answers, on ref
  logic search_dead_s;
  logic ref_gone_s;

  rr_sync #(.WIDTH(2)) u_wd_sync (
    .clk(pclk), .rst_n(rst_n), .d({wd_search_dead, wd_missing | wd_tripped}), .q({search_dead_s, ref_gone_s})
  );

  // control and status
  logic       en;
  logic       en_next;
  logic       write_ctrl;
  logic       calibrate_pending;
  logic       relock_pending;
  logic       command_in_flight;
  logic       command_echoed;
  logic       command_busy;
  logic       calibrate_seen_last;
  logic       relock_seen_last;
  logic [2:0] ratio_written;
  logic       ratio_pending;
  logic       ratio_in_flight;
  logic       ratio_taken_last;
  logic       lol;
  logic       cal_err;
  logic       ref_lost;
  logic       hop_busy;
  logic       lol_last;
  logic       cal_err_last;
  logic       ref_gap_last;
  logic       search_dead_last;
  logic       ref_gone_last;
  logic       ref_beat_last;
  logic [6:0] ref_quiet;
  logic       ref_quiet_end;
  logic       ref_quiet_full;

  assign write_ctrl = write && (paddr == CTRL);
  assign en_next = write_ctrl ? pwdata[0] : en;

  // The ratio in flight to ref is held until the sequencer has taken it, and a later write waits
  // in ratio_written. S4: busy from the write itself until lock at the last ratio written. The
  // taken toggle and the open level may cross a cycle apart, so the cycle after a change is busy.
  assign ratio_in_flight = ratio_request != ratio_taken_s;
  assign hop_busy = ratio_pending || ratio_in_flight || ratio_taken_s != ratio_taken_last || ratio_open_s;

  // A command is busy from its write until the sequencer has taken it and locked or failed. Its own
  // toggle and echo decide, never a level from before the write, and the echo and the open level may
  // cross a cycle apart.
  assign command_in_flight = calibrate != calibrate_seen_s || relock != relock_seen_s;
  assign command_echoed = calibrate_seen_s != calibrate_seen_last || relock_seen_s != relock_seen_last;

  // no reference with CTRL.en = 1, also one that never ran
  assign ref_quiet_end = en && ref_beat_s == ref_beat_last && ref_quiet == 7'(REF_QUIET_CYCLES - 1);
  assign ref_quiet_full = ref_quiet == 7'(REF_QUIET_CYCLES);

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      en <= 1'b0;
      ctrl_en <= 1'b0;
      calibrate <= 1'b0;
      relock <= 1'b0;
      calibrate_pending <= 1'b0;
      relock_pending <= 1'b0;
      command_busy <= 1'b0;
      calibrate_seen_last <= 1'b0;
      relock_seen_last <= 1'b0;
      ratio <= 3'd0;
      ratio_written <= 3'd0;
      ratio_pending <= 1'b0;
      ratio_request <= 1'b0;
      lol <= 1'b0;
      cal_err <= 1'b0;
      ref_lost <= 1'b0;
      lol_last <= 1'b0;
      cal_err_last <= 1'b0;
      ref_gap_last <= 1'b0;
      ratio_taken_last <= 1'b0;
      search_dead_last <= 1'b0;
      ref_gone_last <= 1'b0;
      ref_beat_last <= 1'b0;
      ref_quiet <= '0;
      band_last <= 3'd0;
      band <= 3'd0;
      irq <= 1'b0;
    end else begin
      lol_last <= lol_s;
      cal_err_last <= cal_err_s;
      ref_gap_last <= ref_gap_s;
      ratio_taken_last <= ratio_taken_s;
      search_dead_last <= search_dead_s;
      ref_gone_last <= ref_gone_s;
      ref_beat_last <= ref_beat_s;
      calibrate_seen_last <= calibrate_seen_s;
      relock_seen_last <= relock_seen_s;
      band_last <= band_s;
      if (band_s == band_last) band <= band_s;

      // V3: en falls at once, also to the macro's pins, and rises again only after the sequencer
      // has gone off, so it sees every en = 0 however short
      en <= en_next;
      ctrl_en <= en_next && (ctrl_en || !seq_en_s);

      // calibrate and relock wait until the sequencer is on and has seen the last toggle, so none
      // meets it off or cancels another
      if (calibrate_pending && ctrl_en && seq_en_s && calibrate == calibrate_seen_s) begin
        calibrate <= ~calibrate;
        calibrate_pending <= 1'b0;
      end
      if (relock_pending && ctrl_en && seq_en_s && relock == relock_seen_s) begin
        relock <= ~relock;
        relock_pending <= 1'b0;
      end
      if (!en_next) begin
        calibrate_pending <= 1'b0;
        relock_pending <= 1'b0;
      end else if (write_ctrl) begin
        if (pwdata[1]) calibrate_pending <= 1'b1;
        if (pwdata[2]) relock_pending <= 1'b1;
      end

      // Busy ends at the watchdog's search error as well, since the sequencer stops with ref and
      // keeps the command open until ref returns.
      if (!en_next) command_busy <= 1'b0;
      else if (write_ctrl && (pwdata[1] || pwdata[2])) command_busy <= 1'b1;
      else if (!calibrate_pending && !relock_pending && !command_in_flight && !command_echoed
               && (!command_open_s || (search_dead_s && !search_dead_last))) command_busy <= 1'b0;

      if (!en || ref_beat_s != ref_beat_last) ref_quiet <= '0;
      else if (ref_quiet != 7'(REF_QUIET_CYCLES)) ref_quiet <= ref_quiet + 1'b1;

      // V1: a new ratio is sent only while none is in flight
      if (ratio_pending && !ratio_in_flight) begin
        ratio <= ratio_written;
        ratio_request <= ~ratio_request;
        ratio_pending <= 1'b0;
      end
      if (write && paddr == RATIO) begin
        ratio_written <= pwdata[2:0];
        ratio_pending <= 1'b1;
      end

      // sticky flags: set wins over a write of one to clear
      if (lol_s != lol_last) lol <= 1'b1;
      else if (write_status && pwdata[1]) lol <= 1'b0;

      if (cal_err_s != cal_err_last || (search_dead_s && !search_dead_last)) cal_err <= 1'b1;
      else if (write_status && pwdata[3]) cal_err <= 1'b0;

      if ((ref_gone_s && !ref_gone_last) || ref_gap_s != ref_gap_last || ref_quiet_end) ref_lost <= 1'b1;
      else if (write_status && pwdata[4]) ref_lost <= 1'b0;

      irq <= lol || cal_err || ref_lost;
    end
  end

  // reads
  logic [31:0] status;

  assign table_read = table_entries[paddr[4:2]*4 +: 4];
  // the watchdog's levels override what the sequencer last said, since a stopped ref froze it
  assign status = {25'd0, hop_busy, near_edge_s, ref_lost, cal_err, (cal_busy_s && !search_dead_s) || command_busy,
                   lol, locked_s && !hop_busy && !command_busy && !ref_gone_s && !ref_quiet_full && ctrl_en};

  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite) begin
      if (paddr == CTRL) prdata = {31'd0, en};
      else if (paddr == RATIO) prdata = {29'd0, ratio_written};
      else if (paddr == STATUS) prdata = status;
      else if (paddr == BAND) prdata = {29'd0, band};
      else if (table_address) prdata = {28'd0, table_read};
    end
  end

endmodule
