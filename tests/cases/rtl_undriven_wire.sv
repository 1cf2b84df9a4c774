// Deliberate test bug for the synthesis check: the enable net is used but nothing drives it.
module rtl_undriven_wire (
  input  logic clk,
  input  logic rst_n,
  output logic toggle
);

  wire enable;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)      toggle <= 1'b0;
    else if (enable) toggle <= ~toggle;
  end

endmodule
