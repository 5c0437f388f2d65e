module mekref_lock #(
  parameter int LOCK_SAMPLES = 32,
  parameter int LOSE_SAMPLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic timing,
  input  logic in_window,
  input  logic above,
  input  logic below,
  input  logic wide_reading,
  output logic lock,
  output logic lose,
  output logic lose_high,
  output logic [5:0] count
);

  // one count serves the sequencer's timer while clear is high, the in-window samples until
  // lock, and the samples beyond the wide window after it

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      lock <= 1'b0;
      lose <= 1'b0;
      lose_high <= 1'b0;
    end else begin
      lose <= 1'b0;

      if (clear) begin
        count <= timing ? count + 6'd1 : '0;
        lock <= 1'b0;
      end else if (!lock) begin
        if (!in_window) begin
          count <= '0;
        end else if (count == 6'(LOCK_SAMPLES - 1)) begin
          count <= '0;
          lock <= 1'b1;
        end else begin
          count <= count + 6'd1;
        end

      // readings taken before the wide window was selected never count as beyond it
      end else if (wide_reading && (above || below)) begin
        if (count == 6'(LOSE_SAMPLES - 1)) begin
          count <= '0;
          lock <= 1'b0;
          lose <= 1'b1;
          lose_high <= above;
        end else begin
          count <= count + 6'd1;
        end
      end else begin
        count <= '0;
      end
    end

endmodule
