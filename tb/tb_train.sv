// Training testbench: the logic and its C training code around the lane's model.
// The C++ main drives step_clk, one edge per model step, and ends the run on finished or at its
// step bound. This module owns the APB master and asks the C code for one request on every
// word clock on which the bus is idle, so the C code never needs simulated time of its own.
module tb_train (
  input  logic step_clk,
  output logic finished,
  output int   exit_code
);

  import "DPI-C" function int sw_start(input string case_name, input int tx_pattern, output bit tx_idle);
  import "DPI-C" function void sw_step(input int read_data, input bit slverr,
                                       output int operation, output int address, output int write_data);

  localparam real STEP_US = 4.8828125e-6;
  localparam real LOCK_LIMIT_US = 50.0;
  localparam longint RESET_STEPS = 256;
  localparam int TRACE_CLOCKS = 64;

  localparam logic [31:0] STDERR = 32'h8000_0002;

  localparam int OP_WAIT = 0;
  localparam int OP_WRITE = 1;
  localparam int OP_READ = 2;
  localparam int OP_DONE = 3;

  // Plusargs
  string case_name;
  string trace_name;
  int    pattern;
  int    phase_steps;
  bit    tx_idle;
  int    trace_file;

  initial begin
    finished  = 1'b0;
    exit_code = 0;
    trace_file = 0;
    if (!$value$plusargs("case=%s", case_name)) case_name = "train";
    if (!$value$plusargs("pattern=%d", pattern)) pattern = 7;
    if (!$value$plusargs("phase_steps=%d", phase_steps)) begin
      $fdisplay(STDERR, "tb_train: +phase_steps=N is required");
      exit_code = 2;
      finished  = 1'b1;
    end else if (phase_steps < 0 || phase_steps > 31) begin
      $fdisplay(STDERR, "tb_train: +phase_steps=%0d is outside 0 to 31", phase_steps);
      exit_code = 2;
      finished  = 1'b1;
    end else if (sw_start(case_name, pattern, tx_idle) != 0) begin
      exit_code = 2;
      finished  = 1'b1;
    end
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0) begin
        $fdisplay(STDERR, "tb_train: cannot write %s", trace_name);
        exit_code = 2;
        finished  = 1'b1;
      end else begin
        $fwrite(trace_file, "time_us ctle_code dfe_tap dlev fe_offset trim_de trim_ee trim_do trim_eo phase\n");
      end
    end
  end

  // Model and logic
  logic       tx_bit;
  logic       tx_strobe;
  logic       cal_en;
  logic [3:0] ctle_code;
  logic [5:0] fe_offset, dfe_tap, dlev;
  logic [5:0] trim_de, trim_ee, trim_do, trim_eo;
  logic [5:0] dlev_b, trim_de_b, trim_ee_b, trim_do_b, trim_eo_b;
  logic [7:0] d;
  logic [1:0] e;
  logic       clk_div;
  real        sum_even, sum_odd;
  longint     step;

  rx_model lane (
    .step_clk   (step_clk),
    .tx_bit     (tx_bit),
    .tx_idle    (tx_idle),
    .cal_en     (cal_en),
    .ctle_code  (ctle_code),
    .fe_offset  (fe_offset),
    .dfe_tap    (dfe_tap),
    .dlev       (dlev),
    .trim_de    (trim_de),
    .trim_ee    (trim_ee),
    .trim_do    (trim_do),
    .trim_eo    (trim_eo),
    .phase_steps(phase_steps),
    .tx_strobe  (tx_strobe),
    .d          (d),
    .e          (e),
    .clk_div    (clk_div),
    .sum_even   (sum_even),
    .sum_odd    (sum_odd),
    .step       (step)
  );

  logic        rst_n;
  logic        word_clk;
  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        pready, pslverr;
  logic [31:0] rx_word;
  logic        prbs_lock;

  rx_logic dut (
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .d        (d),
    .e        (e),
    .word_clk (word_clk),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .pslverr  (pslverr),
    .cal_en   (cal_en),
    .ctle_code(ctle_code),
    .fe_offset(fe_offset),
    .dfe_tap  (dfe_tap),
    .dlev     (dlev),
    .trim_de  (trim_de),
    .trim_ee  (trim_ee),
    .trim_do  (trim_do),
    .trim_eo  (trim_eo),
    .dlev_b   (dlev_b),
    .trim_de_b(trim_de_b),
    .trim_ee_b(trim_ee_b),
    .trim_do_b(trim_do_b),
    .trim_eo_b(trim_eo_b),
    .rx_word  (rx_word),
    .prbs_lock(prbs_lock)
  );

  // Reset
  longint steps_run;

  always_ff @(posedge step_clk) steps_run <= steps_run + 1;

  initial steps_run = 0;

  assign rst_n = steps_run >= RESET_STEPS;

  // Transmitter
  logic [31:0] tx_word;
  logic [31:0] next_word;
  logic [4:0]  tx_count;
  logic        next_enable;

  assign next_enable = tx_strobe && tx_count == 5'd0;

  prbs_gen source (
    .clk    (step_clk),
    .rst_n  (rst_n),
    .enable (next_enable),
    .pattern(pattern == 31),
    .word   (next_word)
  );

  always_ff @(posedge step_clk or negedge rst_n) begin
    if (!rst_n) begin
      tx_bit   <= 1'b0;
      tx_word  <= '0;
      tx_count <= '0;
    end else if (tx_strobe) begin
      if (tx_count == 5'd0) begin
        tx_word <= next_word;
        tx_bit  <= next_word[0];
      end else begin
        tx_bit <= tx_word[tx_count];
      end
      tx_count <= tx_count + 5'd1;
    end
  end

  // APB master, one request from the C code on each idle word clock
  typedef enum logic [1:0] {BUS_IDLE, BUS_SETUP, BUS_ACCESS, BUS_DONE} bus_state_t;

  bus_state_t  bus_state;
  int          wait_count;
  logic [31:0] read_data;
  logic        read_error;
  logic        bus_fault;

  always @(posedge word_clk or negedge rst_n) begin
    int operation, address, write_data;

    if (!rst_n) begin
      bus_state  <= BUS_IDLE;
      wait_count <= 0;
      psel       <= 1'b0;
      penable    <= 1'b0;
      pwrite     <= 1'b0;
      paddr      <= '0;
      pwdata     <= '0;
      read_data  <= '0;
      read_error <= 1'b0;
      bus_fault  <= 1'b0;
    end else begin
      case (bus_state)
        BUS_IDLE:
          if (wait_count > 0) begin
            wait_count <= wait_count - 1;
          end else begin
            sw_step(read_data, read_error, operation, address, write_data);
            case (operation)
              OP_WRITE, OP_READ: begin
                if (address < 0 || address > 255) begin
                  $fdisplay(STDERR, "tb_train: C code asked for address %0d", address);
                  bus_fault <= 1'b1;
                  bus_state <= BUS_DONE;
                end else begin
                  psel      <= 1'b1;
                  pwrite    <= operation == OP_WRITE;
                  paddr     <= address[7:0];
                  pwdata    <= write_data;
                  bus_state <= BUS_SETUP;
                end
              end
              OP_WAIT:
                wait_count <= write_data - 1;
              OP_DONE:
                bus_state <= BUS_DONE;
              default: begin
                $fdisplay(STDERR, "tb_train: C code asked for operation %0d", operation);
                bus_fault <= 1'b1;
                bus_state <= BUS_DONE;
              end
            endcase
          end
        BUS_SETUP: begin
          penable   <= 1'b1;
          bus_state <= BUS_ACCESS;
        end
        BUS_ACCESS:
          if (pready) begin
            read_data  <= prdata;
            read_error <= pslverr;
            psel       <= 1'b0;
            penable    <= 1'b0;
            bus_state  <= BUS_IDLE;
          end
        default: ;
      endcase
    end
  end

  // Lock time and calibration watch
  longint lock_step;
  longint cal_steps;
  longint cal_code_steps;
  logic [5:0] bias_tap;

  initial begin
    lock_step      = -1;
    cal_steps      = 0;
    cal_code_steps = 0;
    bias_tap       = '0;
  end

  // The slicer DACs take each code and its complement, so a complement that is not the
  // code's inverse moves a threshold on the transistors while the model still trains.
  longint code_steps;
  longint complement_steps;

  initial begin
    code_steps       = 0;
    complement_steps = 0;
  end

  always_ff @(posedge step_clk) begin
    if (rst_n) begin
      code_steps <= code_steps + 1;
      if (dlev_b !== ~dlev || trim_de_b !== ~trim_de || trim_ee_b !== ~trim_ee ||
          trim_do_b !== ~trim_do || trim_eo_b !== ~trim_eo)
        complement_steps <= complement_steps + 1;
    end
  end

  always_ff @(posedge step_clk) begin
    if (rst_n && prbs_lock && lock_step < 0) lock_step <= steps_run;
    if (rst_n && cal_en) begin
      cal_steps <= cal_steps + 1;
      if (dfe_tap != 0 || dlev != 0) cal_code_steps <= cal_code_steps + 1;
    end
    if (rst_n && dut.phase == 3'd1 && dfe_tap > bias_tap) bias_tap <= dfe_tap;
  end

  // Training trace
  int trace_count;

  initial trace_count = 0;

  always @(posedge word_clk) begin
    if (trace_file != 0 && !finished) begin
      if (trace_count == 0)
        $fwrite(trace_file, "%.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                real'(steps_run - RESET_STEPS) * STEP_US, ctle_code, dfe_tap, dlev,
                $signed(fe_offset), $signed(trim_de), $signed(trim_ee), $signed(trim_do),
                $signed(trim_eo), dut.phase);
      trace_count <= (trace_count + 1) % TRACE_CLOCKS;
    end
  end

  // End of the run
  always @(posedge word_clk) begin
    if (bus_state == BUS_DONE && !finished && bus_fault) begin
      exit_code <= 2;
      finished  <= 1'b1;
    end else if (bus_state == BUS_DONE && !finished) begin
      if (lock_step >= 0) begin
        real lock_us;
        lock_us = real'(lock_step - RESET_STEPS) * STEP_US;
        $display("train time_us %.3f", lock_us);
        $display("case %s %s lock_time %.3f us, limit %.1f us", case_name,
                 lock_us <= LOCK_LIMIT_US ? "PASS" : "FAIL", lock_us, LOCK_LIMIT_US);
      end
      $display("case %s %s complements a complement pin off its code's inverse on %0d of %0d steps",
               case_name, complement_steps == 0 && code_steps > 0 ? "PASS" : "FAIL", complement_steps,
               code_steps);
      if (cal_steps > 0)
        $display("case %s %s cal_codes dfe_tap or dlev nonzero on %0d of %0d calibration steps, tap up to %0d before",
                 case_name, cal_code_steps == 0 ? "PASS" : "FAIL", cal_code_steps, cal_steps, bias_tap);
      // The preset case means something only if its tap reached the lane ahead of calibration
      if (case_name == "tap_preset")
        $display("case %s %s preset_tap dfe_tap up to %0d in the bias phase", case_name,
                 bias_tap != 0 ? "PASS" : "FAIL", bias_tap);
      if (trace_file != 0) $fclose(trace_file);
      finished <= 1'b1;
    end
  end

endmodule
