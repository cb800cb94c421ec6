// rr_ctrl's ports with three output bits unknown: prdata[5] (x), band[1] (z) and clk_en (x)
module rr_ctrl (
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
  input  logic        ref_clk,
  input  logic        fdiv,
  input  logic        near_lo,
  input  logic        near_hi,
  output logic        en,
  output logic        hold,
  output logic [2:0]  band,
  output logic [2:0]  p,
  output logic        clk_en,
  output logic        locked
);
  assign prdata = {26'd0, 1'bx, 5'd0};
  assign pready = 1'b1;
  assign irq = 1'b0;
  assign en = 1'b0;
  assign hold = 1'b1;
  assign band = 3'b0z0;
  assign p = 3'd0;
  assign clk_en = 1'bx;
  assign locked = 1'b0;
endmodule
