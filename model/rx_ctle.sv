// u = T(x) / H_c(1);  y[n] = sum_i b_c[i] u[n-i] - sum_i a_c[i] y[n-i], c the stage-1 code, T the DC transfer
module rx_ctle
  import model_pkg::*;
(
  input  logic       step_clk,
  input  logic [3:0] code,
  input  real        x,
  output real        y
);

  int  order;
  real filter_gain[16];
  real limited;
  real b[16][MAX_ORDER + 1];
  real a[16][MAX_ORDER + 1];
  real u_past[MAX_ORDER + 1];
  real y_past[MAX_ORDER + 1];
  real u;

  initial begin
    order = check_order("ctle_order");
    for (int c = 0; c < 16; c++) begin
      for (int i = 0; i <= MAX_ORDER; i++) begin
        b[c][i] = i <= order ? param_at2("ctle_b", c, i) : 0.0;
        a[c][i] = i <= order ? param_at2("ctle_a", c, i) : 0.0;
      end
      filter_gain[c] = dc_gain(b[c], a[c]);
    end
    foreach (u_past[i]) begin
      u_past[i] = 0.0;
      y_past[i] = 0.0;
    end
  end

  rx_transfer #(.BLOCK("ctle")) transfer (.x, .y(limited));

  always_comb begin
    real sum;
    u = limited / filter_gain[code];
    sum = b[code][0] * u;
    for (int i = 1; i <= MAX_ORDER; i++)
      sum += b[code][i] * u_past[i] - a[code][i] * y_past[i];
    y = sum;
  end

  always_ff @(posedge step_clk) begin
    for (int i = MAX_ORDER; i > 1; i--) begin
      u_past[i] <= u_past[i - 1];
      y_past[i] <= y_past[i - 1];
    end
    u_past[1] <= u;
    y_past[1] <= y;
  end

endmodule
