// Deliberate test bug for the synthesis check: the hold register has a synchronous reset only,
// and the divider has none.
module rtl_flop_no_reset (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] value,
  output logic [7:0] hold,
  output logic [1:0] count
);

  always_ff @(posedge clk) begin
    if (!rst_n) hold <= '0;
    else        hold <= value;
  end

  always_ff @(posedge clk) begin
    count <= count + 2'd1;
  end

endmodule
