// Register block

module regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              we,
    input  logic [3:0]        addr,
    input  logic [7:0]        wdata,
    input  logic              locked,
    input  logic              searching,
    input  logic              out_of_range,
    input  logic              cal_error,
    input  logic              range_flag,
    input  logic              mon_busy,
    input  logic              mon_done,
    input  logic              mon_aborted,
    input  logic              mon_waiting,
    input  logic              refused_unlocked,
    input  logic              refused_busy,
    input  logic              point_ready,
    input  logic [3:0]        point_index,
    input  logic [2:0]        band,
    input  logic signed [7:0] slip_total,
    input  logic [7:0]        restarts,
    input  logic [6:0]        point_code,
    input  logic [7:0]        point_ones,
    input  logic [15:0]       point_cal,
    output logic [7:0]        rdata,
    output logic [3:0]        m,
    output logic              n_written,
    output logic              mon_start,
    output logic              point_release
);

  localparam logic [3:0] ADDR_N        = 4'h0;
  localparam logic [3:0] ADDR_MONITOR  = 4'h1;
  localparam logic [3:0] ADDR_STATUS   = 4'h2;
  localparam logic [3:0] ADDR_BAND     = 4'h3;
  localparam logic [3:0] ADDR_SLIPS    = 4'h4;
  localparam logic [3:0] ADDR_RESTARTS = 4'h5;
  localparam logic [3:0] ADDR_POINT    = 4'h6;
  localparam logic [3:0] ADDR_CODE     = 4'h7;
  localparam logic [3:0] ADDR_ONES     = 4'h8;
  localparam logic [3:0] ADDR_CAL_LOW  = 4'h9;
  localparam logic [3:0] ADDR_CAL_HIGH = 4'hA;

  logic       n_valid;
  logic [7:0] cal_low;
  logic [7:0] cal_high;

  // Accept an even N from 10 to 20 only
  assign n_valid = !wdata[0] && wdata >= 8'd10 && wdata <= 8'd20;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      m             <= 4'd8;
      n_written     <= 1'b0;
      mon_start     <= 1'b0;
      point_release <= 1'b0;
    end else begin
      n_written     <= 1'b0;
      mon_start     <= 1'b0;
      point_release <= 1'b0;
      if (we) begin
        case (addr)
          ADDR_N:
            if (n_valid) begin
              m         <= wdata[4:1];
              n_written <= 1'b1;
            end
          ADDR_MONITOR: begin
            mon_start     <= wdata[0];
            point_release <= wdata[1];
          end
          default: ;
        endcase
      end
    end

  // Read back
  assign cal_low  = point_cal[7:0];
  assign cal_high = point_cal[15:8];

  always_comb
    case (addr)
      ADDR_N:        rdata = {3'd0, m, 1'b0};
      ADDR_MONITOR:  rdata = {4'd0, refused_busy, refused_unlocked, mon_waiting, point_ready};
      ADDR_STATUS:   rdata = {mon_aborted, mon_done, mon_busy, range_flag, cal_error, out_of_range, searching, locked};
      ADDR_BAND:     rdata = {5'd0, band};
      ADDR_SLIPS:    rdata = slip_total;
      ADDR_RESTARTS: rdata = restarts;
      ADDR_POINT:    rdata = {4'd0, point_index};
      ADDR_CODE:     rdata = {1'b0, point_code};
      ADDR_ONES:     rdata = point_ones;
      ADDR_CAL_LOW:  rdata = cal_low;
      ADDR_CAL_HIGH: rdata = cal_high;
      default:       rdata = 8'd0;
    endcase

endmodule
