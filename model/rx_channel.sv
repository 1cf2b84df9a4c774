// v[n] = sum_j a[j] p[n - s[j] - D] + t[n], t[n] = r t[n-1] + g a[j] as symbol j leaves the taps
// out[n] = v[n] - w[n], w[n] = w[n-1] + (1 - exp(-step / tau)) (v[n] - w[n-1])
module rx_channel
  import model_pkg::*;
(
  input  logic   step_clk,
  input  longint step,
  input  logic   take,
  input  real    symbol,
  input  longint start,
  input  logic   cal_en,
  output real    out
);

  localparam longint HISTORY = 256;

  longint delay;
  longint length;
  real    pulse[];
  real    tail_gain;
  real    tail_pole;
  real    coupling;
  real    symbols[256];
  longint starts[256];
  int     newest;
  real    tail;
  real    wander;

  initial begin
    delay = longint'(param_int("channel_delay_steps"));
    length = longint'(param_int("channel_length"));
    if ((delay + length) / STEPS_PER_UI + 2 > HISTORY)
      $fatal(1, "channel of %0d steps is longer than the model's history", delay + length);
    pulse = new[int'(length)];
    foreach (pulse[k]) pulse[k] = param_at("channel_pulse", k);
    tail_gain = model_param("channel_tail_gain");
    tail_pole = model_param("channel_tail_pole");
    coupling = 1.0 - $exp(-model_param("step") / model_param("coupling_tau"));
    foreach (symbols[k]) begin
      symbols[k] = 0.0;
      starts[k] = -(delay + length + 1);
    end
    newest = 0;
    tail = 0.0;
    wander = 0.0;
    out = 0.0;
  end

  // each edge prepares the value of the next step
  always_ff @(posedge step_clk) begin
    longint next;
    real    direct;
    real    next_tail;
    int     slot;

    next = step + 1;
    slot = newest;
    if (take) begin
      slot = (newest + 1) % int'(HISTORY);
      symbols[slot] <= symbol;
      starts[slot] <= start;
      newest <= slot;
    end

    direct = 0.0;
    next_tail = tail_pole * tail;
    for (int k = 0; k < int'(HISTORY); k++) begin
      longint age;
      age = next - starts[k] - delay;
      if (age >= 0 && age < length)
        direct += symbols[k] * pulse[age];
      else if (age == length)
        next_tail += symbols[k] * tail_gain;
    end
    tail <= next_tail;
    wander <= wander + coupling * (direct + next_tail - wander);
    out <= cal_en ? 0.0 : direct + next_tail - wander;
  end

endmodule
