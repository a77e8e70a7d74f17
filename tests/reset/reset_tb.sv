// Reset testbench of the Weylock logic

`timescale 1ns / 1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fdiv = 1'b0;
  logic       mon_clk = 1'b0;
  logic       mon_q = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic       vco_en;
  logic       hold;
  logic [1:0] sel;
  logic       pfd_en;
  logic [2:0] band;
  logic [3:0] m;
  logic       mon_en;
  logic       mon_cal;
  logic [6:0] mon_code;
  logic       locked;

  integer unknown_bits = 0;
  integer checked_bits = 0;

  weylock_logic dut (.*);

  // Drive the clocks
  always #10 ref_clk = ~ref_clk;
  always #2.1 fdiv = ~fdiv;
  always #31 mon_clk = ~mon_clk;

  // Count the bits of one value that are unknown or differ from their reset value
  task automatic check(input string name, input logic [7:0] value, input integer width,
                       input logic [7:0] expected);
    integer unknown;
    integer wrong;
    unknown = 0;
    wrong = 0;
    for (integer i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown++;
      else if (value[i] !== expected[i]) wrong++;
    checked_bits += width;
    unknown_bits += unknown + wrong;
    if (unknown != 0) $display("unknown: %0d bits of %s (%b)", unknown, name, value);
    if (wrong != 0) $display("wrong: %0d bits of %s (%b, reset value %b)", wrong, name, value, expected);
  endtask

  // Reset value of each register address
  function automatic logic [7:0] register_reset(input integer address);
    case (address)
      0:       return 8'h10;
      3:       return 8'h03;
      default: return 8'h00;
    endcase
  endfunction

  task automatic check_outputs(input string when);
    $display("checking outputs %s", when);
    check("vco_en", {7'd0, vco_en}, 1, 8'd0);
    check("hold", {7'd0, hold}, 1, 8'd0);
    check("sel", {6'd0, sel}, 2, 8'd1);
    check("pfd_en", {7'd0, pfd_en}, 1, 8'd0);
    check("band", {5'd0, band}, 3, 8'd3);
    check("m", {4'd0, m}, 4, 8'd8);
    check("mon_en", {7'd0, mon_en}, 1, 8'd0);
    check("mon_cal", {7'd0, mon_cal}, 1, 8'd0);
    check("mon_code", {1'b0, mon_code}, 7, 8'd0);
    check("locked", {7'd0, locked}, 1, 8'd0);
    for (integer address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #1;
      check($sformatf("reg_rdata at %0d", address), reg_rdata, 8, register_reset(address));
    end
    reg_addr = 4'h0;
  endtask

  initial begin
    $display("holding reset for 10 ref cycles");
    repeat (10) @(posedge ref_clk);
    @(negedge ref_clk);
    check_outputs("in reset");

    $display("releasing reset");
    rst_n = 1'b1;
    repeat (5) @(posedge ref_clk);
    @(negedge ref_clk);
    check_outputs("after reset");

    $display("unknown_bits = %0d", unknown_bits);
    $display("checked_bits = %0d", checked_bits);
    $finish(0);
  end

endmodule
