// Lock detector

module lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [7:0]        fdiv_delta,
    output logic              locked,
    output logic              lock_lost,
    output logic              settled,
    output logic signed [7:0] slip_total
);

  localparam logic [4:0] WINDOW_LAST   = 5'd31;
  localparam logic [7:0] WINDOW        = 8'd32;
  localparam logic [2:0] CLEAN_WINDOWS = 3'd4;
  localparam logic signed [9:0] SLIP_LIMIT = 10'sd3;

  // Eight windows (5.12 us) after lock is declared, the slow pole has let go of the last slip
  localparam logic [3:0] SETTLE_WINDOWS = 4'd8;

  logic [4:0]        cycles;
  logic [7:0]        count;
  logic [2:0]        clean;
  logic [3:0]        locked_windows;
  logic [7:0]        window_count;
  logic signed [8:0] slip;
  logic signed [9:0] total;
  logic signed [7:0] total_saturated;
  logic              window_end;

  // Compare each window with the reference
  assign window_count = count + fdiv_delta;
  assign window_end   = (cycles == WINDOW_LAST);
  assign slip         = $signed({1'b0, window_count}) - $signed({1'b0, WINDOW});
  assign total        = 10'(slip_total) + 10'(slip);
  assign settled      = locked && (locked_windows == SETTLE_WINDOWS);

  // Saturate the running total
  assign total_saturated = (total > 10'sd127)  ? 8'sd127
                         : (total < -10'sd127) ? -8'sd127
                         : total[7:0];

  // Declare lock after four clean windows, lose it at three slips
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycles         <= '0;
      count          <= '0;
      clean          <= '0;
      locked         <= 1'b0;
      lock_lost      <= 1'b0;
      slip_total     <= '0;
      locked_windows <= '0;
    end else if (!enable) begin
      cycles         <= '0;
      count          <= '0;
      clean          <= '0;
      locked         <= 1'b0;
      lock_lost      <= 1'b0;
      slip_total     <= '0;
      locked_windows <= '0;
    end else begin
      cycles    <= cycles + 1'b1;
      count     <= window_end ? '0 : window_count;
      lock_lost <= 1'b0;
      if (window_end) begin
        slip_total     <= total_saturated;
        if (!locked) begin
          clean <= (slip == 0) ? clean + 1'b1 : '0;
          if (slip == 0 && clean == CLEAN_WINDOWS - 1'b1) begin
            locked         <= 1'b1;
            slip_total     <= '0;
          end
        end else if (total >= SLIP_LIMIT || total <= -SLIP_LIMIT) begin
          locked         <= 1'b0;
          lock_lost      <= 1'b1;
          locked_windows <= '0;
        end else if (locked_windows != SETTLE_WINDOWS) begin
          locked_windows <= locked_windows + 1'b1;
        end
      end
    end

endmodule
