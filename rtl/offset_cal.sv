// Offset calibration with the lane's input shorted, dlev at 0 and the tap at 0.
// A successive-approximation search first sets fe_offset on the decisions of all four
// slicers, each slicer weighted alike, and then sets the four trims at once, each on its own
// slicer's decisions. Every trial waits SETTLE_WORDS words for the code to reach the
// decisions and then sums ones minus zeros over 2^samples words. A search that ends on
// either rail of its signed range flags fail, which is reported with done.
module offset_cal #(
  parameter int FE_W         = 6,
  parameter int TRIM_W       = 6,
  parameter int SETTLE_WORDS = 8
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,          // take the start codes
  input  logic [FE_W-1:0]   fe_start,
  input  logic [TRIM_W-1:0] trim_de_start,
  input  logic [TRIM_W-1:0] trim_ee_start,
  input  logic [TRIM_W-1:0] trim_do_start,
  input  logic [TRIM_W-1:0] trim_eo_start,
  input  logic              run,           // high for the whole search, low returns to idle
  input  logic [3:0]        samples,       // log2 of the words per decision
  input  logic [31:0]       word,          // bit 0 oldest
  input  logic [7:0]        error,         // [2g] even path, [2g+1] odd path
  output logic [FE_W-1:0]   fe_offset,
  output logic [TRIM_W-1:0] trim_de,
  output logic [TRIM_W-1:0] trim_ee,
  output logic [TRIM_W-1:0] trim_do,
  output logic [TRIM_W-1:0] trim_eo,
  output logic              done,
  output logic              fail
);

  localparam int ACC_W    = 24;
  localparam int SETTLE_W = $clog2(SETTLE_WORDS + 1);

  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] SETTLE   = 3'd1;
  localparam logic [2:0] MEASURE  = 3'd2;
  localparam logic [2:0] DECIDE   = 3'd3;
  localparam logic [2:0] FE_END   = 3'd4;
  localparam logic [2:0] TRIM_END = 3'd5;
  localparam logic [2:0] FINISHED = 3'd6;

  // Ones minus zeros of each slicer in this word
  logic [15:0] even_data;
  logic [15:0] odd_data;
  logic [3:0]  even_error;
  logic [3:0]  odd_error;

  always_comb begin
    for (int k = 0; k < 16; k++) begin
      even_data[k] = word[2 * k];
      odd_data[k]  = word[2 * k + 1];
    end
    for (int k = 0; k < 4; k++) begin
      even_error[k] = error[2 * k];
      odd_error[k]  = error[2 * k + 1];
    end
  end

  logic signed [7:0] de_balance;
  logic signed [7:0] do_balance;
  logic signed [7:0] ee_balance;
  logic signed [7:0] eo_balance;
  logic signed [7:0] all_balance;

  always_comb begin
    de_balance = -8'sd16;
    do_balance = -8'sd16;
    ee_balance = -8'sd4;
    eo_balance = -8'sd4;
    for (int k = 0; k < 16; k++) begin
      de_balance = de_balance + (even_data[k] ? 8'sd2 : 8'sd0);
      do_balance = do_balance + (odd_data[k] ? 8'sd2 : 8'sd0);
    end
    for (int k = 0; k < 4; k++) begin
      ee_balance = ee_balance + (even_error[k] ? 8'sd2 : 8'sd0);
      eo_balance = eo_balance + (odd_error[k] ? 8'sd2 : 8'sd0);
    end
  end

  // An error slicer gives four decisions a word against sixteen from a data slicer
  assign all_balance = de_balance + do_balance + 8'sd4 * (ee_balance + eo_balance);

  // Search state
  logic [2:0]          state;
  logic                trim_stage;
  logic [3:0]          bit_index;
  logic [SETTLE_W-1:0] settle_count;
  logic [15:0]         word_count;
  logic [15:0]         word_last;

  logic signed [ACC_W-1:0] fe_acc;
  logic signed [ACC_W-1:0] de_acc;
  logic signed [ACC_W-1:0] do_acc;
  logic signed [ACC_W-1:0] ee_acc;
  logic signed [ACC_W-1:0] eo_acc;

  assign word_last = 16'((32'd1 << samples) - 1);

  // Offset-binary search codes, so the first trial is code 0
  logic [FE_W-1:0]   fe_search;
  logic [TRIM_W-1:0] de_search;
  logic [TRIM_W-1:0] ee_search;
  logic [TRIM_W-1:0] do_search;
  logic [TRIM_W-1:0] eo_search;

  localparam logic [FE_W-1:0]   FE_MID   = FE_W'(1) << (FE_W - 1);
  localparam logic [TRIM_W-1:0] TRIM_MID = TRIM_W'(1) << (TRIM_W - 1);

  assign fe_offset = fe_search ^ FE_MID;
  assign trim_de   = de_search ^ TRIM_MID;
  assign trim_ee   = ee_search ^ TRIM_MID;
  assign trim_do   = do_search ^ TRIM_MID;
  assign trim_eo   = eo_search ^ TRIM_MID;

  // Trial bit and the one below it
  logic [FE_W-1:0]   fe_bit;
  logic [FE_W-1:0]   fe_next_bit;
  logic [TRIM_W-1:0] trim_bit;
  logic [TRIM_W-1:0] trim_next_bit;

  assign fe_bit        = FE_W'(1) << bit_index;
  assign fe_next_bit   = fe_bit >> 1;
  assign trim_bit      = TRIM_W'(1) << bit_index;
  assign trim_next_bit = trim_bit >> 1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      trim_stage   <= 1'b0;
      bit_index    <= '0;
      settle_count <= '0;
      word_count   <= '0;
      fe_acc       <= '0;
      de_acc       <= '0;
      do_acc       <= '0;
      ee_acc       <= '0;
      eo_acc       <= '0;
      fe_search    <= FE_MID;
      de_search    <= TRIM_MID;
      ee_search    <= TRIM_MID;
      do_search    <= TRIM_MID;
      eo_search    <= TRIM_MID;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else if (!run) begin
      state <= IDLE;
      done  <= 1'b0;
      if (load) begin
        fail      <= 1'b0;
        fe_search <= fe_start ^ FE_MID;
        de_search <= trim_de_start ^ TRIM_MID;
        ee_search <= trim_ee_start ^ TRIM_MID;
        do_search <= trim_do_start ^ TRIM_MID;
        eo_search <= trim_eo_start ^ TRIM_MID;
      end
    end else begin
      case (state)
        // The trims sit at 0 while fe_offset is searched
        IDLE: begin
          trim_stage   <= 1'b0;
          bit_index    <= 4'(FE_W - 1);
          fe_search    <= FE_MID;
          de_search    <= TRIM_MID;
          ee_search    <= TRIM_MID;
          do_search    <= TRIM_MID;
          eo_search    <= TRIM_MID;
          fail         <= 1'b0;
          settle_count <= '0;
          state        <= SETTLE;
        end

        SETTLE: begin
          word_count <= '0;
          fe_acc     <= '0;
          de_acc     <= '0;
          do_acc     <= '0;
          ee_acc     <= '0;
          eo_acc     <= '0;
          if (settle_count == SETTLE_W'(SETTLE_WORDS - 1))
            state <= MEASURE;
          else
            settle_count <= settle_count + 1'b1;
        end

        MEASURE: begin
          fe_acc     <= fe_acc + ACC_W'(all_balance);
          de_acc     <= de_acc + ACC_W'(de_balance);
          do_acc     <= do_acc + ACC_W'(do_balance);
          ee_acc     <= ee_acc + ACC_W'(ee_balance);
          eo_acc     <= eo_acc + ACC_W'(eo_balance);
          word_count <= word_count + 16'd1;
          if (word_count == word_last)
            state <= DECIDE;
        end

        // More ones moves fe_offset down and a trim up
        DECIDE: begin
          settle_count <= '0;
          if (!trim_stage) begin
            if (fe_acc > 0) fe_search <= (fe_search & ~fe_bit) | fe_next_bit;
            else            fe_search <= fe_search | fe_next_bit;
          end else begin
            if (de_acc <= 0) de_search <= (de_search & ~trim_bit) | trim_next_bit;
            else             de_search <= de_search | trim_next_bit;
            if (do_acc <= 0) do_search <= (do_search & ~trim_bit) | trim_next_bit;
            else             do_search <= do_search | trim_next_bit;
            if (ee_acc <= 0) ee_search <= (ee_search & ~trim_bit) | trim_next_bit;
            else             ee_search <= ee_search | trim_next_bit;
            if (eo_acc <= 0) eo_search <= (eo_search & ~trim_bit) | trim_next_bit;
            else             eo_search <= eo_search | trim_next_bit;
          end

          if (bit_index != '0) begin
            bit_index <= bit_index - 4'd1;
            state     <= SETTLE;
          end else begin
            state <= trim_stage ? TRIM_END : FE_END;
          end
        end

        // Offset-binary 0 and all ones are the rails
        FE_END: begin
          if (fe_search == '0 || fe_search == '1) fail <= 1'b1;
          trim_stage <= 1'b1;
          bit_index  <= 4'(TRIM_W - 1);
          state      <= SETTLE;
        end

        TRIM_END: begin
          if (de_search == '0 || de_search == '1 || ee_search == '0 || ee_search == '1 ||
              do_search == '0 || do_search == '1 || eo_search == '0 || eo_search == '1)
            fail <= 1'b1;
          done  <= 1'b1;
          state <= FINISHED;
        end

        FINISHED: ;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
