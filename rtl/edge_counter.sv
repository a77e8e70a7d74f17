// Fast-domain edge counter

module edge_counter #(
    parameter int WIDTH = 8,
    parameter bit SAMPLE_FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             clk_rst_n,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] delta
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] second;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] previous;
  logic [WIDTH-1:0] next_count;

  // Count in the fast domain
  assign next_count = count + 1'b1;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next_count;
      gray  <= next_count ^ (next_count >> 1);
    end

  // Capture the Gray code. In lock the fdiv edge lies within tens of ps of the
  // rising ref edge, so the fdiv count is captured on the falling edge instead.
  generate
    if (SAMPLE_FALLING) begin : gen_falling
      always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) first <= '0;
        else first <= gray;
    end else begin : gen_rising
      always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) first <= '0;
        else first <= gray;
    end
  endgenerate

  // Resample and convert to binary
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      second   <= '0;
      previous <= '0;
    end else begin
      second   <= first;
      previous <= binary;
    end

  always_comb
    for (int i = 0; i < WIDTH; i++) binary[i] = ^(second >> i);

  // Report edges since the previous ref cycle
  assign delta = binary - previous;

endmodule
