module rr_sync_fall (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  // two-flop synchroniser on the falling edge
  logic meta;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= 1'b0;
      q <= 1'b0;
    end else begin
      meta <= d;
      q <= meta;
    end
  end

endmodule
