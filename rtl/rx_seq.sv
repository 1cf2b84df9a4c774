// Bring-up sequencer: bias wait, offset calibration, LMS adaptation and PRBS lock.
// A start loads the start codes and walks the phases in order, each with its own time-out, so
// every run ends in the done phase with a result code. Adaptation looks for a signal once the
// offsets are trimmed, and ends at a window of 1024 word clocks that leaves every enabled code
// within one step of where the window began. The CTLE is held as soon as it has settled, because
// one CTLE step drags dlev and the tap by two or three steps, and a CTLE whose best setting falls
// between two codes would otherwise keep them moving for good.
module rx_seq #(
  parameter int CTLE_W = 4,
  parameter int TAP_W  = 6,
  parameter int DLEV_W = 6
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start_pulse,
  input  logic              abort_pulse,
  input  logic              manual,
  input  logic              adapt_dlev,
  input  logic              adapt_tap,
  input  logic              adapt_ctle,
  input  logic [23:0]       t_bias,
  input  logic [23:0]       t_cal,
  input  logic [23:0]       t_adapt,
  input  logic [23:0]       t_lock,
  input  logic [31:0]       word,
  input  logic [7:0]        error,
  input  logic [TAP_W-1:0]  lane_tap,      // tap and dlev driving the lane
  input  logic [DLEV_W-1:0] lane_dlev,
  input  logic [DLEV_W-1:0] detect_dlev,   // dlev of the signal check
  input  logic              cal_done,
  input  logic              cal_fail,
  input  logic [CTLE_W-1:0] ctle_code,     // codes under adaptation
  input  logic [TAP_W-1:0]  dfe_tap,
  input  logic [DLEV_W-1:0] dlev,
  input  logic              prbs_lock,
  output logic              load_codes,    // one word clock at start
  output logic              force_zero,    // tap and dlev to 0
  output logic              force_detect,  // tap to 0, dlev to the detection level
  output logic              cal_en,
  output logic              cal_run,
  output logic              lms_run,
  output logic              ctle_hold,     // CTLE loop stopped, adaptation goes on
  output logic              check_run,
  output logic [2:0]        phase,
  output logic [3:0]        result,
  output logic              failed_cal,
  output logic              done
);

  // Phases
  localparam logic [2:0] PHASE_IDLE  = 3'd0;
  localparam logic [2:0] PHASE_BIAS  = 3'd1;
  localparam logic [2:0] PHASE_CAL   = 3'd2;
  localparam logic [2:0] PHASE_ADAPT = 3'd3;
  localparam logic [2:0] PHASE_LOCK  = 3'd4;
  localparam logic [2:0] PHASE_DONE  = 3'd5;

  // Results
  localparam logic [3:0] RESULT_NONE       = 4'd0;
  localparam logic [3:0] RESULT_LOCKED     = 4'd1;
  localparam logic [3:0] RESULT_NO_SIGNAL  = 4'd2;
  localparam logic [3:0] RESULT_CAL_RAIL   = 4'd3;
  localparam logic [3:0] RESULT_CAL_TIME   = 4'd4;
  localparam logic [3:0] RESULT_ADAPT_TIME = 4'd5;
  localparam logic [3:0] RESULT_LOCK_TIME  = 4'd6;

  localparam int ACTIVITY_WORDS = 64;
  localparam int SETTLE_WORDS   = 8;
  localparam int WINDOW_WORDS   = 1024;

  // Sub-steps of calibration and adaptation
  logic        tap_cleared;  // calibration running
  logic        detecting;    // dlev at the detection level reached the lane
  logic        signal_seen;  // adaptation running
  logic        seen_zero;
  logic        seen_one;
  logic [6:0]  activity_count;
  logic [23:0] timer;
  logic [9:0]  window_count;

  logic [CTLE_W-1:0] ctle_mark;
  logic [TAP_W-1:0]  tap_mark;
  logic [DLEV_W-1:0] dlev_mark;

  // CTLE settling
  logic              ctle_held;
  logic              first_window;
  logic [CTLE_W-1:0] ctle_last;
  logic              ctle_moved;
  logic              ctle_rising;
  logic              ctle_reversed;
  logic              ctle_up;
  logic              window_end;
  logic              may_hold;

  // Convergence over one window
  logic ctle_still;
  logic tap_still;
  logic dlev_still;
  logic converged;

  // One extra bit keeps code + 1 from wrapping at the top rail
  assign ctle_still = !adapt_ctle ||
                      ((CTLE_W+1)'(ctle_code) <= (CTLE_W+1)'(ctle_mark) + 1'b1 &&
                       (CTLE_W+1)'(ctle_mark) <= (CTLE_W+1)'(ctle_code) + 1'b1);
  assign tap_still  = !adapt_tap ||
                      ((TAP_W+1)'(dfe_tap) <= (TAP_W+1)'(tap_mark) + 1'b1 &&
                       (TAP_W+1)'(tap_mark) <= (TAP_W+1)'(dfe_tap) + 1'b1);
  assign dlev_still = !adapt_dlev ||
                      ((DLEV_W+1)'(dlev) <= (DLEV_W+1)'(dlev_mark) + 1'b1 &&
                       (DLEV_W+1)'(dlev_mark) <= (DLEV_W+1)'(dlev) + 1'b1);
  assign converged  = ctle_still && tap_still && dlev_still;

  assign ctle_up    = ctle_code > ctle_last;
  assign window_end = window_count == 10'(WINDOW_WORDS - 1);
  // Hold at a window end near the mark, once the CTLE has reversed or a whole window has passed
  assign may_hold   = adapt_ctle && !ctle_held && ctle_still && (ctle_reversed || !first_window);

  // A signal puts error samples above the detection level and data 0s in the same window.
  // Slicer noise on a dead line toggles the data decisions, but never reaches that level.
  logic any_zero;
  logic any_one;

  assign any_zero = seen_zero || !(&word);
  assign any_one  = seen_one || (|error);

  // Controls
  assign force_zero   = phase == PHASE_CAL;
  assign force_detect = phase == PHASE_ADAPT && !signal_seen;
  assign cal_en       = phase == PHASE_CAL && tap_cleared;
  assign cal_run      = cal_en;
  assign lms_run      = phase == PHASE_ADAPT && signal_seen;
  assign ctle_hold    = ctle_held;
  assign check_run  = phase == PHASE_LOCK || (phase == PHASE_DONE && result == RESULT_LOCKED);
  assign done       = phase == PHASE_DONE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= PHASE_IDLE;
      result         <= RESULT_NONE;
      failed_cal     <= 1'b0;
      load_codes     <= 1'b0;
      tap_cleared    <= 1'b0;
      detecting      <= 1'b0;
      signal_seen    <= 1'b0;
      seen_zero      <= 1'b0;
      seen_one       <= 1'b0;
      activity_count <= '0;
      timer          <= '0;
      window_count   <= '0;
      ctle_mark      <= '0;
      tap_mark       <= '0;
      dlev_mark      <= '0;
      ctle_held      <= 1'b0;
      first_window   <= 1'b0;
      ctle_last      <= '0;
      ctle_moved     <= 1'b0;
      ctle_rising    <= 1'b0;
      ctle_reversed  <= 1'b0;
    end else begin
      load_codes <= 1'b0;
      if (timer != '1) timer <= timer + 24'd1;

      if (abort_pulse || manual) begin
        phase      <= PHASE_IDLE;
        result     <= RESULT_NONE;
        failed_cal <= 1'b0;
        ctle_held  <= 1'b0;
      end else begin
        case (phase)
          PHASE_IDLE, PHASE_DONE: begin
            if (start_pulse) begin
              phase          <= PHASE_BIAS;
              ctle_held      <= 1'b0;
              result         <= RESULT_NONE;
              failed_cal     <= 1'b0;
              load_codes     <= 1'b1;
              timer          <= '0;
            end
          end

          // Bias and coupling settling
          PHASE_BIAS: begin
            if (timer >= t_bias) begin
              phase       <= PHASE_CAL;
              tap_cleared <= 1'b0;
              timer       <= '0;
            end
          end

          // The tap is forced to 0 on entry, and cal_en waits until the lane has it
          PHASE_CAL: begin
            if (tap_cleared && cal_done) begin
              if (cal_fail) begin
                phase      <= PHASE_DONE;
                result     <= RESULT_CAL_RAIL;
                failed_cal <= 1'b1;
              end else begin
                phase          <= PHASE_ADAPT;
                detecting      <= 1'b0;
                signal_seen    <= 1'b0;
                seen_zero      <= 1'b0;
                seen_one       <= 1'b0;
                activity_count <= '0;
                timer          <= '0;
              end
            end else if (timer >= t_cal) begin
              phase  <= PHASE_DONE;
              result <= RESULT_CAL_TIME;
            end else if (lane_tap == '0 && lane_dlev == '0) begin
              tap_cleared <= 1'b1;
            end
          end

          // Signal check: the detection level must reach the decisions before they count
          PHASE_ADAPT: if (!signal_seen) begin
            if (!detecting) begin
              if (lane_tap == '0 && lane_dlev == detect_dlev) begin
                detecting      <= 1'b1;
                activity_count <= '0;
              end
            end else if (activity_count < 7'(SETTLE_WORDS)) begin
              activity_count <= activity_count + 7'd1;
            end else if (any_zero && any_one) begin
              signal_seen  <= 1'b1;
              timer        <= '0;
              window_count <= '0;
              ctle_mark    <= ctle_code;
              tap_mark     <= dfe_tap;
              dlev_mark    <= dlev;
              ctle_held     <= 1'b0;
              first_window  <= 1'b1;
              ctle_last     <= ctle_code;
              ctle_moved    <= 1'b0;
              ctle_reversed <= 1'b0;
            end else if (activity_count == 7'(SETTLE_WORDS + ACTIVITY_WORDS - 1)) begin
              phase  <= PHASE_DONE;
              result <= RESULT_NO_SIGNAL;
            end else begin
              seen_zero      <= any_zero;
              seen_one       <= any_one;
              activity_count <= activity_count + 7'd1;
            end
          end else begin
            window_count <= window_count + 10'd1;
            if (ctle_code != ctle_last) begin
              ctle_last   <= ctle_code;
              ctle_moved  <= 1'b1;
              ctle_rising <= ctle_up;
              if (ctle_moved && ctle_up != ctle_rising) ctle_reversed <= 1'b1;
            end

            if (window_end) begin
              ctle_mark    <= ctle_code;
              tap_mark     <= dfe_tap;
              dlev_mark    <= dlev;
              first_window <= 1'b0;
              if (may_hold) ctle_held <= 1'b1;
            end

            if (window_end && converged) begin
              phase <= PHASE_LOCK;
              timer <= '0;
            end else if (timer >= t_adapt) begin
              phase  <= PHASE_DONE;
              result <= RESULT_ADAPT_TIME;
            end
          end

          PHASE_LOCK: begin
            if (prbs_lock) begin
              phase  <= PHASE_DONE;
              result <= RESULT_LOCKED;
            end else if (timer >= t_lock) begin
              phase  <= PHASE_DONE;
              result <= RESULT_LOCK_TIME;
            end
          end

          default: phase <= PHASE_IDLE;
        endcase
      end
    end
  end

endmodule
