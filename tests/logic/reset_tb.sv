`timescale 1ns / 1ps

module reset_tb;

  localparam real PCLK_PERIOD = 20.0;
  localparam real REF_PERIOD = 15.625;
  localparam int OUTPUT_BITS = 44;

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

  // both clocks run; fdiv stays low, as it does with the ring off
  always #(PCLK_PERIOD / 2) pclk = ~pclk;
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  string names [OUTPUT_BITS];

  assign outputs = {prdata, pready, irq, en, hold, band, p, clk_en, locked};

  initial begin
    for (int i = 0; i < 32; i++) names[OUTPUT_BITS - 1 - i] = $sformatf("prdata[%0d]", 31 - i);
    names[11] = "pready";
    names[10] = "irq";
    names[9] = "en";
    names[8] = "hold";
    for (int i = 0; i < 3; i++) names[5 + i] = $sformatf("band[%0d]", i);
    for (int i = 0; i < 3; i++) names[2 + i] = $sformatf("p[%0d]", i);
    names[1] = "clk_en";
    names[0] = "locked";
  end

  // an output bit counts once if it is x or z at any check
  task automatic check();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  int count;

  initial begin
    // Reset falls at 1 ns: a simulator starts no process on a variable's initial value, so a reset
    // low from time 0 would reach only the flops whose clocks run. Held for ten reference cycles,
    // checked over the last five.
    #1 presetn = 1'b0;
    repeat (5) @(posedge ref_clk);
    repeat (5) begin
      @(negedge ref_clk);
      check();
    end
    presetn = 1'b1;

    // after release: every register read, each over a setup and an access cycle
    for (int address = 0; address < 64; address++) begin
      @(negedge pclk);
      psel = 1'b1;
      penable = 1'b0;
      paddr = 6'(address);
      #1 check();
      @(negedge pclk);
      penable = 1'b1;
      #1 check();
    end
    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
    repeat (200) begin
      @(negedge ref_clk);
      check();
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown[i]) begin
        count++;
        $display("unknown output: %s", names[i]);
      end
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
