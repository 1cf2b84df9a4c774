// Real-number model of the receiver lane, stepping at UI/16 on step_clk. The transmitted
// bits pass through the channel, ctle, tra and the two summers as difference equations
// fitted to the transistor blocks; each path's slicers sample its summer between steps at
// their measured aperture, and the demultiplexers and divider follow the transistor lane's
// structure. Every clock is a whole number of steps from the step counter.
module rx_model
  import model_pkg::*;
(
  input  logic        step_clk,
  input  logic        tx_bit,
  input  logic        tx_idle,
  input  logic        cal_en,
  input  logic [3:0]  ctle_code,
  input  logic [5:0]  fe_offset,
  input  logic [5:0]  dfe_tap,
  input  logic [5:0]  dlev,
  input  logic [5:0]  trim_de, trim_ee, trim_do, trim_eo,
  input  int          phase_steps,
  output logic        tx_strobe,
  output logic [7:0]  d,
  output logic [1:0]  e,
  output logic        clk_div,
  output real         sum_even, sum_odd,
  output longint      step
);

  localparam longint HALF_UI = STEPS_PER_UI / 2;
  localparam longint UI_STEPS = STEPS_PER_UI;
  localparam longint CLOCK_STEPS = STEPS_PER_CLOCK;
  localparam longint FRAME = 4 * STEPS_PER_CLOCK;
  localparam longint HALF_FRAME = 2 * STEPS_PER_CLOCK;

  real amplitude;
  real clock_delay;
  real even_clock;
  real odd_clock;
  real symbol;
  real line;
  real equalised;
  real amplified;
  longint frame;
  logic take;
  logic shift_even, shift_odd, load_even, load_odd;

  logic even_decision, even_previous, even_q, even_sampled;
  logic odd_decision, odd_previous, odd_q, odd_sampled;
  logic even_error, odd_error;
  real  even_time, odd_time, even_sample, odd_sample;
  logic even_error_decision, even_error_previous, even_error_sampled;
  logic odd_error_decision, odd_error_previous, odd_error_sampled;
  real  even_error_time, odd_error_time, even_error_sample, odd_error_sample;

  initial begin
    step = 0;
    clk_div = 1'b0;
    // a pulse for a statistical eye is sent at +amplitude=X times the transmitter's level
    if (!$value$plusargs("amplitude=%f", amplitude))
      amplitude = 1.0;
    clock_delay = model_param("clk_buf_delay") / model_param("step");
  end

  // transmitter: a bit is taken half-way through its strobe period and sent from the next strobe
  assign tx_strobe = wrap(step, UI_STEPS) == 0;
  assign take = wrap(step, UI_STEPS) == HALF_UI;
  assign symbol = tx_idle ? 0.0 : (tx_bit ? amplitude : -amplitude);

  // path clocks at the slicers, from the bench clock's phase and the clk_buf delay
  assign even_clock = real'(wrap(longint'(phase_steps), CLOCK_STEPS)) + clock_delay;
  assign odd_clock = even_clock + real'(STEPS_PER_UI);

  always_ff @(posedge step_clk)
    step <= step + 1;

  rx_channel channel (
    .step_clk, .step, .take, .symbol, .start(step + HALF_UI), .cal_en, .out(line)
  );

  rx_ctle ctle (.step_clk, .code(ctle_code), .x(line), .y(equalised));

  rx_tra tra (.step_clk, .fe_offset, .x(equalised), .y(amplified));

  // each summer's tap follows the other path's data decision
  rx_summer even_summer (
    .step_clk, .step, .x(amplified), .tap_code(dfe_tap),
    .tap_new(odd_decision), .tap_old(odd_previous), .tap_time(odd_time), .y(sum_even)
  );

  rx_summer odd_summer (
    .step_clk, .step, .x(amplified), .tap_code(dfe_tap),
    .tap_new(even_decision), .tap_old(even_previous), .tap_time(even_time), .y(sum_odd)
  );

  // Slicers. Every slicer takes the offset and steps characterised in place, because behind
  // the summer, beside its neighbour, a slicer switches some mV away from one driven alone. The
  // data slicers are the same cell on the same outputs at dlev 0, and measured in place at the
  // trained codes they lay within 1 mV of that line.
  rx_slicer #(.SEED(11), .PLANTED("planted_offset_de"), .OFFSET("error_offset"),
              .TRIM_STEP("error_trim_step")) even_data (
    .step_clk, .step, .v(sum_even), .clock_base(even_clock), .trim(trim_de), .dlev(6'd0),
    .decision(even_decision), .previous(even_previous), .decision_time(even_time), .q(even_q),
    .sampled(even_sampled), .sample_time(even_sample)
  );

  rx_slicer #(.SEED(12), .PLANTED("planted_offset_ee"), .OFFSET("error_offset"),
              .TRIM_STEP("error_trim_step"), .DLEV_STEP("error_dlev_step")) even_error_slicer (
    .step_clk, .step, .v(sum_even), .clock_base(even_clock), .trim(trim_ee), .dlev,
    .decision(even_error_decision), .previous(even_error_previous), .decision_time(even_error_time),
    .q(even_error), .sampled(even_error_sampled), .sample_time(even_error_sample)
  );

  rx_slicer #(.SEED(13), .PLANTED("planted_offset_do"), .OFFSET("error_offset"),
              .TRIM_STEP("error_trim_step")) odd_data (
    .step_clk, .step, .v(sum_odd), .clock_base(odd_clock), .trim(trim_do), .dlev(6'd0),
    .decision(odd_decision), .previous(odd_previous), .decision_time(odd_time), .q(odd_q),
    .sampled(odd_sampled), .sample_time(odd_sample)
  );

  rx_slicer #(.SEED(14), .PLANTED("planted_offset_eo"), .OFFSET("error_offset"),
              .TRIM_STEP("error_trim_step"), .DLEV_STEP("error_dlev_step")) odd_error_slicer (
    .step_clk, .step, .v(sum_odd), .clock_base(odd_clock), .trim(trim_eo), .dlev,
    .decision(odd_error_decision), .previous(odd_error_previous), .decision_time(odd_error_time),
    .q(odd_error), .sampled(odd_error_sampled), .sample_time(odd_error_sample)
  );

  // Demux clocks in a frame of four clock periods from an even clock edge: the chains shift
  // on their own edges, the even register loads on the first odd edge, the odd register on
  // the next even edge, and clk_div falls with the odd register.
  assign frame = longint'($ceil(even_clock));
  assign shift_even = wrap(step - frame, CLOCK_STEPS) == 0;
  assign shift_odd = wrap(step - frame - UI_STEPS, CLOCK_STEPS) == 0;
  assign load_even = wrap(step - frame - UI_STEPS, FRAME) == 0;
  assign load_odd = wrap(step - frame - CLOCK_STEPS, FRAME) == 0;

  always_ff @(posedge step_clk)
    clk_div <= wrap(step + 1 - frame - CLOCK_STEPS, FRAME) >= HALF_FRAME;

  rx_demux even_demux (
    .step_clk, .shift(shift_even), .load(load_even), .q(even_q), .error_q(even_error),
    .d(d[3:0]), .e(e[0])
  );

  rx_demux odd_demux (
    .step_clk, .shift(shift_odd), .load(load_odd), .q(odd_q), .error_q(odd_error),
    .d(d[7:4]), .e(e[1])
  );

endmodule
