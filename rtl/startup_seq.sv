// Start-up sequencer

module startup_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       n_written,
    input  logic       search_done,
    input  logic [1:0] search_sel,
    input  logic       locked,
    input  logic       lock_lost,
    output logic       vco_en,
    output logic       hold,
    output logic [1:0] sel,
    output logic       pfd_en,
    output logic       search_enable,
    output logic       lock_enable,
    output logic       searching,
    output logic       running,
    output logic [7:0] restarts
);

  localparam logic [2:0] BIAS    = 3'd0;
  localparam logic [2:0] SETTLE  = 3'd1;
  localparam logic [2:0] SEARCH  = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] RUN     = 3'd4;
  localparam logic [2:0] STOPPED = 3'd5;

  localparam logic [1:0] PRESET_MIDDLE = 2'd1;

  // 2 us for the bias and 2 us for C1 to charge through R1 under hold
  localparam logic [8:0] BIAS_CYCLES   = 9'd100;
  localparam logic [8:0] SETTLE_CYCLES = 9'd100;

  // Lock must follow within 10 us of releasing hold
  localparam logic [8:0] LOCK_CYCLES   = 9'd500;

  // Stop restarting after four attempts in a row time out, so that a target out of range
  // does not restart the search for ever. The loop stays in acquisition on the last band.
  localparam logic [1:0] TIMEOUTS_LAST = 2'd3;

  logic [2:0] state;
  logic [8:0] cycles;
  logic [1:0] timeouts;
  logic       restart;
  logic       timeout;
  logic       give_up;

  // Restart on a new N, a timed-out acquisition or a loss of lock
  assign timeout = (state == ACQUIRE) && !locked && (cycles == LOCK_CYCLES - 1'b1);
  assign give_up = timeout && (timeouts == TIMEOUTS_LAST);
  assign restart = (state != BIAS) && (n_written || lock_lost || (timeout && !give_up));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= BIAS;
      cycles   <= '0;
      restarts <= '0;
      timeouts <= '0;
    end else if (restart) begin
      state    <= SETTLE;
      cycles   <= '0;
      timeouts <= n_written ? '0 : timeouts + {1'b0, timeout};
      if (restarts != 8'hff) restarts <= restarts + 1'b1;
    end else begin
      cycles <= cycles + 1'b1;
      case (state)
        BIAS:
          if (cycles == BIAS_CYCLES - 1'b1) begin
            state  <= SETTLE;
            cycles <= '0;
          end
        SETTLE:
          if (cycles == SETTLE_CYCLES - 1'b1) begin
            state  <= SEARCH;
            cycles <= '0;
          end
        SEARCH:
          if (search_done) begin
            state  <= ACQUIRE;
            cycles <= '0;
          end
        ACQUIRE:
          if (locked) begin
            state    <= RUN;
            cycles   <= '0;
            timeouts <= '0;
          end else if (give_up) begin
            state  <= STOPPED;
            cycles <= '0;
          end
        STOPPED: begin
          cycles <= '0;
          if (locked) begin
            state    <= RUN;
            timeouts <= '0;
          end
        end
        default:
          cycles <= '0;
      endcase
    end

  // Drive the loop
  assign vco_en        = (state != BIAS);
  assign hold          = (state == SETTLE) || (state == SEARCH);
  assign sel           = (state == SEARCH) ? search_sel : PRESET_MIDDLE;
  assign pfd_en        = (state == ACQUIRE) || (state == RUN) || (state == STOPPED);
  assign search_enable = (state == SEARCH);
  assign lock_enable   = pfd_en;
  assign searching     = hold;
  assign running       = (state == RUN);

endmodule
