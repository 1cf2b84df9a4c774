// threshold = offset + trim_step trim + dlev_step dlev + planted;  decision = v(t_s) + noise > threshold
// the latch output follows at t_ck + t_ref + tau ln(V_ref / |v(t_s) - threshold|)
module rx_slicer
  import model_pkg::*;
#(
  parameter int    SEED = 1,
  parameter string PLANTED = "planted_offset_de",
  parameter string OFFSET = "slicer_offset",
  parameter string TRIM_STEP = "trim_step",
  parameter string DLEV_STEP = "dlev_step"
) (
  input  logic       step_clk,
  input  longint     step,
  input  real        v,
  input  real        clock_base,
  input  logic [5:0] trim,
  input  logic [5:0] dlev,
  output logic       decision,
  output logic       previous,
  output real        decision_time,
  output logic       q,
  output logic       sampled,
  output real        sample_time
);

  real offset;
  real trim_step;
  real dlev_step;
  real aperture;
  real delay_reference;
  real overdrive_reference;
  real regeneration;
  real noise_rms;
  real step_seconds;
  real v_past;
  logic [31:0] state;

  initial begin
    step_seconds = model_param("step");
    offset = model_param(OFFSET) + param_planted(PLANTED);
    trim_step = model_param(TRIM_STEP);
    dlev_step = model_param(DLEV_STEP);
    aperture = model_param("slicer_aperture") / step_seconds;
    delay_reference = model_param("slicer_delay_reference") / step_seconds;
    overdrive_reference = model_param("slicer_overdrive_reference");
    regeneration = model_param("slicer_regeneration_tau") / step_seconds;
    noise_rms = param_planted("slicer_noise_rms");
    state = 32'h9e3779b9 ^ SEED;
    v_past = 0.0;
    decision = 1'b0;
    previous = 1'b0;
    decision_time = -1.0e9;
    q = 1'b0;
    sampled = 1'b0;
    sample_time = -1.0;
  end

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  function automatic real clock_to_output(input real overdrive);
    real size;
    size = overdrive < 0.0 ? -overdrive : overdrive;
    if (size < 1.0e-6)
      size = 1.0e-6;
    if (size > 2.0 * overdrive_reference)
      size = 2.0 * overdrive_reference;
    return delay_reference + regeneration * $ln(overdrive_reference / size);
  endfunction

  // the sampling instant lies in the step that ends at this edge
  always_ff @(posedge step_clk) begin
    real    base;
    longint first;
    real    fraction;
    real    level;
    real    threshold;
    real    noise;

    base = clock_base + aperture;
    first = longint'($ceil(base));
    fraction = base - real'(first - 1);
    v_past <= v;
    sampled <= 1'b0;
    if (wrap(step - first, STEPS_PER_CLOCK) == 0) begin
      level = v_past + fraction * (v - v_past);
      threshold = offset + trim_step * signed_code(trim) + dlev_step * real'(dlev);
      noise = noise_rms > 0.0 ? noise_rms * gaussian() : 0.0;
      previous <= decision;
      decision <= level + noise > threshold;
      decision_time <= real'(step - 1) + fraction - aperture + clock_to_output(level - threshold);
      sampled <= 1'b1;
      sample_time <= real'(step - 1) + fraction;
    end
    else if (real'(step + 1) >= decision_time)
      q <= decision;
  end

endmodule
