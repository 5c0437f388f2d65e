// addr  name    bits
// 0     control 0 enable, 1 manual, 2 trim start (write 1; reads 1 while the search runs)
// 1     code    6:0 trim code, which holds the trial code while the search runs and its result after
// 2     band    1:0 band for manual entry
// 3     status  0 lock, 1 cal_done, 2 cal_error, 3 search running, 5:4 band in use
// 4     count   7:0 of the last gate count
// 5     count   10:8 of the last gate count
module mekref_registers #(
  parameter logic       RESET_ENABLE = 1'b0,
  parameter logic       RESET_MANUAL = 1'b0,
  parameter logic [6:0] RESET_CODE = 7'd64,
  parameter logic [1:0] RESET_BAND = 2'd1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic        enable,
  output logic        manual,
  output logic [6:0]  code,
  output logic [1:0]  manual_band,
  output logic        trim_go,
  input  logic        trim_busy,
  input  logic        code_load,
  input  logic [6:0]  code_next,
  input  logic        lock,
  input  logic        cal_done,
  input  logic        cal_error,
  input  logic [1:0]  band,
  input  logic [10:0] last_count
);

  logic write_clk;
  logic [7:0] count_low, count_high;

  assign trim_go = we && addr == 3'd0 && wdata[2];

  mekref_clock_gate u_clock (.clk(clk), .enable(we || code_load), .gated(write_clk));

  always_ff @(posedge write_clk or negedge rst_n)
    if (!rst_n) begin
      enable <= RESET_ENABLE;
      manual <= RESET_MANUAL;
      code <= RESET_CODE;
      manual_band <= RESET_BAND;
    end else begin
      if (we && addr == 3'd0) begin
        enable <= wdata[0];
        manual <= wdata[1];
      end

      // writes to the code are dropped while the search owns it
      if (code_load)
        code <= code_next;
      else if (we && addr == 3'd1 && !trim_busy)
        code <= wdata[6:0];

      if (we && addr == 3'd2)
        manual_band <= wdata[1:0];
    end

  // read data
  assign count_low = last_count[7:0];
  assign count_high = {5'd0, last_count[10:8]};

  always_comb
    case (addr)
      3'd0: rdata = {5'd0, trim_busy, manual, enable};
      3'd1: rdata = {1'b0, code};
      3'd2: rdata = {6'd0, manual_band};
      3'd3: rdata = {2'd0, band, trim_busy, cal_error, cal_done, lock};
      3'd4: rdata = count_low;
      3'd5: rdata = count_high;
      default: rdata = '0;
    endcase

endmodule
