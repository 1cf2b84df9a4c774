// Sign-sign LMS for dlev, the DFE tap and the CTLE code on the word clock.
// Only error samples of bits decided 1 are used. Each sample's sign s (+1 when the summer
// was above dlev) is summed into dlev's accumulator, s times the previous bit into the
// tap's and s times the bit before that into the CTLE's. An accumulator that reaches
// +/-2^gain moves its code one step that way and clears, and codes stop at their rails.
// The sequencer can hold the CTLE code while the tap and dlev go on adapting.
module sslms #(
  parameter int CTLE_W = 4,
  parameter int TAP_W  = 6,
  parameter int DLEV_W = 6
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,         // take the start codes
  input  logic [CTLE_W-1:0] ctle_start,
  input  logic [TAP_W-1:0]  tap_start,
  input  logic [DLEV_W-1:0] dlev_start,
  input  logic              run,
  input  logic              hold_ctle,    // CTLE code kept while the others adapt
  input  logic              adapt_dlev,
  input  logic              adapt_tap,
  input  logic              adapt_ctle,
  input  logic [3:0]        gain_dlev,
  input  logic [3:0]        gain_tap,
  input  logic [3:0]        gain_ctle,
  input  logic [31:0]       word,         // bit 0 oldest
  input  logic [7:0]        error,        // [2g] with bit 8g+6, [2g+1] with bit 8g+7
  output logic [CTLE_W-1:0] ctle_code,
  output logic [TAP_W-1:0]  dfe_tap,
  output logic [DLEV_W-1:0] dlev
);

  localparam int ACC_W = 18;

  // Error products of this word
  logic signed [4:0] dlev_sum;
  logic signed [4:0] tap_sum;
  logic signed [4:0] ctle_sum;

  always_comb begin
    int bit_index;
    dlev_sum = '0;
    tap_sum  = '0;
    ctle_sum = '0;
    for (int k = 0; k < 8; k++) begin
      bit_index = 8 * (k / 2) + 6 + (k % 2);
      if (word[bit_index]) begin
        dlev_sum = dlev_sum + (error[k] ? 5'sd1 : -5'sd1);
        tap_sum  = tap_sum + ((error[k] == word[bit_index - 1]) ? 5'sd1 : -5'sd1);
        ctle_sum = ctle_sum + ((error[k] == word[bit_index - 2]) ? 5'sd1 : -5'sd1);
      end
    end
  end

  // Loops
  lms_loop #(.CODE_W(DLEV_W), .ACC_W(ACC_W)) dlev_loop (
    .clk       (clk),
    .rst_n     (rst_n),
    .load      (load),
    .code_start(dlev_start),
    .run       (run && adapt_dlev),
    .gain      (gain_dlev),
    .product   (dlev_sum),
    .code      (dlev)
  );

  lms_loop #(.CODE_W(TAP_W), .ACC_W(ACC_W)) tap_loop (
    .clk       (clk),
    .rst_n     (rst_n),
    .load      (load),
    .code_start(tap_start),
    .run       (run && adapt_tap),
    .gain      (gain_tap),
    .product   (tap_sum),
    .code      (dfe_tap)
  );

  lms_loop #(.CODE_W(CTLE_W), .ACC_W(ACC_W)) ctle_loop (
    .clk       (clk),
    .rst_n     (rst_n),
    .load      (load),
    .code_start(ctle_start),
    .run       (run && adapt_ctle && !hold_ctle),
    .gain      (gain_ctle),
    .product   (ctle_sum),
    .code      (ctle_code)
  );

endmodule
