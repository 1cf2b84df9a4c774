// Receiver logic: the lane's decisions become 32-bit words on a 400 MHz word clock, and the
// sequencer trains the lane's codes through calibration, LMS adaptation and PRBS lock.
// The codes leave through one register on the word clock, which selects the APB start
// values in manual mode, and otherwise the calibration and LMS codes with the tap and dlev
// forced to 0 during calibration.
module rx_logic #(
  parameter int CTLE_W = 4,
  parameter int TAP_W  = 6,
  parameter int DLEV_W = 6,
  parameter int FE_W   = 6,
  parameter int TRIM_W = 6
) (
  input  logic              clk_div,    // 1.6 GHz from the lane's divider
  input  logic              rst_n,      // asynchronous, active low
  input  logic [7:0]        d,          // time order d0 d4 d1 d5 d2 d6 d3 d7, d0 oldest
  input  logic [1:0]        e,          // e[0] with the bit in d3, e[1] with the bit in d7
  output logic              word_clk,   // 400 MHz, also the APB clock
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [7:0]        paddr,
  input  logic [31:0]       pwdata,
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,
  output logic              cal_en,
  output logic [CTLE_W-1:0] ctle_code,
  output logic [FE_W-1:0]   fe_offset,  // two's complement, positive raises the front-end output
  output logic [TAP_W-1:0]  dfe_tap,
  output logic [DLEV_W-1:0] dlev,
  output logic [TRIM_W-1:0] trim_de,    // trims two's complement, positive raises the threshold
  output logic [TRIM_W-1:0] trim_ee,
  output logic [TRIM_W-1:0] trim_do,
  output logic [TRIM_W-1:0] trim_eo,
  output logic [DLEV_W-1:0] dlev_b,     // complements for the slicers' resistor DACs
  output logic [TRIM_W-1:0] trim_de_b,
  output logic [TRIM_W-1:0] trim_ee_b,
  output logic [TRIM_W-1:0] trim_do_b,
  output logic [TRIM_W-1:0] trim_eo_b,
  output logic [31:0]       rx_word,    // bit 0 oldest, on word_clk
  output logic              prbs_lock
);

  // Resets
  logic rst_div_n;
  logic rst_word_n;

  reset_sync div_reset (
    .clk       (clk_div),
    .rst_n     (rst_n),
    .rst_sync_n(rst_div_n)
  );

  // The word clock stops while rst_n is low, so this one asserts without a clock edge
  reset_sync word_reset (
    .clk       (word_clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_word_n)
  );

  // Deserialiser
  logic [31:0] raw_word;
  logic [7:0]  raw_error;
  logic [4:0]  align;

  rx_deser deser (
    .clk_div     (clk_div),
    .rst_div_n   (rst_div_n),
    .rst_word_n  (rst_word_n),
    .d           (d),
    .e           (e),
    .align       (align),
    .word_clk    (word_clk),
    .raw_word    (raw_word),
    .raw_error   (raw_error),
    .aligned_word(rx_word)
  );

  // Registers
  logic              start_pulse;
  logic              abort_pulse;
  logic              pattern;
  logic              manual;
  logic              adapt_dlev;
  logic              adapt_tap;
  logic              adapt_ctle;
  logic [CTLE_W-1:0] ctle_start;
  logic [TAP_W-1:0]  tap_start;
  logic [DLEV_W-1:0] dlev_start;
  logic [FE_W-1:0]   fe_start;
  logic [TRIM_W-1:0] trim_de_start;
  logic [TRIM_W-1:0] trim_ee_start;
  logic [TRIM_W-1:0] trim_do_start;
  logic [TRIM_W-1:0] trim_eo_start;
  logic [23:0]       t_bias;
  logic [23:0]       t_cal;
  logic [23:0]       t_adapt;
  logic [23:0]       t_lock;
  logic [3:0]        gain_dlev;
  logic [3:0]        gain_tap;
  logic [3:0]        gain_ctle;
  logic [3:0]        cal_samples;
  logic              clear_errors;
  logic              clear_words;

  logic [2:0]        phase;
  logic [3:0]        result;
  logic              failed_cal;
  logic              seq_done;
  logic              ctle_hold;
  logic [31:0]       prbs_errors;
  logic [31:0]       prbs_words;

  rx_regs #(
    .CTLE_W(CTLE_W),
    .TAP_W (TAP_W),
    .DLEV_W(DLEV_W),
    .FE_W  (FE_W),
    .TRIM_W(TRIM_W)
  ) regs (
    .clk          (word_clk),
    .rst_n        (rst_word_n),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .pslverr      (pslverr),
    .start_pulse  (start_pulse),
    .abort_pulse  (abort_pulse),
    .pattern      (pattern),
    .manual       (manual),
    .adapt_dlev   (adapt_dlev),
    .adapt_tap    (adapt_tap),
    .adapt_ctle   (adapt_ctle),
    .ctle_start   (ctle_start),
    .tap_start    (tap_start),
    .dlev_start   (dlev_start),
    .fe_start     (fe_start),
    .trim_de_start(trim_de_start),
    .trim_ee_start(trim_ee_start),
    .trim_do_start(trim_do_start),
    .trim_eo_start(trim_eo_start),
    .t_bias       (t_bias),
    .t_cal        (t_cal),
    .t_adapt      (t_adapt),
    .t_lock       (t_lock),
    .gain_dlev    (gain_dlev),
    .gain_tap     (gain_tap),
    .gain_ctle    (gain_ctle),
    .cal_samples  (cal_samples),
    .align        (align),
    .clear_errors (clear_errors),
    .clear_words  (clear_words),
    .phase        (phase),
    .result       (result),
    .cal_fail     (failed_cal),
    .prbs_lock    (prbs_lock),
    .done         (seq_done),
    .ctle_held    (ctle_hold),
    .ctle_code    (ctle_code),
    .dfe_tap      (dfe_tap),
    .dlev         (dlev),
    .fe_offset    (fe_offset),
    .trim_de      (trim_de),
    .trim_ee      (trim_ee),
    .trim_do      (trim_do),
    .trim_eo      (trim_eo),
    .prbs_errors  (prbs_errors),
    .prbs_words   (prbs_words)
  );

  // Each slicer DAC bit drives one threshold gate and its complement the other, so the
  // register's inverted outputs leave with the codes and the slicers hold no inverters.
  assign dlev_b    = ~dlev;
  assign trim_de_b = ~trim_de;
  assign trim_ee_b = ~trim_ee;
  assign trim_do_b = ~trim_do;
  assign trim_eo_b = ~trim_eo;

  // Sequencer. The signal check's dlev sits far above slicer noise and the residual offsets
  // after trim, and far below a data level.
  localparam logic [DLEV_W-1:0] DETECT_DLEV = DLEV_W'(8);

  logic              load_codes;
  logic              force_zero;
  logic              force_detect;
  logic              seq_cal_en;
  logic              cal_run;
  logic              lms_run;
  logic              check_run;
  logic              cal_done;
  logic              cal_fail;
  logic [CTLE_W-1:0] lms_ctle;
  logic [TAP_W-1:0]  lms_tap;
  logic [DLEV_W-1:0] lms_dlev;

  rx_seq #(
    .CTLE_W(CTLE_W),
    .TAP_W (TAP_W),
    .DLEV_W(DLEV_W)
  ) seq (
    .clk        (word_clk),
    .rst_n      (rst_word_n),
    .start_pulse(start_pulse),
    .abort_pulse(abort_pulse),
    .manual     (manual),
    .adapt_dlev (adapt_dlev),
    .adapt_tap  (adapt_tap),
    .adapt_ctle (adapt_ctle),
    .t_bias     (t_bias),
    .t_cal      (t_cal),
    .t_adapt    (t_adapt),
    .t_lock     (t_lock),
    .word       (raw_word),
    .error      (raw_error),
    .lane_tap   (dfe_tap),
    .lane_dlev  (dlev),
    .detect_dlev(DETECT_DLEV),
    .cal_done   (cal_done),
    .cal_fail   (cal_fail),
    .ctle_code  (lms_ctle),
    .dfe_tap    (lms_tap),
    .dlev       (lms_dlev),
    .prbs_lock  (prbs_lock),
    .load_codes (load_codes),
    .force_zero (force_zero),
    .force_detect(force_detect),
    .cal_en     (seq_cal_en),
    .cal_run    (cal_run),
    .lms_run    (lms_run),
    .ctle_hold  (ctle_hold),
    .check_run  (check_run),
    .phase      (phase),
    .result     (result),
    .failed_cal (failed_cal),
    .done       (seq_done)
  );

  // Offset calibration
  logic [FE_W-1:0]   cal_fe;
  logic [TRIM_W-1:0] cal_trim_de;
  logic [TRIM_W-1:0] cal_trim_ee;
  logic [TRIM_W-1:0] cal_trim_do;
  logic [TRIM_W-1:0] cal_trim_eo;

  offset_cal #(
    .FE_W  (FE_W),
    .TRIM_W(TRIM_W)
  ) cal (
    .clk          (word_clk),
    .rst_n        (rst_word_n),
    .load         (load_codes),
    .fe_start     (fe_start),
    .trim_de_start(trim_de_start),
    .trim_ee_start(trim_ee_start),
    .trim_do_start(trim_do_start),
    .trim_eo_start(trim_eo_start),
    .run          (cal_run),
    .samples      (cal_samples),
    .word         (raw_word),
    .error        (raw_error),
    .fe_offset    (cal_fe),
    .trim_de      (cal_trim_de),
    .trim_ee      (cal_trim_ee),
    .trim_do      (cal_trim_do),
    .trim_eo      (cal_trim_eo),
    .done         (cal_done),
    .fail         (cal_fail)
  );

  // Adaptation
  sslms #(
    .CTLE_W(CTLE_W),
    .TAP_W (TAP_W),
    .DLEV_W(DLEV_W)
  ) lms (
    .clk       (word_clk),
    .rst_n     (rst_word_n),
    .load      (load_codes),
    .ctle_start(ctle_start),
    .tap_start (tap_start),
    .dlev_start(dlev_start),
    .run       (lms_run),
    .hold_ctle (ctle_hold),
    .adapt_dlev(adapt_dlev),
    .adapt_tap (adapt_tap),
    .adapt_ctle(adapt_ctle),
    .gain_dlev (gain_dlev),
    .gain_tap  (gain_tap),
    .gain_ctle (gain_ctle),
    .word      (raw_word),
    .error     (raw_error),
    .ctle_code (lms_ctle),
    .dfe_tap   (lms_tap),
    .dlev      (lms_dlev)
  );

  // PRBS checker, also running in manual mode
  prbs_check check (
    .clk         (word_clk),
    .rst_n       (rst_word_n),
    .enable      (check_run || manual),
    .pattern     (pattern),
    .word        (rx_word),
    .clear_errors(clear_errors),
    .clear_words (clear_words),
    .locked      (prbs_lock),
    .error_count (prbs_errors),
    .word_count  (prbs_words)
  );

  // Codes to the lane
  always_ff @(posedge word_clk or negedge rst_word_n) begin
    if (!rst_word_n) begin
      cal_en    <= 1'b0;
      ctle_code <= '0;
      dfe_tap   <= '0;
      dlev      <= '0;
      fe_offset <= '0;
      trim_de   <= '0;
      trim_ee   <= '0;
      trim_do   <= '0;
      trim_eo   <= '0;
    end else if (manual) begin
      cal_en    <= 1'b0;
      ctle_code <= ctle_start;
      dfe_tap   <= tap_start;
      dlev      <= dlev_start;
      fe_offset <= fe_start;
      trim_de   <= trim_de_start;
      trim_ee   <= trim_ee_start;
      trim_do   <= trim_do_start;
      trim_eo   <= trim_eo_start;
    end else begin
      cal_en    <= seq_cal_en;
      ctle_code <= lms_ctle;
      dfe_tap   <= force_zero || force_detect ? '0 : lms_tap;
      dlev      <= force_zero ? '0 : force_detect ? DETECT_DLEV : lms_dlev;
      fe_offset <= cal_fe;
      trim_de   <= cal_trim_de;
      trim_ee   <= cal_trim_ee;
      trim_do   <= cal_trim_do;
      trim_eo   <= cal_trim_eo;
    end
  end

endmodule
