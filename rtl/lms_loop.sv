// One sign-sign loop: accumulate, step the code at +/-2^gain, stop at the rails
module lms_loop #(
  parameter int CODE_W = 6,
  parameter int ACC_W  = 18
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [CODE_W-1:0] code_start,
  input  logic              run,
  input  logic [3:0]        gain,
  input  logic signed [4:0] product,
  output logic [CODE_W-1:0] code
);

  logic signed [ACC_W-1:0] accumulator;
  logic signed [ACC_W-1:0] sum;
  logic signed [ACC_W-1:0] threshold;

  assign sum       = accumulator + ACC_W'(product);
  assign threshold = ACC_W'(1) <<< gain;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      code        <= '0;
    end else if (load) begin
      accumulator <= '0;
      code        <= code_start;
    end else if (!run) begin
      accumulator <= '0;
    end else if (sum >= threshold) begin
      accumulator <= '0;
      if (code != '1) code <= code + 1'b1;
    end else if (sum <= -threshold) begin
      accumulator <= '0;
      if (code != '0) code <= code - 1'b1;
    end else begin
      accumulator <= sum;
    end
  end

endmodule
