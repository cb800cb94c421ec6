module rr_table (
  input  logic        pclk,
  input  logic        pclk_rst_n,
  input  logic        bus_write,
  input  logic [2:0]  bus_index,
  input  logic [3:0]  bus_entry,
  output logic [31:0] entries,
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        found,
  input  logic [2:0]  found_index,
  input  logic [2:0]  found_band,
  output logic [31:0] ref_entries
);

  // Eight entries of {valid, band[2:0]}, entry k for N = 8 + k. They are kept on pclk, so the bus
  // reads them while ref is stopped.

  // band search results (ref), held until the next search
  logic [2:0] held_index;
  logic [2:0] held_band;
  logic       request;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      held_index <= 3'd0;
      held_band <= 3'd0;
      request <= 1'b0;
    end else if (found) begin
      held_index <= found_index;
      held_band <= found_band;
      request <= ~request;
    end
  end

  // request toggle, ref to pclk; the held result has been stable since it toggled
  logic request_s;
  logic request_last;

  rr_sync u_request_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(request), .q(request_s));

  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      request_last <= 1'b0;
      entries <= '0;
    end else begin
      request_last <= request_s;
      if (bus_write) entries[bus_index*4 +: 4] <= bus_entry;
      if (request_s != request_last) entries[held_index*4 +: 4] <= {1'b1, held_band};
    end
  end

  // Table, pclk to ref: every bit alone. An entry is written by the bus ahead of the ratio request
  // that uses it. A search's own result is read from the ref side until the copy holds it, because
  // the sequencer may ask for it in the next cycle. The pclk side echoes the request when it has
  // written the entry, and the echo passes one flop more than the entries.
  logic [31:0] copy;
  logic        stored_s;
  logic        stored;

  rr_sync #(.WIDTH(32)) u_entries_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(entries), .q(copy));
  rr_sync u_stored_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(request_last), .q(stored_s));

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) stored <= 1'b0;
    else stored <= stored_s;
  end

  always_comb begin
    ref_entries = copy;
    if (found) ref_entries[found_index*4 +: 4] = {1'b1, found_band};
    else if (request != stored) ref_entries[held_index*4 +: 4] = {1'b1, held_band};
  end

endmodule
