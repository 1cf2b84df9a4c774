// Clock gate with its enable held in a falling-edge flop, so no latch is needed
module clock_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic gated_clk
);

  logic enable_low;

  // The enable changes only while clk is low, so the AND output has no glitch
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) enable_low <= 1'b0;
    else        enable_low <= enable;
  end

  assign gated_clk = clk & enable_low;

endmodule
