// Waveform testbench of the lane model: sends the bits of a file, or one pulse, with fixed codes
module tb_wave (
  input logic step_clk
);

  import "DPI-C" function int wave_code(input string file, input string name);
  import "DPI-C" function int wave_bit_count(input string file);
  import "DPI-C" function int wave_bit(input int index);

  string  mode;
  string  codes_file;
  string  bits_file;
  string  out_file;
  int     phase_steps;
  longint steps;
  longint start_steps;
  int     bit_count;
  int     sent;
  int     out;

  logic       tx_bit;
  logic       tx_idle;
  logic       cal_en;
  logic [3:0] ctle_code;
  logic [5:0] fe_offset, dfe_tap, dlev, trim_de, trim_ee, trim_do, trim_eo;
  logic       tx_strobe;
  logic [7:0] d;
  logic [1:0] e;
  logic       clk_div;
  real        sum_even, sum_odd;
  longint     step;

  function automatic logic [5:0] code6(input string name, input int low, input int high);
    int value;
    value = wave_code(codes_file, name);
    if (value < low || value > high)
      $fatal(1, "%s = %0d is outside %0d to %0d", name, value, low, high);
    return value[5:0];
  endfunction

  initial begin
    if (!$value$plusargs("mode=%s", mode) || (mode != "lane" && mode != "pulse"))
      $fatal(1, "+mode=lane or +mode=pulse is required");
    if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "+codes=FILE is required");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "+out=FILE is required");
    if (!$value$plusargs("phase_steps=%d", phase_steps)) $fatal(1, "+phase_steps=N is required");
    if (!$value$plusargs("steps=%d", steps) || steps <= 0) $fatal(1, "+steps=N is required");
    if (!$value$plusargs("start_steps=%d", start_steps)) start_steps = 0;
    if (mode == "lane") begin
      if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "+bits=FILE is required in lane mode");
      bit_count = wave_bit_count(bits_file);
    end
    else
      bit_count = 1;

    ctle_code = code6("ctle_code", 0, 15)[3:0];
    fe_offset = code6("fe_offset", -32, 31);
    dfe_tap = mode == "pulse" ? 6'd0 : code6("dfe_tap", 0, 63);
    dlev = code6("dlev", 0, 63);
    trim_de = code6("trim_de", -32, 31);
    trim_ee = code6("trim_ee", -32, 31);
    trim_do = code6("trim_do", -32, 31);
    trim_eo = code6("trim_eo", -32, 31);
    cal_en = code6("cal_en", 0, 1)[0];

    tx_bit = 1'b0;
    tx_idle = 1'b1;
    sent = 0;
    out = $fopen(out_file, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_file);
    $fwrite(out, "# step sum_even sum_odd even_sample even_bit odd_sample odd_bit ctle_in ctle_out tra_out");
    $fwrite(out, " (mode %s, phase %0d)\n", mode, phase_steps);
  end

  rx_model dut (
    .step_clk, .tx_bit, .tx_idle, .cal_en, .ctle_code, .fe_offset, .dfe_tap, .dlev,
    .trim_de, .trim_ee, .trim_do, .trim_eo, .phase_steps, .tx_strobe, .d, .e, .clk_div,
    .sum_even, .sum_odd, .step
  );

  always_ff @(posedge step_clk) begin
    // transmitter, from the first strobe at or after start_steps
    if (tx_strobe && step >= start_steps) begin
      if (sent < bit_count) begin
        tx_idle <= 1'b0;
        tx_bit <= mode == "pulse" ? 1'b1 : wave_bit(sent) != 0;
        sent <= sent + 1;
      end
      else
        tx_idle <= 1'b1;
    end

    $fwrite(out, "%0d %.9e %.9e %.6f %0d %.6f %0d %.9e %.9e %.9e\n", step, sum_even, sum_odd,
            dut.even_sampled ? dut.even_sample : -1.0, dut.even_sampled ? int'(dut.even_decision) : -1,
            dut.odd_sampled ? dut.odd_sample : -1.0, dut.odd_sampled ? int'(dut.odd_decision) : -1,
            dut.line, dut.equalised, dut.amplified);
    if (step + 1 >= steps) begin
      $fclose(out);
      $finish;
    end
  end

endmodule
