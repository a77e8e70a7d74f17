// Jitter monitor sweep and calibration

module monitor_fsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        release_point,
    input  logic        locked,
    input  logic        settled,
    input  logic        mon_bit,
    input  logic [7:0]  mon_delta,
    output logic        mon_en,
    output logic        mon_cal,
    output logic [6:0]  mon_code,
    output logic        busy,
    output logic        waiting,
    output logic        done,
    output logic        cal_error,
    output logic        range_flag,
    output logic        aborted,
    output logic        refused_unlocked,
    output logic        refused_busy,
    output logic        point_ready,
    output logic [3:0]  point_index,
    output logic [6:0]  point_code,
    output logic [7:0]  point_ones,
    output logic [15:0] point_cal
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] WAIT   = 3'd1;
  localparam logic [2:0] SETTLE = 3'd2;
  localparam logic [2:0] PROBE  = 3'd3;
  localparam logic [2:0] CAL    = 3'd4;
  localparam logic [2:0] DECIDE = 3'd5;
  localparam logic [2:0] READY  = 3'd6;

  localparam logic [2:0] HALF        = 3'd0;
  localparam logic [2:0] LOW_WIDEN   = 3'd1;
  localparam logic [2:0] LOW_BISECT  = 3'd2;
  localparam logic [2:0] HIGH_WIDEN  = 3'd3;
  localparam logic [2:0] HIGH_BISECT = 3'd4;
  localparam logic [2:0] SWEEP       = 3'd5;
  localparam logic [2:0] CALIBRATE   = 3'd6;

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
  logic [6:0]  low_code;
  logic [6:0]  high_code;
  logic [3:0]  point;
  logic [3:0]  remainder;
  logic [7:0]  ones;
  logic [15:0] cal_count;

  logic        accept;
  logic        abort;
  logic [7:0]  ones_next;
  logic [15:0] cal_next;
  logic [6:0]  half_next;
  logic [6:0]  stride_next;
  logic [6:0]  span;
  logic [7:0]  spread;
  logic        all_ones;
  logic        all_zeros;

  // Take a start only in lock, and drop the sweep when lock falls
  assign accept = start && !busy && locked;
  assign abort  = busy && !locked;

  // Count and compare. Each code bit adds delay to the latch clock, so the latch reads more
  // ones at higher codes: the zeros plateau lies below the 50% code and the ones plateau above.
  assign ones_next   = ones + {7'd0, mon_bit};
  assign cal_next    = cal_count + {8'd0, mon_delta};
  assign half_next   = (ones < HALF_ONES) ? code : half;
  assign stride_next = stride[6] ? stride : {stride[5:0], 1'b0};
  assign all_ones    = (ones == ALL_ONES);
  assign all_zeros   = (ones == 8'd0);
  assign span        = high_code - low_code;
  assign spread      = {4'd0, remainder} + {1'b0, span};

  // Drive the monitor
  assign busy     = (state != IDLE);
  assign waiting  = (state == WAIT);
  assign mon_en   = busy && !waiting;
  assign mon_cal  = mon_en && (phase == CALIBRATE) && (state != READY);
  assign mon_code = mon_en ? code : 7'd0;

  // Present the point that waits for its release
  assign point_index = point;
  assign point_code  = point_ready ? code : 7'd0;
  assign point_ones  = point_ready ? ones : 8'd0;
  assign point_cal   = point_ready ? cal_count : 16'd0;

  // Note each refused start until the next accepted one
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      refused_unlocked <= 1'b0;
      refused_busy     <= 1'b0;
    end else if (accept) begin
      refused_unlocked <= 1'b0;
      refused_busy     <= 1'b0;
    end else if (start) begin
      if (busy) refused_busy <= 1'b1;
      else refused_unlocked <= 1'b1;
    end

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
      low_code      <= '0;
      high_code     <= '0;
      point         <= '0;
      remainder     <= '0;
      ones          <= '0;
      cal_count     <= '0;
      point_ready   <= 1'b0;
      done          <= 1'b0;
      cal_error     <= 1'b0;
      range_flag    <= 1'b0;
      aborted       <= 1'b0;
    end else if (abort) begin
      state       <= IDLE;
      point_ready <= 1'b0;
      aborted     <= 1'b1;
    end else if (accept) begin
      state         <= settled ? SETTLE : WAIT;
      phase         <= HALF;
      settle_cycles <= '0;
      sar_bit       <= 3'd6;
      half          <= '0;
      code          <= 7'b1000000;
      point         <= '0;
      point_ready   <= 1'b0;
      done          <= 1'b0;
      cal_error     <= 1'b0;
      range_flag    <= 1'b0;
      aborted       <= 1'b0;
    end else begin
      case (state)
        // Hold the start until lock has lasted 5 us
        WAIT:
          if (settled) state <= SETTLE;

        // Let the DAC and the ring settle after a change. A calibration keeps the
        // ones of its point.
        SETTLE: begin
          settle_cycles <= settle_cycles + 1'b1;
          cycles        <= '0;
          cal_count     <= '0;
          silent        <= '0;
          if (phase != CALIBRATE) ones <= '0;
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
                state      <= IDLE;
              end else begin
                phase  <= LOW_WIDEN;
                near   <= half_next;
                stride <= 7'd1;
                code   <= half_next - 1'b1;
              end
            end

            LOW_WIDEN:
              if (all_zeros) begin
                far <= code;
                if (code + 7'd1 < near) begin
                  phase <= LOW_BISECT;
                  code  <= 7'((8'(code) + 8'(near)) >> 1);
                end else begin
                  low_code <= code;
                  phase    <= HIGH_WIDEN;
                  near     <= half;
                  stride   <= 7'd1;
                  code     <= half + 1'b1;
                end
              end else if (code == 7'd0) begin
                range_flag <= 1'b1;
                state      <= IDLE;
              end else begin
                near   <= code;
                stride <= stride_next;
                code   <= (code > stride_next) ? code - stride_next : 7'd0;
              end

            LOW_BISECT: begin
              if (all_zeros) begin
                far <= code;
              end else begin
                near <= code;
              end
              if (all_zeros ? (code + 7'd1 < near) : (far + 7'd1 < code)) begin
                code <= all_zeros ? 7'((8'(code) + 8'(near)) >> 1) : 7'((8'(code) + 8'(far)) >> 1);
              end else begin
                low_code <= all_zeros ? code : far;
                phase    <= HIGH_WIDEN;
                near     <= half;
                stride   <= 7'd1;
                code     <= half + 1'b1;
              end
            end

            // The end points take the plateau counts that found them, because a
            // second count at the first plateau code misses it about half the time.
            HIGH_WIDEN:
              if (all_ones) begin
                far <= code;
                if (near + 7'd1 < code) begin
                  phase <= HIGH_BISECT;
                  code  <= 7'((8'(code) + 8'(near)) >> 1);
                end else begin
                  high_code <= code;
                  phase     <= CALIBRATE;
                  remainder <= 4'd7;
                  code      <= low_code;
                  ones      <= '0;
                end
              end else if (code == CODE_LAST) begin
                range_flag <= 1'b1;
                state      <= IDLE;
              end else begin
                near   <= code;
                stride <= stride_next;
                code   <= (CODE_LAST - code > stride_next) ? code + stride_next : CODE_LAST;
              end

            HIGH_BISECT: begin
              if (all_ones) begin
                far <= code;
              end else begin
                near <= code;
              end
              if (all_ones ? (near + 7'd1 < code) : (code + 7'd1 < far)) begin
                code <= all_ones ? 7'((8'(code) + 8'(near)) >> 1) : 7'((8'(code) + 8'(far)) >> 1);
              end else begin
                high_code <= all_ones ? code : far;
                phase     <= CALIBRATE;
                remainder <= 4'd7;
                code      <= low_code;
                ones      <= '0;
              end
            end

            SWEEP: phase <= CALIBRATE;

            default:
              if (cal_count < CAL_MIN) begin
                cal_error <= 1'b1;
                state     <= IDLE;
              end else begin
                point_ready <= 1'b1;
                state       <= READY;
              end
          endcase
        end

        // Hold the point until it is read and released
        READY:
          if (release_point) begin
            point_ready   <= 1'b0;
            state         <= SETTLE;
            settle_cycles <= '0;
            if (point == 4'd15) begin
              done  <= 1'b1;
              state <= IDLE;
            end else if (point == 4'd14) begin
              point <= 4'd15;
              code  <= high_code;
              ones  <= ALL_ONES;
            end else begin
              // Spread the 16 codes evenly from plateau to plateau
              point     <= point + 1'b1;
              code      <= code + 7'(spread / 8'd15);
              remainder <= 4'(spread % 8'd15);
              phase     <= SWEEP;
            end
          end

        default: ;
      endcase
    end

endmodule
