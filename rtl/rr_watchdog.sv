module rr_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fdiv,
  input  logic fdiv_rst_n,
  input  logic searching,
  input  logic closed,
  input  logic open,
  output logic search_dead,
  output logic gap,
  output logic missing,
  output logic tripped,
  output logic hold,
  output logic clk_en,
  output logic beat
);

  // fdiv edges without a reference edge: the end of band search, holdover when the loop is closed
  localparam int SEARCH_EDGES = 256;
  localparam int TRIP_EDGES = 8;
  // fdiv edges from closing the gate to asserting hold
  localparam int HOLD_DELAY = 3;
  // A Gray count of ref edges, not a toggle: a toggle read at fdiv = fref/2 or fref/4 never seems to
  // change. Eight bits alias only at fdiv = fref/256, far below the count floor of band search.
  localparam int REF_BITS = 8;

  // reference edges (ref)
  logic [REF_BITS-1:0] ref_edges;
  logic [REF_BITS-1:0] ref_gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_edges <= '0;
      ref_gray <= '0;
    end else begin
      ref_edges <= ref_edges + 1'b1;
      ref_gray <= (ref_edges + 1'b1) ^ ((ref_edges + 1'b1) >> 1);
    end
  end

  // Changes every 8 reference cycles (125 ns), slow enough for any pclk above 8 MHz to see each level
  assign beat = ref_edges[3];

  // Gray count of ref edges, fdiv
  logic [REF_BITS-1:0] ref_seen;
  logic [REF_BITS-1:0] ref_last;

  rr_sync #(.WIDTH(REF_BITS)) u_ref_sync (.clk(fdiv), .rst_n(fdiv_rst_n), .d(ref_gray), .q(ref_seen));

  // sequencer modes, ref to fdiv
  logic searching_s;
  logic closed_s;
  logic open_s;

  rr_sync #(.WIDTH(3)) u_mode_sync (
    .clk(fdiv), .rst_n(fdiv_rst_n), .d({searching, closed, open}), .q({searching_s, closed_s, open_s})
  );

  // fdiv edges since the last reference edge
  logic [8:0] since;
  logic       trip;
  logic [1:0] hold_wait;

  assign trip = closed_s && (since >= 9'(TRIP_EDGES));

  always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
    if (!fdiv_rst_n) begin
      ref_last <= '0;
      since <= '0;
      search_dead <= 1'b0;
      missing <= 1'b0;
      tripped <= 1'b0;
      hold_wait <= '0;
      hold <= 1'b0;
      clk_en <= 1'b0;
    end else begin
      ref_last <= ref_seen;
      if (ref_seen != ref_last) since <= '0;
      else if (since != 9'(SEARCH_EDGES)) since <= since + 1'b1;

      missing <= since == 9'(SEARCH_EDGES);
      search_dead <= searching_s && (search_dead || since == 9'(SEARCH_EDGES));

      // Holdover: the gate closes at the trip and hold follows HOLD_DELAY edges later, so the tile
      // never sees the clock run down. Both stay until the sequencer has opened the loop and closed
      // the gate itself.
      if (trip) tripped <= 1'b1;
      else if (!closed_s && !open_s) tripped <= 1'b0;

      if (!tripped) hold_wait <= '0;
      else if (hold_wait != 2'(HOLD_DELAY - 1)) hold_wait <= hold_wait + 1'b1;
      hold <= tripped && (hold_wait == 2'(HOLD_DELAY - 1));

      clk_en <= open_s && !tripped && !trip;
    end
  end

  // a short gap in band search, a toggle once a gap: the trial's count is too high
  always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
    if (!fdiv_rst_n) gap <= 1'b0;
    else if (searching_s && since == 9'(TRIP_EDGES)) gap <= ~gap;
  end

endmodule
