// Deliberate test bug for the synthesis check: the tap net is driven by the register and by the override.
module rtl_two_drivers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       force_zero,
  input  logic [5:0] tap_next,
  output wire  [5:0] tap
);

  logic [5:0] tap_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tap_q <= '0;
    else        tap_q <= tap_next;
  end

  assign tap = tap_q;
  assign tap = force_zero ? 6'd0 : tap_next;

endmodule
