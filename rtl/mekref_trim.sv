module mekref_trim #(
  parameter int SETTLE_CYCLES = 40,
  parameter logic [10:0] TARGET = 11'd1024,
  parameter logic [10:0] TOLERANCE = 11'd4,
  parameter logic [10:0] WATCHDOG = 11'd2047
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        go,
  input  logic [6:0]  code,
  output logic        busy,
  output logic        load,
  output logic [6:0]  load_code,
  output logic        cal_done,
  output logic        cal_error,
  output logic [10:0] last_count
);

  typedef enum logic [1:0] {SETTLE, WAIT_LOW, WAIT_HIGH, COUNT} state_t;

  // steps 0 to 6 decide bits 6 to 0, step 7 counts the final code, step 8 its upper neighbour
  localparam logic [3:0] FINAL_STEP = 4'd7;
  localparam logic [3:0] NEIGHBOUR_STEP = 4'd8;

  state_t state;
  logic search_clk, gate_raw, gate;
  logic [3:0] step;
  logic [10:0] count;
  logic [6:0] trial_bit;
  logic fast, closer, timeout;

  // the search keeps its trial code in the code register, so it holds only its step and counts
  mekref_clock_gate u_clock (.clk(clk), .enable(go || busy), .gated(search_clk));

  mekref_gate u_gate (.ref_clk(ref_clk), .run(busy), .gate(gate_raw));
  mekref_sync u_gate_sync (.clk(search_clk), .rst_n(rst_n), .d(gate_raw), .q(gate));

  function automatic logic outside(input logic [10:0] value);
    return value > TARGET + TOLERANCE || value < TARGET - TOLERANCE;
  endfunction

  assign trial_bit = 7'd64 >> step;
  assign fast = count > TARGET;
  // the upper neighbour runs faster, so it counts no less than the final code, and it lies
  // closer to the target exactly when the two counts add up to less than twice the target
  assign closer = {1'b0, count} + {1'b0, last_count} < {TARGET, 1'b0};
  assign timeout = count == WATCHDOG;

  // code register writes
  always_comb begin
    load = 1'b0;
    load_code = 7'd64;
    if (!busy)
      load = go;
    else
      case (state)
        WAIT_LOW:
          if (gate && timeout) begin
            load = 1'b1;
            load_code = 7'd0;
          end

        WAIT_HIGH:
          if (!gate && timeout) begin
            load = 1'b1;
            load_code = 7'd127;
          end

        COUNT:
          if (gate && timeout) begin
            load = 1'b1;
            load_code = 7'd0;
          end else if (!gate) begin
            // a count above the target means the clock runs fast, so the trial bit is dropped
            if (step < FINAL_STEP) begin
              load = 1'b1;
              load_code = (fast ? code & ~trial_bit : code) | (trial_bit >> 1);
            end else if (step == FINAL_STEP && code != 7'd127) begin
              load = 1'b1;
              load_code = code + 7'd1;
            end else if (step == NEIGHBOUR_STEP && !closer) begin
              load = 1'b1;
              load_code = code - 7'd1;
            end
          end

        default: ;
      endcase
  end

  always_ff @(posedge search_clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      state <= SETTLE;
      step <= '0;
      count <= '0;
      last_count <= '0;
      cal_done <= 1'b0;
      cal_error <= 1'b0;
    end else if (!busy) begin
      if (go) begin
        busy <= 1'b1;
        state <= SETTLE;
        step <= '0;
        count <= '0;
        cal_done <= 1'b0;
        cal_error <= 1'b0;
      end
    end else begin
      count <= count + 11'd1;

      case (state)
        SETTLE:
          if (count == 11'(SETTLE_CYCLES - 1)) begin
            count <= '0;
            state <= WAIT_LOW;
          end

        // a trial counts one whole high level of the gate, so it waits for a low one first
        WAIT_LOW:
          if (!gate) begin
            count <= '0;
            state <= WAIT_HIGH;
          end else if (timeout) begin
            busy <= 1'b0;
            cal_done <= 1'b1;
            cal_error <= 1'b1;
          end

        WAIT_HIGH:
          if (gate) begin
            count <= 11'd1;
            state <= COUNT;
          end else if (timeout) begin
            busy <= 1'b0;
            cal_done <= 1'b1;
            cal_error <= 1'b1;
          end

        COUNT:
          if (gate && timeout) begin
            last_count <= count;
            busy <= 1'b0;
            cal_done <= 1'b1;
            cal_error <= 1'b1;
          end else if (!gate) begin
            last_count <= count;
            count <= '0;
            state <= SETTLE;
            if (step < FINAL_STEP || (step == FINAL_STEP && code != 7'd127)) begin
              step <= step + 4'd1;
            end else begin
              // 4 counts (0.39%) cover half the largest code step, and a part 0.55% beyond the range reads 5 or more
              busy <= 1'b0;
              cal_done <= 1'b1;
              cal_error <= outside((step == NEIGHBOUR_STEP && !closer) ? last_count : count);
            end
          end

        default:
          state <= SETTLE;
      endcase
    end

endmodule
