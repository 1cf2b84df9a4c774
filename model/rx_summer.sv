// y[n] = sum_i b[i] u[n-i] - sum_i a[i] y[n-i] + offset + tap[n],  u = T(x) / H(1), T the DC transfer
// tap[n] = T(q_old) + (T(q_new) - T(q_old)) s(n - t_q),  T(q) = -tap_step code (q ? 1 : -1)
module rx_summer
  import model_pkg::*;
(
  input  logic       step_clk,
  input  longint     step,
  input  real        x,
  input  logic [5:0] tap_code,
  input  logic       tap_new,
  input  logic       tap_old,
  input  real        tap_time,
  output real        y
);

  int  order;
  real filter_gain;
  real offset;
  real limited;
  real tap_step;
  real step_seconds;
  real shape_start;
  real shape_step;
  int  shape_length;
  real rise[];
  real fall[];
  real b[MAX_ORDER + 1];
  real a[MAX_ORDER + 1];
  real u_past[MAX_ORDER + 1];
  real y_past[MAX_ORDER + 1];
  real u;
  real main_path;

  initial begin
    order = check_order("summer_order");
    offset = model_param("summer_offset");
    tap_step = model_param("tap_step");
    step_seconds = model_param("step");
    shape_start = model_param("tap_shape_start");
    shape_step = model_param("tap_shape_step");
    shape_length = param_int("tap_shape_length");
    rise = new[shape_length];
    fall = new[shape_length];
    for (int k = 0; k < shape_length; k++) begin
      rise[k] = param_at("tap_rise", k);
      fall[k] = param_at("tap_fall", k);
    end
    for (int i = 0; i <= MAX_ORDER; i++) begin
      b[i] = i <= order ? param_at("summer_b", i) : 0.0;
      a[i] = i <= order ? param_at("summer_a", i) : 0.0;
      u_past[i] = 0.0;
      y_past[i] = 0.0;
    end
    filter_gain = dc_gain(b, a);
  end

  function automatic real level(input logic decision);
    return (decision ? -1.0 : 1.0) * tap_step * real'(tap_code);
  endfunction

  // the tap's step from the latch output's crossing, 0 before the table and 1 after it
  function automatic real settled(input real age, input logic rising);
    real position;
    int  index;
    position = (age - shape_start) / shape_step;
    if (position <= 0.0)
      return rising ? rise[0] : fall[0];
    index = $rtoi($floor(position));
    if (index >= shape_length - 1)
      return 1.0;
    position -= index;
    return rising ? rise[index] + position * (rise[index + 1] - rise[index])
                  : fall[index] + position * (fall[index + 1] - fall[index]);
  endfunction

  rx_transfer #(.BLOCK("summer")) transfer (.x, .y(limited));

  always_comb begin
    real sum;
    real tap;
    u = limited / filter_gain;
    sum = b[0] * u;
    for (int i = 1; i <= MAX_ORDER; i++)
      sum += b[i] * u_past[i] - a[i] * y_past[i];
    main_path = sum;
    if (tap_new == tap_old)
      tap = level(tap_new);
    else
      tap = level(tap_old) + (level(tap_new) - level(tap_old))
            * settled((real'(step) - tap_time) * step_seconds, tap_new);
    y = main_path + offset + tap;
  end

  always_ff @(posedge step_clk) begin
    for (int i = MAX_ORDER; i > 1; i--) begin
      u_past[i] <= u_past[i - 1];
      y_past[i] <= y_past[i - 1];
    end
    u_past[1] <= u;
    y_past[1] <= main_path;
  end

endmodule
