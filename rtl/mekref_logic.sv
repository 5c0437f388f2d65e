// the reset values give manual entry with the bias on straight out of reset, which only a
// bench that starts the loop from preset node states sets; the product keeps the defaults
module mekref_logic #(
  parameter logic       RESET_ENABLE = 1'b0,
  parameter logic       RESET_MANUAL = 1'b0,
  parameter logic [6:0] RESET_CODE = 7'd64,
  parameter logic [1:0] RESET_BAND = 2'd1
) (
  input  logic       clk10,
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       above,
  input  logic       below,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       park,
  output logic       parklow,
  output logic       start,
  output logic       narrow,
  output logic [1:0] band,
  output logic [6:0] trim,
  output logic       lock,
  output logic       cal_error
);

  logic reset_n;
  logic above_held, below_held;
  logic enable, manual, trim_go, trim_busy, code_load, cal_done;
  logic clear, timing, in_window, wide_reading, lose, lose_high;
  logic [5:0] count;
  logic [1:0] manual_band;
  logic [6:0] code, code_next;
  logic [10:0] last_count;

  // reset asserts at once and releases on the second clk10 edge
  mekref_sync u_reset (.clk(clk10), .rst_n(rst_n), .d(1'b1), .q(reset_n));

  // the window latches evaluate as clk10 rises and their flags settle a fraction of a
  // nanosecond later, so they are taken once half a cycle on and only these copies are used
  always_ff @(negedge clk10 or negedge reset_n)
    if (!reset_n) begin
      above_held <= 1'b0;
      below_held <= 1'b0;
    end else begin
      above_held <= above;
      below_held <= below;
    end

  mekref_registers #(
    .RESET_ENABLE(RESET_ENABLE), .RESET_MANUAL(RESET_MANUAL),
    .RESET_CODE(RESET_CODE), .RESET_BAND(RESET_BAND)
  ) u_registers (
    .clk(clk10), .rst_n(reset_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .enable(enable), .manual(manual), .code(code), .manual_band(manual_band),
    .trim_go(trim_go), .trim_busy(trim_busy),
    .code_load(code_load), .code_next(code_next),
    .lock(lock), .cal_done(cal_done), .cal_error(cal_error),
    .band(band), .last_count(last_count));

  mekref_sequencer #(
    .RESET_MANUAL(RESET_ENABLE && RESET_MANUAL), .RESET_BAND(RESET_BAND)
  ) u_sequencer (
    .clk(clk10), .rst_n(reset_n),
    .enable(enable), .manual(manual), .manual_band(manual_band),
    .above(above_held), .below(below_held),
    .lock(lock), .lose(lose), .lose_high(lose_high), .count(count),
    .en(en), .park(park), .parklow(parklow), .start(start), .narrow(narrow),
    .band(band), .clear(clear), .in_window(in_window), .wide_reading(wide_reading),
    .timing(timing));

  mekref_lock u_lock (
    .clk(clk10), .rst_n(reset_n),
    .clear(clear), .timing(timing), .in_window(in_window),
    .above(above_held), .below(below_held), .wide_reading(wide_reading),
    .lock(lock), .lose(lose), .lose_high(lose_high), .count(count));

  mekref_trim u_trim (
    .clk(clk10), .rst_n(reset_n), .ref_clk(ref_clk),
    .go(trim_go), .code(code), .busy(trim_busy),
    .load(code_load), .load_code(code_next),
    .cal_done(cal_done), .cal_error(cal_error), .last_count(last_count));

  assign trim = code;

endmodule
