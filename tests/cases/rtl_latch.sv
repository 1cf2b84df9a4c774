// Deliberate test bug for the synthesis check: the code is assigned on one branch of an
// always_comb only, so it must hold its value and a latch is inferred.
module rtl_latch (
  input  logic       load,
  input  logic [5:0] code_start,
  output logic [5:0] code
);

  always_comb begin
    if (load) code = code_start;
  end

endmodule
