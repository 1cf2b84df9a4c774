// u = T(x + fe_step fe + offset) / H(1);  y[n] = sum_i b[i] u[n-i] - sum_i a[i] y[n-i], T the DC transfer
module rx_tra
  import model_pkg::*;
(
  input  logic       step_clk,
  input  logic [5:0] fe_offset,
  input  real        x,
  output real        y
);

  int  order;
  real filter_gain;
  real shifted;
  real limited;
  real fe_step;
  real offset;
  real b[MAX_ORDER + 1];
  real a[MAX_ORDER + 1];
  real u_past[MAX_ORDER + 1];
  real y_past[MAX_ORDER + 1];
  real u;

  initial begin
    order = check_order("tra_order");
    fe_step = model_param("fe_step");
    offset = model_param("fe_offset") + param_planted("planted_fe_offset");
    for (int i = 0; i <= MAX_ORDER; i++) begin
      b[i] = i <= order ? param_at("tra_b", i) : 0.0;
      a[i] = i <= order ? param_at("tra_a", i) : 0.0;
      u_past[i] = 0.0;
      y_past[i] = 0.0;
    end
    filter_gain = dc_gain(b, a);
  end

  assign shifted = x + fe_step * signed_code(fe_offset) + offset;

  rx_transfer #(.BLOCK("tra")) transfer (.x(shifted), .y(limited));

  always_comb begin
    real sum;
    u = limited / filter_gain;
    sum = b[0] * u;
    for (int i = 1; i <= MAX_ORDER; i++)
      sum += b[i] * u_past[i] - a[i] * y_past[i];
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
