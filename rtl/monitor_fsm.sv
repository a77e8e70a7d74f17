// Jitter monitor sweep and calibration

module monitor_fsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mon_bit,
    input  logic [7:0]  mon_delta,
    input  logic [3:0]  point_index,
    output logic        mon_en,
    output logic        mon_cal,
    output logic [6:0]  mon_code,
    output logic        busy,
    output logic        done,
    output logic        cal_error,
    output logic        range_flag,
    output logic [6:0]  point_code,
    output logic [7:0]  point_ones,
    output logic [15:0] point_cal
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] PROBE  = 3'd2;
  localparam logic [2:0] CAL    = 3'd3;
  localparam logic [2:0] DECIDE = 3'd4;

  localparam logic [2:0] HALF         = 3'd0;
  localparam logic [2:0] ONES_WIDEN   = 3'd1;
  localparam logic [2:0] ONES_BISECT  = 3'd2;
  localparam logic [2:0] ZEROS_WIDEN  = 3'd3;
  localparam logic [2:0] ZEROS_BISECT = 3'd4;
  localparam logic [2:0] SWEEP        = 3'd5;
  localparam logic [2:0] CALIBRATE    = 3'd6;

  // Count 128 cycles a code. The share of ones then carries at most 0.044 of
  // binomial noise, and ranging plus 16 points take about 0.1 ms of the sweep.
  localparam logic [9:0] SAMPLES      = 10'd128;
  localparam logic [7:0] ALL_ONES     = 8'd128;
  localparam logic [7:0] HALF_ONES    = 8'd64;

  localparam logic [9:0] CAL_CYCLES   = 10'd1023;
  localparam logic [3:0] SETTLE_LAST  = 4'd7;
  localparam logic [6:0] CODE_LAST    = 7'd127;

  // Give up on a ring that is silent for 1.28 us, or slower than 20 ns a period
  // (under 64 counts in 1024 cycles), several times the slowest code's period.
  localparam logic [5:0]  STALL_LAST  = 6'd63;
  localparam logic [15:0] CAL_MIN     = 16'd64;

  logic [2:0]  state;
  logic [2:0]  phase;
  logic [9:0]  cycles;
  logic [3:0]  settle_cycles;
  logic [5:0]  silent;
  logic [6:0]  code;
  logic [2:0]  sar_bit;
  logic [6:0]  half;
  logic [6:0]  near;
  logic [6:0]  far;
  logic [6:0]  stride;
  logic [6:0]  ones_code;
  logic [6:0]  zeros_code;
  logic [7:0]  far_ones;
  logic [7:0]  ones_edge;
  logic [7:0]  zeros_edge;
  logic [3:0]  point;
  logic [3:0]  remainder;
  logic [7:0]  ones;
  logic [15:0] cal_count;

  logic [6:0]  codes [16];
  logic [7:0]  shares [16];
  logic [15:0] periods [16];

  logic [7:0]  ones_next;
  logic [15:0] cal_next;
  logic [6:0]  half_next;
  logic [6:0]  stride_next;
  logic [6:0]  span;
  logic [7:0]  spread;
  logic        all_ones;
  logic        all_zeros;

  // Count and compare
  assign ones_next   = ones + {7'd0, mon_bit};
  assign cal_next    = cal_count + {8'd0, mon_delta};
  assign half_next   = (ones > HALF_ONES) ? code : half;
  assign stride_next = stride[6] ? stride : {stride[5:0], 1'b0};
  assign all_ones    = (ones == ALL_ONES);
  assign all_zeros   = (ones == 8'd0);
  assign span        = zeros_code - ones_code;
  assign spread      = {4'd0, remainder} + {1'b0, span};

  // Drive the monitor
  assign busy     = (state != IDLE);
  assign mon_en   = busy;
  assign mon_cal  = busy && (phase == CALIBRATE);
  assign mon_code = busy ? code : 7'd0;

  // Read back one point
  assign point_code = codes[point_index];
  assign point_ones = shares[point_index];
  assign point_cal  = periods[point_index];

  // Range, sweep and calibrate
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      phase         <= HALF;
      cycles        <= '0;
      settle_cycles <= '0;
      silent        <= '0;
      code          <= '0;
      sar_bit       <= '0;
      half          <= '0;
      near          <= '0;
      far           <= '0;
      stride        <= '0;
      ones_code     <= '0;
      zeros_code    <= '0;
      far_ones      <= '0;
      ones_edge     <= '0;
      zeros_edge    <= '0;
      point         <= '0;
      remainder     <= '0;
      ones          <= '0;
      cal_count     <= '0;
      done          <= 1'b0;
      cal_error     <= 1'b0;
      range_flag    <= 1'b0;
      for (int i = 0; i < 16; i++) begin
        codes[i]   <= '0;
        shares[i]  <= '0;
        periods[i] <= '0;
      end
    end else if (start) begin
      state         <= SETTLE;
      phase         <= HALF;
      settle_cycles <= '0;
      sar_bit       <= 3'd6;
      half          <= '0;
      code          <= 7'b1000000;
      done          <= 1'b0;
      cal_error     <= 1'b0;
      range_flag    <= 1'b0;
      for (int i = 0; i < 16; i++) begin
        codes[i]   <= '0;
        shares[i]  <= '0;
        periods[i] <= '0;
      end
    end else begin
      case (state)
        // Let the DAC and the ring settle after a change
        SETTLE: begin
          settle_cycles <= settle_cycles + 1'b1;
          cycles        <= '0;
          ones          <= '0;
          cal_count     <= '0;
          silent        <= '0;
          if (settle_cycles == SETTLE_LAST) state <= (phase == CALIBRATE) ? CAL : PROBE;
        end

        // Count the latch's ones
        PROBE: begin
          cycles <= cycles + 1'b1;
          ones   <= ones_next;
          if (cycles == SAMPLES - 1'b1) state <= DECIDE;
        end

        // Count the closed ring through the prescaler
        CAL: begin
          cycles    <= cycles + 1'b1;
          cal_count <= cal_next;
          silent    <= (mon_delta == 8'd0) ? silent + 1'b1 : '0;
          if (silent == STALL_LAST) begin
            cal_error <= 1'b1;
            done      <= 1'b1;
            state     <= IDLE;
          end else if (cycles == CAL_CYCLES) begin
            state <= DECIDE;
          end
        end

        // Choose the next code
        DECIDE: begin
          state         <= SETTLE;
          settle_cycles <= '0;
          case (phase)
            HALF: begin
              half <= half_next;
              if (sar_bit != 3'd0) begin
                sar_bit <= sar_bit - 1'b1;
                code    <= half_next | (7'd1 << (sar_bit - 1'b1));
              end else if (half_next == 7'd0 || half_next == CODE_LAST) begin
                range_flag <= 1'b1;
                done       <= 1'b1;
                state      <= IDLE;
              end else begin
                phase  <= ONES_WIDEN;
                near   <= half_next;
                stride <= 7'd1;
                code   <= half_next - 1'b1;
              end
            end

            ONES_WIDEN:
              if (all_ones) begin
                far      <= code;
                far_ones <= ones;
                if (code + 7'd1 < near) begin
                  phase <= ONES_BISECT;
                  code  <= 7'((8'(code) + 8'(near)) >> 1);
                end else begin
                  ones_code <= code;
                  ones_edge <= ones;
                  phase     <= ZEROS_WIDEN;
                  near      <= half;
                  stride    <= 7'd1;
                  code      <= half + 1'b1;
                end
              end else if (code == 7'd0) begin
                range_flag <= 1'b1;
                done       <= 1'b1;
                state      <= IDLE;
              end else begin
                near   <= code;
                stride <= stride_next;
                code   <= (code > stride_next) ? code - stride_next : 7'd0;
              end

            ONES_BISECT: begin
              if (all_ones) begin
                far      <= code;
                far_ones <= ones;
              end else begin
                near <= code;
              end
              if (all_ones ? (code + 7'd1 < near) : (far + 7'd1 < code)) begin
                code <= all_ones ? 7'((8'(code) + 8'(near)) >> 1) : 7'((8'(code) + 8'(far)) >> 1);
              end else begin
                ones_code <= all_ones ? code : far;
                ones_edge <= all_ones ? ones : far_ones;
                phase     <= ZEROS_WIDEN;
                near      <= half;
                stride    <= 7'd1;
                code      <= half + 1'b1;
              end
            end

            // The end points keep the counts that found the plateaus, because a
            // second count at the first plateau code misses it about half the time.
            ZEROS_WIDEN:
              if (all_zeros) begin
                far      <= code;
                far_ones <= ones;
                if (near + 7'd1 < code) begin
                  phase <= ZEROS_BISECT;
                  code  <= 7'((8'(code) + 8'(near)) >> 1);
                end else begin
                  zeros_code <= code;
                  zeros_edge <= ones;
                  phase      <= CALIBRATE;
                  point      <= '0;
                  remainder  <= 4'd7;
                  code       <= ones_code;
                  codes[0]   <= ones_code;
                  shares[0]  <= ones_edge;
                end
              end else if (code == CODE_LAST) begin
                range_flag <= 1'b1;
                done       <= 1'b1;
                state      <= IDLE;
              end else begin
                near   <= code;
                stride <= stride_next;
                code   <= (CODE_LAST - code > stride_next) ? code + stride_next : CODE_LAST;
              end

            ZEROS_BISECT: begin
              if (all_zeros) begin
                far      <= code;
                far_ones <= ones;
              end else begin
                near <= code;
              end
              if (all_zeros ? (near + 7'd1 < code) : (code + 7'd1 < far)) begin
                code <= all_zeros ? 7'((8'(code) + 8'(near)) >> 1) : 7'((8'(code) + 8'(far)) >> 1);
              end else begin
                zeros_code <= all_zeros ? code : far;
                zeros_edge <= all_zeros ? ones : far_ones;
                phase      <= CALIBRATE;
                point      <= '0;
                remainder  <= 4'd7;
                code       <= ones_code;
                codes[0]   <= ones_code;
                shares[0]  <= ones_edge;
              end
            end

            SWEEP: begin
              codes[point]  <= code;
              shares[point] <= ones;
              phase         <= CALIBRATE;
            end

            default:
              if (cal_count < CAL_MIN) begin
                cal_error <= 1'b1;
                done      <= 1'b1;
                state     <= IDLE;
              end else begin
                periods[point] <= cal_count;
                if (point == 4'd15) begin
                  done  <= 1'b1;
                  state <= IDLE;
                end else if (point == 4'd14) begin
                  point      <= 4'd15;
                  code       <= zeros_code;
                  codes[15]  <= zeros_code;
                  shares[15] <= zeros_edge;
                end else begin
                  // Spread the 16 codes evenly from plateau to plateau
                  point     <= point + 1'b1;
                  code      <= code + 7'(spread / 8'd15);
                  remainder <= 4'(spread % 8'd15);
                  phase     <= SWEEP;
                end
              end
          endcase
        end

        default: ;
      endcase
    end

endmodule
