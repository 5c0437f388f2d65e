`timescale 1ns/1ps

// d_cosim gives one input vector and one output vector, so the logic's
// ports are packed here in the order the loop deck lists its bridges.
// The loop bench sets CODE and BAND for each run (iverilog -P), and the
// logic leaves reset in manual entry with en high, so no register is written.
module mekref_cosim #(
  parameter logic [6:0] CODE = 7'd64,
  parameter logic [1:0] BAND = 2'd1
) (
  input  logic [2:0]  digital_in,
  output logic [15:0] digital_out);

  logic clk10, above, below;
  logic rst_n;
  logic [7:0] reg_rdata;
  logic en, park, parklow, start, narrow, lock, cal_error;
  logic [1:0] band;
  logic [6:0] trim;

  assign {below, above, clk10} = digital_in;
  assign digital_out = {cal_error, lock, trim, band, narrow, start, parklow, park, en};

  mekref_logic #(
    .RESET_ENABLE(1'b1), .RESET_MANUAL(1'b1), .RESET_CODE(CODE), .RESET_BAND(BAND)
  ) logic_top (
    .clk10, .rst_n, .ref_clk(1'b0), .above, .below,
    .reg_addr(3'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata,
    .en, .park, .parklow, .start, .narrow, .band, .trim, .lock, .cal_error);

  initial begin
    $display("mekref_cosim: manual entry from reset, code %0d, band %0d", CODE, BAND);
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
  end

  always @(posedge lock) $display("mekref_cosim: lock at %0t ps", $time);
endmodule
