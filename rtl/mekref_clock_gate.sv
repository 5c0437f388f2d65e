module mekref_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  // simulation model of the kit's cell: a latch open while clk is low, then an and
  logic held;

  always_latch
    if (!clk)
      held <= enable;

  assign gated = clk && held;
`endif

endmodule
