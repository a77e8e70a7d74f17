// Clock gate

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

  logic enable_latched;

  // Take the enable while the clock is low, so the gated clock never glitches
  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;

endmodule
