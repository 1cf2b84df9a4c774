// s[1] <= q, s[k] <= s[k-1] on the path clock;  d[3:0] <= {s1, s2, s3, s4} on the register clock
module rx_demux (
  input  logic       step_clk,
  input  logic       shift,
  input  logic       load,
  input  logic       q,
  input  logic       error_q,
  output logic [3:0] d,
  output logic       e
);

  logic [3:0] chain;
  logic       error_flop;

  initial begin
    chain = 4'b0;
    error_flop = 1'b0;
    d = 4'b0;
    e = 1'b0;
  end

  always_ff @(posedge step_clk) begin
    if (shift) begin
      chain <= {chain[2:0], q};
      error_flop <= error_q;
    end
    if (load) begin
      d <= {chain[0], chain[1], chain[2], chain[3]};
      e <= error_flop;
    end
  end

endmodule
