// Clock gate on the kit's gating cell

module clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );

endmodule
