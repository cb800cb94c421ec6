module rr_hop (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       clear,
  input  logic       load,
  input  logic [2:0] ratio,
  output logic       busy,
  input  logic       fdiv,
  input  logic       fdiv_rst_n,
  output logic [2:0] p
);

  // Request (ref): the ratio is held until the launch is acknowledged. A load that meets a launch
  // still in flight waits in next and goes out after the acknowledge.
  logic [2:0] target;
  logic [2:0] next;
  logic       pending;
  logic       request;
  logic       done;
  logic       in_flight;
  logic       seen;
  logic       acknowledge;

  assign in_flight = request ^ done;
  assign busy = pending || in_flight;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      target <= 3'd0;
      next <= 3'd0;
      pending <= 1'b0;
      request <= 1'b0;
    end else if (clear) begin
      // en = 0 resets the fdiv side to p = 0
      target <= 3'd0;
      pending <= 1'b0;
      request <= 1'b0;
    end else if (load && !in_flight) begin
      target <= ratio;
      request <= ~request;
      pending <= 1'b0;
    end else if (load) begin
      next <= ratio;
      pending <= 1'b1;
    end else if (pending && !in_flight) begin
      target <= next;
      request <= ~request;
      pending <= 1'b0;
    end
  end

  // launch acknowledge, fdiv to ref
  rr_sync u_done_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(acknowledge), .q(done));

  // Launch (fdiv): p changes just after fdiv falls. The divider reads p0 at fdiv's fall, p1 at its
  // rise and p2 two cycles before the next rise, so only this edge reaches every cell in one period.
  rr_sync_fall u_request_sync (.clk(fdiv), .rst_n(fdiv_rst_n), .d(request), .q(seen));

  always_ff @(negedge fdiv or negedge fdiv_rst_n) begin
    if (!fdiv_rst_n) begin
      p <= 3'd0;
      acknowledge <= 1'b0;
    end else if (seen != acknowledge) begin
      // target has been stable since request changed, two fdiv cycles ago at least
      p <= target;
      acknowledge <= seen;
    end
  end

endmodule
