module mekref_trim #(
  parameter int SETTLE_CYCLES = 40,
  parameter logic [11:0] TARGET = 12'd1024,
  parameter logic [11:0] TOLERANCE = 12'd4,
  parameter logic [11:0] WATCHDOG = 12'd4095
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        go,
  output logic        busy,
  output logic [6:0]  code,
  output logic        result_valid,
  output logic [6:0]  result,
  output logic        cal_done,
  output logic        cal_error,
  output logic [11:0] last_count
);

  typedef enum logic [2:0] {IDLE, SETTLE, WAIT_LOW, WAIT_HIGH, COUNT} state_t;

  // steps 0 to 6 decide bits 6 to 0, step 7 counts the final code, step 8 its upper neighbour
  localparam logic [3:0] FINAL_STEP = 4'd7;
  localparam logic [3:0] NEIGHBOUR_STEP = 4'd8;

  state_t state;
  logic gate_raw, gate;
  logic [3:0] step;
  logic [6:0] base;
  logic [5:0] settle;
  logic [11:0] timer, count, final_count;

  mekref_gate u_gate (.ref_clk(ref_clk), .rst_n(rst_n), .gate(gate_raw));
  mekref_sync u_gate_sync (.clk(clk), .rst_n(rst_n), .d(gate_raw), .q(gate));

  function automatic logic [11:0] distance(input logic [11:0] value);
    return (value > TARGET) ? value - TARGET : TARGET - value;
  endfunction

  function automatic logic [6:0] bit_of(input logic [3:0] index);
    return 7'd64 >> index;
  endfunction

  assign busy = (state != IDLE) || result_valid;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      step <= '0;
      base <= '0;
      code <= 7'd64;
      settle <= '0;
      timer <= '0;
      count <= '0;
      final_count <= '0;
      last_count <= '0;
      result <= '0;
      result_valid <= 1'b0;
      cal_done <= 1'b0;
      cal_error <= 1'b0;
    end else begin
      result_valid <= 1'b0;

      case (state)
        IDLE:
          if (go) begin
            step <= '0;
            base <= '0;
            code <= 7'd64;
            settle <= 6'(SETTLE_CYCLES - 1);
            cal_done <= 1'b0;
            cal_error <= 1'b0;
            state <= SETTLE;
          end

        SETTLE:
          if (settle == '0) begin
            timer <= '0;
            state <= WAIT_LOW;
          end else begin
            settle <= settle - 6'd1;
          end

        // a trial counts one whole high level of the gate, so it waits for a low one first
        WAIT_LOW:
          if (!gate) begin
            timer <= '0;
            state <= WAIT_HIGH;
          end else if (timer == WATCHDOG) begin
            result <= 7'd0;
            result_valid <= 1'b1;
            cal_error <= 1'b1;
            cal_done <= 1'b1;
            state <= IDLE;
          end else begin
            timer <= timer + 12'd1;
          end

        WAIT_HIGH:
          if (gate) begin
            count <= 12'd1;
            state <= COUNT;
          end else if (timer == WATCHDOG) begin
            result <= 7'd127;
            result_valid <= 1'b1;
            cal_error <= 1'b1;
            cal_done <= 1'b1;
            state <= IDLE;
          end else begin
            timer <= timer + 12'd1;
          end

        COUNT:
          if (gate && count == WATCHDOG) begin
            last_count <= count;
            result <= 7'd0;
            result_valid <= 1'b1;
            cal_error <= 1'b1;
            cal_done <= 1'b1;
            state <= IDLE;
          end else if (gate) begin
            count <= count + 12'd1;
          end else begin
            last_count <= count;
            settle <= 6'(SETTLE_CYCLES - 1);
            state <= SETTLE;

            if (step < FINAL_STEP) begin
              // a count above the target means the clock runs fast, so the bit is dropped
              if (count <= TARGET)
                base <= code;
              if (step == FINAL_STEP - 1)
                code <= (count <= TARGET) ? code : base;
              else
                code <= ((count <= TARGET) ? code : base) | bit_of(step + 4'd1);
              step <= step + 4'd1;
            end else if (step == FINAL_STEP && base != 7'd127) begin
              final_count <= count;
              code <= base + 7'd1;
              step <= NEIGHBOUR_STEP;
            end else begin
              // 5 counts (0.49%) exceed half a code step and one count, so a trimmed part stays clear
              if (step == NEIGHBOUR_STEP && distance(count) < distance(final_count)) begin
                result <= code;
                cal_error <= distance(count) > TOLERANCE;
              end else begin
                result <= base;
                cal_error <= distance(step == NEIGHBOUR_STEP ? final_count : count) > TOLERANCE;
              end
              result_valid <= 1'b1;
              cal_done <= 1'b1;
              state <= IDLE;
            end
          end

        default:
          state <= IDLE;
      endcase
    end

endmodule
