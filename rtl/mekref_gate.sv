module mekref_gate (
  input  logic ref_clk,
  input  logic rst_n,
  output logic gate
);

  logic ref_rst_n;
  logic [9:0] count;

  mekref_sync u_reset (
    .clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));

  // gate toggles at every wrap, so each level lasts 1024 reference cycles
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      count <= '0;
      gate <= 1'b0;
    end else begin
      count <= count + 10'd1;
      if (&count)
        gate <= ~gate;
    end

endmodule
