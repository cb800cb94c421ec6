module rr_count #(
  parameter int BITS = 10
) (
  input  logic            fdiv,
  input  logic            fdiv_rst_n,
  input  logic            ref_clk,
  input  logic            ref_rst_n,
  output logic [BITS-1:0] count
);

  // fdiv rises, kept in Gray code
  logic [BITS-1:0] rises;
  logic [BITS-1:0] rises_gray;

  always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
    if (!fdiv_rst_n) begin
      rises <= '0;
      rises_gray <= '0;
    end else begin
      rises <= rises + 1'b1;
      rises_gray <= (rises + 1'b1) ^ ((rises + 1'b1) >> 1);
    end
  end

  // Captured on ref's falling edge: at lock fdiv rises with ref, so a capture at ref's rise would
  // count an edge or miss it at random. Only one bit changes at a time, so a capture that meets a
  // change reads the old or the new count. The capture has half a cycle to settle before the rise.
  logic [BITS-1:0] captured;
  logic [BITS-1:0] settled;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) captured <= '0;
    else captured <= rises_gray;
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) settled <= '0;
    else settled <= captured;
  end

  function automatic logic [BITS-1:0] binary(input logic [BITS-1:0] gray);
    logic [BITS-1:0] value;
    value[BITS-1] = gray[BITS-1];
    for (int i = BITS - 2; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  assign count = binary(settled);

endmodule
