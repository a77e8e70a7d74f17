// Gate-level replay of a logic bench trace

`timescale 1ps / 1ps

module replay_tb;

  reg        ref_clk = 1'b0;
  reg        rst_n = 1'b0;
  reg        fdiv = 1'b0;
  reg        mon_clk = 1'b0;
  reg        mon_q = 1'b0;
  reg        reg_we = 1'b0;
  reg  [3:0] reg_addr = 4'd0;
  reg  [7:0] reg_wdata = 8'd0;
  wire [7:0] reg_rdata;
  wire       vco_en;
  wire       hold;
  wire [1:0] sel;
  wire       pfd_en;
  wire [2:0] band;
  wire [3:0] m;
  wire       mon_en;
  wire       mon_cal;
  wire [6:0] mon_code;
  wire       locked;

  weylock_logic dut (
      .ref_clk  (ref_clk),
      .rst_n    (rst_n),
      .fdiv     (fdiv),
      .mon_clk  (mon_clk),
      .mon_q    (mon_q),
      .reg_we   (reg_we),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata),
      .vco_en   (vco_en),
      .hold     (hold),
      .sel      (sel),
      .pfd_en   (pfd_en),
      .band     (band),
      .m        (m),
      .mon_en   (mon_en),
      .mon_cal  (mon_cal),
      .mon_code (mon_code),
      .locked   (locked)
  );

  // Outputs in the order that replay-stimulus packs them
  wire [29:0] outputs = {reg_rdata, vco_en, hold, sel, pfd_en, band, m, mon_en, mon_cal, mon_code, locked};
  reg  [29:0] expected = 30'd0;

  reg  [8*1024-1:0] stimulus_path;
  reg  [8*1024-1:0] dump_path;
  reg  [63:0] start;
  reg  [63:0] stop;
  reg  [63:0] at;
  reg  [31:0] value;
  integer stimulus;
  integer code;
  integer edges = 0;
  integer mismatches = 0;
  reg dumping = 1'b0;
  reg primed = 1'b0;

  // Start the dump of every driver
  task open_dump;
    begin
      $dumpfile(dump_path);
      `include "probes.vh"
      $dumpvars(0, dut.ref_clk, dut.rst_n, dut.fdiv, dut.mon_clk, dut.mon_q, dut.reg_we, dut.reg_addr,
                dut.reg_wdata, dut.reg_rdata, dut.vco_en, dut.hold, dut.sel, dut.pfd_en, dut.band, dut.m,
                dut.mon_en, dut.mon_cal, dut.mon_code, dut.locked);
      dumping = 1'b1;
    end
  endtask

  // Compare the outputs with the trace's before each rising reference edge, once the trace has given them
  task compare;
    if (primed) begin
      edges = edges + 1;
      if (outputs !== expected) begin
        mismatches = mismatches + 1;
        if (mismatches <= 5)
          $display("replay: outputs %h where the trace has %h at %0d ps", outputs, expected, $time);
      end
    end
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("dump=%s", dump_path)) begin
      $display("replay: +stimulus= and +dump= are needed");
      $finish(1);
    end
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0 || $fscanf(stimulus, "%d %d\n", start, stop) != 2) begin
      $display("replay: no window in the stimulus");
      $finish(1);
    end

    // Apply each change at its time, opening the dump on the way
    while ($fscanf(stimulus, "%d %d %d\n", at, code, value) == 3) begin
      if (at < $time) begin
        $display("replay: stimulus out of order at %0d ps", at);
        $finish(1);
      end
      if (!dumping && at >= start) begin
        #(start - $time);
        open_dump;
      end
      #(at - $time);
      case (code)
        0: begin
          if (value[0] && !ref_clk) compare;
          ref_clk = value[0];
        end
        1: fdiv = value[0];
        2: mon_clk = value[0];
        3: rst_n = value[0];
        4: mon_q = value[0];
        5: reg_we = value[0];
        6: reg_addr = value[3:0];
        7: reg_wdata = value[7:0];
        8: begin
          expected = value[29:0];
          primed = 1'b1;
        end
        default: begin
          $display("replay: unknown code %0d at %0d ps", code, at);
          $finish(1);
        end
      endcase
    end
    if (!$feof(stimulus)) begin
      $display("replay: a stimulus line can't be read after %0d ps", at);
      $finish(1);
    end

    // Hold the last values to the window's end
    if (!dumping) begin
      #(start - $time);
      open_dump;
    end
    #(stop - $time);
    $display("replay: %0d reference edges compared, %0d mismatches", edges, mismatches);
    $finish;
  end

endmodule
