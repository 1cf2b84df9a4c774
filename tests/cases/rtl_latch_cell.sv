// Deliberate test bug for the synthesis check: an always @* block with no else becomes a latch cell.
module rtl_latch_cell (
  input  logic       enable,
  input  logic [3:0] code_next,
  output logic [3:0] code
);

  always @* begin
    if (enable) code = code_next;
  end

endmodule
