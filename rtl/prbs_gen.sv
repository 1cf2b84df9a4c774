// PRBS7 or PRBS31 source, 32 bits a word with bit 0 sent first
module prbs_gen #(
  parameter logic [30:0] SEED = '1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,    // advance to the next word
  input  logic        pattern,   // 0 PRBS7, 1 PRBS31
  output logic [31:0] word
);

  logic [30:0] history;
  logic        empty;

  prbs_step step (
    .history(history),
    .pattern(pattern),
    .bits   (word),
    .empty  (empty)
  );

  // An all-zero state would repeat forever, so it restarts from all ones
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)      history <= SEED;
    else if (empty)  history <= '1;
    else if (enable) history <= word[31:1];
  end

endmodule
