module mekref_sequencer #(
  parameter logic [1:0] START_BAND = 2'd1,
  parameter int START_CYCLES = 20,
  parameter int IGNORE_SAMPLES = 3,
  parameter logic RESET_MANUAL = 1'b0,
  parameter logic [1:0] RESET_BAND = START_BAND
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       manual,
  input  logic [1:0] manual_band,
  input  logic       above,
  input  logic       below,
  input  logic       lock,
  input  logic       lose,
  input  logic       lose_high,
  input  logic [5:0] count,
  output logic       en,
  output logic       park,
  output logic       parklow,
  output logic       start,
  output logic       narrow,
  output logic [1:0] band,
  output logic       clear,
  output logic       in_window,
  output logic       wide_reading,
  output logic       timing
);

  typedef enum logic [2:0] {OFF, RELEASE, PARK, IGNORE, SEARCH, MANUAL} state_t;

  state_t state;
  logic end_wide, narrow_last, high_run, low_run, up_pending;
  logic tolerated, step_up, step_down;
  logic release_done, ignore_done;

  assign narrow = !lock && !end_wide;

  // the window latches at the edge that ends a cycle, so each reading is one edge older than the outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      narrow_last <= 1'b1;
    else
      narrow_last <= narrow;

  assign wide_reading = !narrow_last;

  // end bands: a reading past the narrow threshold with no band beyond it is held against the wide one
  always_comb begin
    tolerated = narrow_last && ((band == 2'd0 && below) || (band == 2'd3 && above));
    in_window = tolerated || (!above && !below);
    step_up = above && !tolerated && high_run && band != 2'd3;
    step_down = below && !tolerated && low_run && band != 2'd0;
  end

  assign clear = !((state == SEARCH && enable && !manual) || (state == MANUAL && manual));

  // the lock detector's count times the release and the ignored samples, and restarts from
  // zero as each of them ends
  assign release_done = count == 6'(START_CYCLES - 1);
  assign ignore_done = count == 6'(IGNORE_SAMPLES);
  assign timing = enable && !manual &&
                  ((state == RELEASE && !release_done) || (state == IGNORE && !ignore_done));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= RESET_MANUAL ? MANUAL : OFF;
      en <= RESET_MANUAL;
      park <= 1'b0;
      parklow <= 1'b0;
      start <= 1'b0;
      band <= RESET_MANUAL ? RESET_BAND : START_BAND;
      end_wide <= 1'b0;
      high_run <= 1'b0;
      low_run <= 1'b0;
      up_pending <= 1'b0;
    end else if (manual) begin
      // manual entry: bias on, band from the register, no start, park or step
      if (state != MANUAL)
        end_wide <= 1'b0;
      else if (tolerated)
        end_wide <= 1'b1;
      else if (lose)
        end_wide <= 1'b0;
      state <= MANUAL;
      en <= 1'b1;
      park <= 1'b0;
      parklow <= 1'b0;
      start <= 1'b0;
      band <= manual_band;
      high_run <= 1'b0;
      low_run <= 1'b0;
      up_pending <= 1'b0;
    end else if (!enable) begin
      state <= OFF;
      en <= 1'b0;
      park <= 1'b0;
      parklow <= 1'b0;
      start <= 1'b0;
      band <= START_BAND;
      end_wide <= 1'b0;
      high_run <= 1'b0;
      low_run <= 1'b0;
      up_pending <= 1'b0;
    end else begin
      case (state)
        OFF, MANUAL: begin
          state <= RELEASE;
          en <= 1'b1;
          park <= 1'b1;
          parklow <= 1'b0;
          start <= 1'b1;
          band <= START_BAND;
          end_wide <= 1'b0;
        end

        // start and park are held together over the same count
        RELEASE:
          if (release_done) begin
            state <= IGNORE;
            park <= 1'b0;
            start <= 1'b0;
          end

        // an up-step takes its band as park is released
        PARK: begin
          state <= IGNORE;
          park <= 1'b0;
          parklow <= 1'b0;
          if (up_pending)
            band <= band + 2'd1;
          up_pending <= 1'b0;
        end

        // the park cycle's own reading is skipped as well as the three after it
        IGNORE:
          if (ignore_done)
            state <= SEARCH;

        SEARCH:
          if (lose) begin
            high_run <= 1'b0;
            low_run <= 1'b0;
            end_wide <= 1'b0;
            if (lose_high && band != 2'd3) begin
              up_pending <= 1'b1;
              park <= 1'b1;
              parklow <= 1'b0;
              state <= PARK;
            end else if (!lose_high && band != 2'd0) begin
              band <= band - 2'd1;
              park <= 1'b1;
              parklow <= 1'b1;
              state <= PARK;
            end
          end else if (lock) begin
            high_run <= 1'b0;
            low_run <= 1'b0;
          end else if (step_up || step_down) begin
            // an up-step parks mid-window in the old band first, so the faster band never
            // runs at the high vc that asked for it; a down-step parks at the lower
            // narrow threshold in the new band at once
            if (step_down)
              band <= band - 2'd1;
            up_pending <= step_up;
            park <= 1'b1;
            parklow <= step_down;
            high_run <= 1'b0;
            low_run <= 1'b0;
            end_wide <= 1'b0;
            state <= PARK;
          end else begin
            high_run <= above && !tolerated;
            low_run <= below && !tolerated;
            if (tolerated)
              end_wide <= 1'b1;
          end

        default:
          state <= OFF;
      endcase
    end

endmodule
