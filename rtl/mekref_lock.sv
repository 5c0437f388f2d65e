module mekref_lock #(
  parameter int LOCK_SAMPLES = 32,
  parameter int LOSE_SAMPLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic in_window,
  input  logic above,
  input  logic below,
  input  logic wide_reading,
  output logic lock,
  output logic lose,
  output logic lose_high
);

  logic [5:0] count;
  logic [2:0] beyond;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      beyond <= '0;
      lock <= 1'b0;
      lose <= 1'b0;
      lose_high <= 1'b0;
    end else begin
      lose <= 1'b0;

      if (clear) begin
        count <= '0;
        beyond <= '0;
        lock <= 1'b0;
      end else if (!lock) begin
        beyond <= '0;
        if (!in_window)
          count <= '0;
        else if (count == 6'(LOCK_SAMPLES - 1))
          lock <= 1'b1;
        else
          count <= count + 6'd1;

      // readings taken before the wide window was selected never count as beyond it
      end else if (wide_reading && (above || below)) begin
        if (beyond == 3'(LOSE_SAMPLES - 1)) begin
          count <= '0;
          beyond <= '0;
          lock <= 1'b0;
          lose <= 1'b1;
          lose_high <= above;
        end else begin
          beyond <= beyond + 3'd1;
        end
      end else begin
        beyond <= '0;
      end
    end

endmodule
