// Next 32 bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), bit 0 oldest
module prbs_step (
  input  logic [30:0] history,   // last 31 bits, bit 30 newest
  input  logic        pattern,   // 0 PRBS7, 1 PRBS31
  output logic [31:0] bits,
  output logic        empty      // no 1 in the bits that feed the recurrence
);

  logic [62:0] stream;

  always_comb begin
    stream = {32'b0, history};
    for (int k = 31; k < 63; k++)
      stream[k] = pattern ? stream[k - 31] ^ stream[k - 28] : stream[k - 7] ^ stream[k - 6];
  end

  assign bits  = stream[62:31];
  assign empty = pattern ? ~|history : ~|history[30:24];

endmodule
