// Band search

module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [7:0] fdiv_delta,
    output logic [2:0] band,
    output logic [1:0] sel,
    output logic       done,
    output logic       active,
    output logic       out_of_range
);

  localparam logic [1:0] PRESET_LOW    = 2'd0;
  localparam logic [1:0] PRESET_MIDDLE = 2'd1;
  localparam logic [1:0] PRESET_HIGH   = 2'd2;

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] COUNT  = 3'd2;
  localparam logic [2:0] FINISH = 3'd3;
  localparam logic [2:0] DONE   = 3'd4;

  // Binary steps at the middle preset, then the boundary pair at both ends
  localparam logic [2:0] STEP_BIT2       = 3'd0;
  localparam logic [2:0] STEP_BIT1       = 3'd1;
  localparam logic [2:0] STEP_BIT0       = 3'd2;
  localparam logic [2:0] STEP_LOWER_LOW  = 3'd3;
  localparam logic [2:0] STEP_UPPER_LOW  = 3'd4;
  localparam logic [2:0] STEP_UPPER_HIGH = 3'd5;
  localparam logic [2:0] STEP_LOWER_HIGH = 3'd6;

  localparam logic [6:0] SEARCH_WINDOW = 7'd32;
  localparam logic [6:0] EDGE_WINDOW   = 7'd64;

  // Flush the divider and the counter pipeline after a band change
  localparam logic [6:0] BAND_SETTLE   = 7'd6;

  // Wait 1 us (1.4 R1 C1) after a preset change. vctrl reaches the preset on C2
  // within nanoseconds, but C1 still draws up to 41 uA of the 50 uA hold driver.
  localparam logic [6:0] PRESET_SETTLE = 7'd50;

  logic [2:0] state;
  logic [2:0] step;
  logic [6:0] cycles;
  logic [9:0] count;
  logic [2:0] result;
  logic [2:0] lower;
  logic [2:0] chosen;
  logic [9:0] lower_low;
  logic [9:0] lower_high;
  logic [9:0] upper_low;
  logic [9:0] upper_high;

  logic [9:0] window_count;
  logic [6:0] window;
  logic [6:0] settle;
  logic [2:0] trial;
  logic [2:0] final_result;
  logic [2:0] choice;
  logic       too_fast;
  logic [2:0] next_band;
  logic [1:0] next_sel;

  logic signed [11:0] lower_margin;
  logic signed [11:0] upper_margin;
  logic [9:0]         band0_fast;
  logic [9:0]         band7_slow;

  // Margin of a band against the target, negative when it misses
  function automatic logic signed [11:0] margin(input logic [9:0] first, input logic [9:0] second);
    logic [9:0] slow;
    logic [9:0] fast;
    logic signed [11:0] below;
    logic signed [11:0] above;
    slow  = (first < second) ? first : second;
    fast  = (first < second) ? second : first;
    below = $signed({5'b00000, EDGE_WINDOW}) - $signed({2'b00, slow});
    above = $signed({2'b00, fast}) - $signed({5'b00000, EDGE_WINDOW});
    return (below < above) ? below : above;
  endfunction

  assign lower_margin = margin(lower_low, lower_high);
  assign upper_margin = margin(upper_low, upper_high);
  assign band0_fast   = (lower_low < lower_high) ? lower_high : lower_low;
  assign band7_slow   = (upper_low < upper_high) ? upper_low : upper_high;
  assign choice       = (upper_margin > lower_margin) ? lower + 1'b1 : lower;

  // Count the window
  assign window_count = count + {2'b00, fdiv_delta};
  assign window       = (step <= STEP_BIT0) ? SEARCH_WINDOW : EDGE_WINDOW;
  assign too_fast     = window_count > {3'b000, window};
  assign final_result = too_fast ? trial : result;

  // Pick band, preset and settling time of each step
  always_comb
    case (step)
      STEP_BIT2: trial = 3'b100;
      STEP_BIT1: trial = result | 3'b010;
      STEP_BIT0: trial = result | 3'b001;
      default:   trial = result;
    endcase

  always_comb begin
    next_band = trial;
    next_sel  = PRESET_MIDDLE;
    settle    = BAND_SETTLE;
    case (step)
      STEP_LOWER_LOW: begin
        next_band = lower;
        next_sel  = PRESET_LOW;
        settle    = PRESET_SETTLE;
      end
      STEP_UPPER_LOW: begin
        next_band = lower + 1'b1;
        next_sel  = PRESET_LOW;
      end
      STEP_UPPER_HIGH: begin
        next_band = lower + 1'b1;
        next_sel  = PRESET_HIGH;
        settle    = PRESET_SETTLE;
      end
      STEP_LOWER_HIGH: begin
        next_band = lower;
        next_sel  = PRESET_HIGH;
      end
      default: ;
    endcase
    if (state == FINISH) begin
      next_band = choice;
      next_sel  = PRESET_MIDDLE;
    end else if (state == IDLE || state == DONE) begin
      next_band = chosen;
      next_sel  = PRESET_MIDDLE;
    end
  end

  assign done   = (state == DONE);
  assign active = (state != IDLE);

  // Step through the search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      step         <= STEP_BIT2;
      cycles       <= '0;
      count        <= '0;
      result       <= '0;
      lower        <= '0;
      chosen       <= 3'd3;
      lower_low    <= '0;
      lower_high   <= '0;
      upper_low    <= '0;
      upper_high   <= '0;
      out_of_range <= 1'b0;
    end else if (!enable) begin
      state <= IDLE;
    end else begin
      case (state)
        IDLE: begin
          step   <= STEP_BIT2;
          result <= '0;
          cycles <= '0;
          state  <= SETTLE;
        end

        SETTLE: begin
          cycles <= cycles + 1'b1;
          count  <= '0;
          if (cycles == settle - 1'b1) begin
            cycles <= '0;
            state  <= COUNT;
          end
        end

        COUNT: begin
          cycles <= cycles + 1'b1;
          count  <= window_count;
          if (cycles == window - 1'b1) begin
            cycles <= '0;
            state  <= SETTLE;
            step   <= step + 1'b1;
            case (step)
              STEP_BIT2, STEP_BIT1: if (too_fast) result <= trial;
              STEP_BIT0: lower <= (final_result == 3'd7) ? 3'd6 : final_result;
              STEP_LOWER_LOW:  lower_low  <= window_count;
              STEP_UPPER_LOW:  upper_low  <= window_count;
              STEP_UPPER_HIGH: upper_high <= window_count;
              default: begin
                lower_high <= window_count;
                state      <= FINISH;
              end
            endcase
          end
        end

        // Keep the band whose counts straddle the target with more margin
        FINISH: begin
          chosen       <= choice;
          out_of_range <= (lower == 3'd0 && band0_fast < {3'b000, EDGE_WINDOW})
                       || (lower == 3'd6 && band7_slow > {3'b000, EDGE_WINDOW});
          state        <= DONE;
        end

        default: ;
      endcase
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band <= 3'd3;
      sel  <= PRESET_MIDDLE;
    end else begin
      band <= next_band;
      sel  <= next_sel;
    end

endmodule
