`timescale 1ns/1ps

// d_cosim gives one input vector and one output vector, so the logic's
// ports are packed here in the order the loop deck lists its bridges
module mekref_cosim (
  input  logic [2:0]  digital_in,
  output logic [15:0] digital_out);

  localparam int WRITE_LIMIT = 64;

  logic clk10, above, below;
  logic rst_n;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic reg_we;
  logic [7:0] reg_rdata;
  logic en, park, parklow, start, narrow, lock, cal_error;
  logic [1:0] band;
  logic [6:0] trim;

  assign {below, above, clk10} = digital_in;
  assign digital_out = {cal_error, lock, trim, band, narrow, start, parklow, park, en};

  mekref_logic logic_top (
    .clk10, .rst_n, .ref_clk(1'b0), .above, .below,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .en, .park, .parklow, .start, .narrow, .band, .trim, .lock, .cal_error);

  // register writes, {write, address, data} for each clk10 cycle
  logic [11:0] writes [WRITE_LIMIT];
  int edges_seen;
  int index;

  initial begin
    for (int i = 0; i < WRITE_LIMIT; i++) writes[i] = '0;
    $readmemh("register_writes.hex", writes);
    reg_we = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    edges_seen = 0;
    index = 0;
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
  end

  // the logic leaves reset on its second clk10 edge, so the port is
  // driven from the falling edge after it, half a cycle clear of the
  // edge that takes each write
  always @(posedge clk10)
    if (rst_n) edges_seen <= edges_seen + 1;

  always @(negedge clk10)
    if (edges_seen >= 2 && index < WRITE_LIMIT) begin
      reg_we <= writes[index][11];
      reg_addr <= writes[index][10:8];
      reg_wdata <= writes[index][7:0];
      index <= index + 1;
    end else begin
      reg_we <= 1'b0;
    end

  always @(posedge lock) $display("mekref_cosim: lock at %0t ps", $time);
endmodule
