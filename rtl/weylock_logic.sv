// Weylock logic top

module weylock_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic       mon_clk,
    input  logic       mon_q,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       vco_en,
    output logic       hold,
    output logic [1:0] sel,
    output logic       pfd_en,
    output logic [2:0] band,
    output logic [3:0] m,
    output logic       mon_en,
    output logic       mon_cal,
    output logic [6:0] mon_code,
    output logic       locked
);

  logic              ref_rst_n;
  logic              reset_stage;
  logic              mon_bit;
  logic [7:0]        fdiv_delta;
  logic [7:0]        mon_delta;
  logic              n_written;
  logic              sequencer_clk;
  logic              sequence_locked;
  logic              mon_start;
  logic              point_release;
  logic              search_clk;
  logic              search_enable;
  logic              search_done;
  logic              search_active;
  logic [1:0]        search_sel;
  logic              out_of_range;
  logic              lock_enable;
  logic              lock_lost;
  logic              lock_settled;
  logic signed [7:0] slip_total;
  logic              searching;
  logic [7:0]        restarts;
  logic              monitor_clk;
  logic              mon_busy;
  logic              mon_waiting;
  logic              mon_done;
  logic              mon_aborted;
  logic              refused_unlocked;
  logic              refused_busy;
  logic              cal_error;
  logic              range_flag;
  logic              point_ready;
  logic [3:0]        point_index;
  logic [6:0]        point_code;
  logic [7:0]        point_ones;
  logic [15:0]       point_cal;

  // Release reset on the ref clock
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      reset_stage <= 1'b0;
      ref_rst_n   <= 1'b0;
    end else begin
      reset_stage <= 1'b1;
      ref_rst_n   <= reset_stage;
    end

  // Clock the monitor only for a start and while it runs
  clock_gate monitor_gate (
      .clk       (ref_clk),
      .enable    (mon_start | mon_busy),
      .gated_clk (monitor_clk)
  );

  // Take the latch decision on the ref edge after it
  always_ff @(posedge monitor_clk or negedge ref_rst_n)
    if (!ref_rst_n) mon_bit <= 1'b0;
    else mon_bit <= mon_q;

  // Count the fast domains
  edge_counter #(.WIDTH(8), .SAMPLE_FALLING(1'b1)) fdiv_counter (
      .clk       (fdiv),
      .clk_rst_n (rst_n),
      .ref_clk   (ref_clk),
      .rst_n     (ref_rst_n),
      .delta     (fdiv_delta)
  );

  // The ring runs only while the monitor is busy, so its count is sampled on the monitor's clock
  edge_counter #(.WIDTH(8), .SAMPLE_FALLING(1'b0)) mon_counter (
      .clk       (mon_clk),
      .clk_rst_n (rst_n),
      .ref_clk   (monitor_clk),
      .rst_n     (ref_rst_n),
      .delta     (mon_delta)
  );

  // Stop the sequencer's clock in lock until N is written or lock is lost
  clock_gate sequencer_gate (
      .clk       (ref_clk),
      .enable    (!sequence_locked | n_written | lock_lost),
      .gated_clk (sequencer_clk)
  );

  startup_seq sequencer (
      .clk           (sequencer_clk),
      .rst_n         (ref_rst_n),
      .n_written     (n_written),
      .search_done   (search_done),
      .search_sel    (search_sel),
      .locked        (locked),
      .lock_lost     (lock_lost),
      .vco_en        (vco_en),
      .hold          (hold),
      .sel           (sel),
      .pfd_en        (pfd_en),
      .search_enable (search_enable),
      .lock_enable   (lock_enable),
      .searching     (searching),
      .running       (sequence_locked),
      .restarts      (restarts)
  );

  // Stop the search's clock once it has handed over
  clock_gate search_gate (
      .clk       (ref_clk),
      .enable    (search_enable | search_active),
      .gated_clk (search_clk)
  );

  band_search search (
      .clk          (search_clk),
      .rst_n        (ref_rst_n),
      .enable       (search_enable),
      .fdiv_delta   (fdiv_delta),
      .band         (band),
      .sel          (search_sel),
      .done         (search_done),
      .active       (search_active),
      .out_of_range (out_of_range)
  );

  lock_detect detector (
      .clk        (ref_clk),
      .rst_n      (ref_rst_n),
      .enable     (lock_enable),
      .fdiv_delta (fdiv_delta),
      .locked     (locked),
      .lock_lost  (lock_lost),
      .settled    (lock_settled),
      .slip_total (slip_total)
  );

  monitor_fsm monitor (
      .clk              (monitor_clk),
      .rst_n            (ref_rst_n),
      .start            (mon_start),
      .release_point    (point_release),
      .locked           (locked),
      .settled          (lock_settled),
      .mon_bit          (mon_bit),
      .mon_delta        (mon_delta),
      .mon_en           (mon_en),
      .mon_cal          (mon_cal),
      .mon_code         (mon_code),
      .busy             (mon_busy),
      .waiting          (mon_waiting),
      .done             (mon_done),
      .cal_error        (cal_error),
      .range_flag       (range_flag),
      .aborted          (mon_aborted),
      .refused_unlocked (refused_unlocked),
      .refused_busy     (refused_busy),
      .point_ready      (point_ready),
      .point_index      (point_index),
      .point_code       (point_code),
      .point_ones       (point_ones),
      .point_cal        (point_cal)
  );

  regs registers (
      .clk              (ref_clk),
      .rst_n            (ref_rst_n),
      .we               (reg_we),
      .addr             (reg_addr),
      .wdata            (reg_wdata),
      .locked           (locked),
      .searching        (searching),
      .out_of_range     (out_of_range),
      .cal_error        (cal_error),
      .range_flag       (range_flag),
      .mon_busy         (mon_busy),
      .mon_done         (mon_done),
      .mon_aborted      (mon_aborted),
      .mon_waiting      (mon_waiting),
      .refused_unlocked (refused_unlocked),
      .refused_busy     (refused_busy),
      .point_ready      (point_ready),
      .point_index      (point_index),
      .band             (band),
      .slip_total       (slip_total),
      .restarts         (restarts),
      .point_code       (point_code),
      .point_ones       (point_ones),
      .point_cal        (point_cal),
      .rdata            (reg_rdata),
      .m                (m),
      .n_written        (n_written),
      .mon_start        (mon_start),
      .point_release    (point_release)
  );

endmodule
