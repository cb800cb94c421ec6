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

  // to the sequencer (ref)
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
  input  logic        seq_ratio_done,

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

  // levels from ref: locked, cal_busy, near_edge; toggles from ref: loss of lock, search error,
  // ratio done
  logic locked_s;
  logic cal_busy_s;
  logic near_edge_s;
  logic lol_s;
  logic cal_err_s;
  logic ratio_done_s;

  rr_sync #(.WIDTH(6)) u_ref_sync (
    .clk(pclk), .rst_n(rst_n),
    .d({seq_locked, seq_cal_busy, seq_near_edge, seq_lol, seq_cal_err, seq_ratio_done}),
    .q({locked_s, cal_busy_s, near_edge_s, lol_s, cal_err_s, ratio_done_s})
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
  logic       lol;
  logic       cal_err;
  logic       ref_lost;
  logic       hop_busy;
  logic       lol_last;
  logic       cal_err_last;
  logic       search_dead_last;
  logic       ref_gone_last;

  assign ctrl_en = en;
  // S4: set by the RATIO write itself, cleared only when the sequencer has locked at the new ratio
  assign hop_busy = ratio_request ^ ratio_done_s;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      en <= 1'b0;
      calibrate <= 1'b0;
      relock <= 1'b0;
      ratio <= 3'd0;
      ratio_request <= 1'b0;
      lol <= 1'b0;
      cal_err <= 1'b0;
      ref_lost <= 1'b0;
      lol_last <= 1'b0;
      cal_err_last <= 1'b0;
      search_dead_last <= 1'b0;
      ref_gone_last <= 1'b0;
      band_last <= 3'd0;
      band <= 3'd0;
      irq <= 1'b0;
    end else begin
      lol_last <= lol_s;
      cal_err_last <= cal_err_s;
      search_dead_last <= search_dead_s;
      ref_gone_last <= ref_gone_s;
      band_last <= band_s;
      if (band_s == band_last) band <= band_s;

      // writes; calibrate and relock are toggles, taken once each
      if (write && paddr == CTRL) begin
        en <= pwdata[0];
        if (pwdata[1]) calibrate <= ~calibrate;
        if (pwdata[2]) relock <= ~relock;
      end
      if (write && paddr == RATIO) begin
        ratio <= pwdata[2:0];
        ratio_request <= ~ratio_request;
      end

      // sticky flags: set wins over a write of one to clear
      if (lol_s != lol_last) lol <= 1'b1;
      else if (write_status && pwdata[1]) lol <= 1'b0;

      if (cal_err_s != cal_err_last || (search_dead_s && !search_dead_last)) cal_err <= 1'b1;
      else if (write_status && pwdata[3]) cal_err <= 1'b0;

      if (ref_gone_s && !ref_gone_last) ref_lost <= 1'b1;
      else if (write_status && pwdata[4]) ref_lost <= 1'b0;

      irq <= lol || cal_err || ref_lost;
    end
  end

  // reads
  logic [31:0] status;

  assign table_read = table_entries[paddr[4:2]*4 +: 4];
  // the watchdog's levels override what the sequencer last said, since a stopped ref froze it
  assign status = {25'd0, hop_busy, near_edge_s, ref_lost, cal_err, cal_busy_s && !search_dead_s, lol,
                   locked_s && !hop_busy && !ref_gone_s};

  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite) begin
      if (paddr == CTRL) prdata = {31'd0, en};
      else if (paddr == RATIO) prdata = {29'd0, ratio};
      else if (paddr == STATUS) prdata = status;
      else if (paddr == BAND) prdata = {29'd0, band};
      else if (table_address) prdata = {28'd0, table_read};
    end
  end

endmodule
