// Self-seeding PRBS7 or PRBS31 checker for 32-bit words, bit 0 oldest.
// Out of lock it loads its state from each received word and predicts the next one, and
// after 16 error-free predictions in a row it declares lock. In lock it runs on its own
// prediction, so a bit error is counted once, and four words in a row with errors drop the
// lock and reseed. The counters run only in lock and saturate.
module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,        // low clears the lock and both counters
  input  logic        pattern,       // 0 PRBS7, 1 PRBS31
  input  logic [31:0] word,
  input  logic        clear_errors,
  input  logic        clear_words,
  output logic        locked,
  output logic [31:0] error_count,
  output logic [31:0] word_count
);

  localparam int LOCK_WORDS = 16;
  localparam int LOSS_WORDS = 4;

  logic [30:0] history;
  logic [31:0] predicted;
  logic        empty;
  logic [4:0]  good_run;
  logic [1:0]  bad_run;

  prbs_step step (
    .history(history),
    .pattern(pattern),
    .bits   (predicted),
    .empty  (empty)
  );

  // Bit errors in this word
  logic [31:0] mismatch;
  logic [5:0]  bit_errors;
  logic        word_good;

  assign mismatch = predicted ^ word;

  always_comb begin
    bit_errors = '0;
    for (int k = 0; k < 32; k++)
      bit_errors = bit_errors + 6'(mismatch[k]);
  end

  // A state of all zeros predicts a dead line, so it never counts towards lock
  assign word_good = (mismatch == '0) && !empty;

  // Saturating counters
  logic [32:0] error_sum;
  logic [32:0] word_sum;

  assign error_sum = {1'b0, error_count} + 33'(bit_errors);
  assign word_sum  = {1'b0, word_count} + 33'd1;

  // Lock and prediction
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history  <= '0;
      locked   <= 1'b0;
      good_run <= '0;
      bad_run  <= '0;
    end else if (!enable) begin
      history  <= '0;
      locked   <= 1'b0;
      good_run <= '0;
      bad_run  <= '0;
    end else if (!locked) begin
      history <= word[31:1];
      if (!word_good) begin
        good_run <= '0;
      end else if (good_run == 5'(LOCK_WORDS - 1)) begin
        locked   <= 1'b1;
        good_run <= '0;
        bad_run  <= '0;
      end else begin
        good_run <= good_run + 5'd1;
      end
    end else if (mismatch == '0) begin
      history <= predicted[31:1];
      bad_run <= '0;
    end else if (bad_run == 2'(LOSS_WORDS - 1)) begin
      history <= word[31:1];
      locked  <= 1'b0;
      bad_run <= '0;
    end else begin
      history <= predicted[31:1];
      bad_run <= bad_run + 2'd1;
    end
  end

  // Counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_count <= '0;
      word_count  <= '0;
    end else if (!enable) begin
      error_count <= '0;
      word_count  <= '0;
    end else begin
      if (clear_errors)
        error_count <= '0;
      else if (locked)
        error_count <= error_sum[32] ? '1 : error_sum[31:0];

      if (clear_words)
        word_count <= '0;
      else if (locked)
        word_count <= word_sum[32] ? '1 : word_sum[31:0];
    end
  end

endmodule
