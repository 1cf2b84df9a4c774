// Deserialiser from the lane's eight decisions per 1.6 GHz cycle to 32-bit words.
// A shift register on clk_div puts four cycles in time order, and a hold register loaded
// two clk_div cycles ahead of each word clock edge carries the word and its error samples
// across, so the crossing has two clk_div cycles of setup and of hold. The word clock is
// clk_div divided by four through a clock gate, and ALIGN picks the word boundary.
module rx_deser (
  input  logic        clk_div,
  input  logic        rst_div_n,     // released on clk_div
  input  logic        rst_word_n,    // released on word_clk
  input  logic [7:0]  d,
  input  logic [1:0]  e,
  input  logic [4:0]  align,
  output logic        word_clk,
  output logic [31:0] raw_word,      // bit 0 oldest, boundary set by the divider
  output logic [7:0]  raw_error,     // [2g] with bit 8g+6, [2g+1] with bit 8g+7
  output logic [31:0] aligned_word
);

  // Divider and word clock gate
  logic [1:0] count;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) count <= '0;
    else            count <= count + 2'd1;
  end

  clock_gate word_gate (
    .clk      (clk_div),
    .rst_n    (rst_div_n),
    .enable   (count == 2'd3),
    .gated_clk(word_clk)
  );

  // First stage at 1.6 GHz, time order d0 d4 d1 d5 d2 d6 d3 d7
  logic [31:0] shift;
  logic [7:0]  error_shift;
  logic [31:0] hold;
  logic [7:0]  error_hold;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      shift       <= '0;
      error_shift <= '0;
    end else begin
      shift       <= {d[7], d[3], d[6], d[2], d[5], d[1], d[4], d[0], shift[31:8]};
      error_shift <= {e, error_shift[7:2]};
    end
  end

  // Loaded on the clk_div edge two cycles before the word clock edge
  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      hold       <= '0;
      error_hold <= '0;
    end else if (count == 2'd1) begin
      hold       <= shift;
      error_hold <= error_shift;
    end
  end

  // Word clock side
  logic [31:0] previous_word;
  logic [31:0] window;

  assign window = 32'({raw_word, previous_word} >> align);

  always_ff @(posedge word_clk or negedge rst_word_n) begin
    if (!rst_word_n) begin
      raw_word      <= '0;
      raw_error     <= '0;
      previous_word <= '0;
      aligned_word  <= '0;
    end else begin
      raw_word      <= hold;
      raw_error     <= error_hold;
      previous_word <= raw_word;
      aligned_word  <= window;
    end
  end

endmodule
