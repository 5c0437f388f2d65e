module mekref_gate (
  input  logic ref_clk,
  input  logic run,
  output logic gate
);

  logic ref_run, ref_gated;
  logic [9:0] count;

  // the counter is held in reset and its clock stopped unless a search runs
  mekref_sync u_run (
    .clk(ref_clk), .rst_n(run), .d(1'b1), .q(ref_run));

  mekref_clock_gate u_clock (
    .clk(ref_clk), .enable(ref_run), .gated(ref_gated));

  // gate toggles at every wrap, so each level lasts 1024 reference cycles
  always_ff @(posedge ref_gated or negedge ref_run)
    if (!ref_run) begin
      count <= '0;
      gate <= 1'b0;
    end else begin
      count <= count + 10'd1;
      if (&count)
        gate <= ~gate;
    end

endmodule
