// Deliberate test bug for the synthesis check: step is declared and used but never assigned.
module rtl_undriven (
  input  logic       clk,
  input  logic       rst_n,
  output logic [5:0] code
);

  logic [5:0] step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= code + step;
  end

endmodule
