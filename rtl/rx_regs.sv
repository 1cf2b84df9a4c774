// APB register block on the word clock. PREADY is always high, so a transfer takes its
// setup and access cycles only. Writes land on the access cycle, reads are decoded from
// the address during it, and an unmapped address answers PSLVERR with read data 0 and
// no write. Code registers hold start values, while their reads return the lane's codes.
module rx_regs #(
  parameter int CTLE_W = 4,
  parameter int TAP_W  = 6,
  parameter int DLEV_W = 6,
  parameter int FE_W   = 6,
  parameter int TRIM_W = 6
) (
  input  logic              clk,
  input  logic              rst_n,

  // APB
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [7:0]        paddr,
  // No field reaches the top byte of pwdata
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]       pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,

  // Control
  output logic              start_pulse,    // one word clock
  output logic              abort_pulse,    // one word clock
  output logic              pattern,
  output logic              manual,
  output logic              adapt_dlev,
  output logic              adapt_tap,
  output logic              adapt_ctle,
  output logic [CTLE_W-1:0] ctle_start,
  output logic [TAP_W-1:0]  tap_start,
  output logic [DLEV_W-1:0] dlev_start,
  output logic [FE_W-1:0]   fe_start,
  output logic [TRIM_W-1:0] trim_de_start,
  output logic [TRIM_W-1:0] trim_ee_start,
  output logic [TRIM_W-1:0] trim_do_start,
  output logic [TRIM_W-1:0] trim_eo_start,
  output logic [23:0]       t_bias,
  output logic [23:0]       t_cal,
  output logic [23:0]       t_adapt,
  output logic [23:0]       t_lock,
  output logic [3:0]        gain_dlev,
  output logic [3:0]        gain_tap,
  output logic [3:0]        gain_ctle,
  output logic [3:0]        cal_samples,
  output logic [4:0]        align,
  output logic              clear_errors,   // one word clock
  output logic              clear_words,    // one word clock

  // Status and the lane's codes
  input  logic [2:0]        phase,
  input  logic [3:0]        result,
  input  logic              cal_fail,
  input  logic              prbs_lock,
  input  logic              done,
  input  logic              ctle_held,
  input  logic [CTLE_W-1:0] ctle_code,
  input  logic [TAP_W-1:0]  dfe_tap,
  input  logic [DLEV_W-1:0] dlev,
  input  logic [FE_W-1:0]   fe_offset,
  input  logic [TRIM_W-1:0] trim_de,
  input  logic [TRIM_W-1:0] trim_ee,
  input  logic [TRIM_W-1:0] trim_do,
  input  logic [TRIM_W-1:0] trim_eo,
  input  logic [31:0]       prbs_errors,
  input  logic [31:0]       prbs_words
);

  // Addresses
  localparam logic [7:0] ADDR_CTRL        = 8'h00;
  localparam logic [7:0] ADDR_STATUS      = 8'h04;
  localparam logic [7:0] ADDR_CTLE_CODE   = 8'h08;
  localparam logic [7:0] ADDR_DFE_TAP     = 8'h0C;
  localparam logic [7:0] ADDR_DLEV        = 8'h10;
  localparam logic [7:0] ADDR_FE_OFFSET   = 8'h14;
  localparam logic [7:0] ADDR_TRIM_DE     = 8'h18;
  localparam logic [7:0] ADDR_TRIM_EE     = 8'h1C;
  localparam logic [7:0] ADDR_TRIM_DO     = 8'h20;
  localparam logic [7:0] ADDR_TRIM_EO     = 8'h24;
  localparam logic [7:0] ADDR_PRBS_ERRORS = 8'h28;
  localparam logic [7:0] ADDR_PRBS_WORDS  = 8'h2C;
  localparam logic [7:0] ADDR_T_BIAS      = 8'h30;
  localparam logic [7:0] ADDR_T_CAL       = 8'h34;
  localparam logic [7:0] ADDR_T_ADAPT     = 8'h38;
  localparam logic [7:0] ADDR_T_LOCK      = 8'h3C;
  localparam logic [7:0] ADDR_LMS_GAIN    = 8'h40;
  localparam logic [7:0] ADDR_CAL_SAMPLES = 8'h44;
  localparam logic [7:0] ADDR_ALIGN       = 8'h48;
  localparam logic [7:0] ADDR_ID          = 8'h4C;

  localparam logic [31:0] ID = 32'h5253_4E41;

  // Reset values
  localparam logic [23:0] T_BIAS_RESET      = 24'd2000;
  localparam logic [23:0] T_CAL_RESET       = 24'd1200;
  localparam logic [23:0] T_ADAPT_RESET     = 24'd12000;
  localparam logic [23:0] T_LOCK_RESET      = 24'd800;
  localparam logic [11:0] LMS_GAIN_RESET    = 12'h864;
  localparam logic [3:0]  CAL_SAMPLES_RESET = 4'd3;

  // Decode
  logic mapped;

  always_comb begin
    case (paddr)
      ADDR_CTRL, ADDR_STATUS, ADDR_CTLE_CODE, ADDR_DFE_TAP, ADDR_DLEV, ADDR_FE_OFFSET,
      ADDR_TRIM_DE, ADDR_TRIM_EE, ADDR_TRIM_DO, ADDR_TRIM_EO, ADDR_PRBS_ERRORS,
      ADDR_PRBS_WORDS, ADDR_T_BIAS, ADDR_T_CAL, ADDR_T_ADAPT, ADDR_T_LOCK, ADDR_LMS_GAIN,
      ADDR_CAL_SAMPLES, ADDR_ALIGN, ADDR_ID:
        mapped = 1'b1;
      default:
        mapped = 1'b0;
    endcase
  end

  logic access;
  logic write;

  assign access  = psel && penable;
  assign write   = access && pwrite && mapped;
  assign pready  = 1'b1;
  assign pslverr = access && !mapped;

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_pulse   <= 1'b0;
      abort_pulse   <= 1'b0;
      pattern       <= 1'b0;
      manual        <= 1'b0;
      adapt_dlev    <= 1'b1;
      adapt_tap     <= 1'b1;
      adapt_ctle    <= 1'b1;
      ctle_start    <= '0;
      tap_start     <= '0;
      dlev_start    <= '0;
      fe_start      <= '0;
      trim_de_start <= '0;
      trim_ee_start <= '0;
      trim_do_start <= '0;
      trim_eo_start <= '0;
      t_bias        <= T_BIAS_RESET;
      t_cal         <= T_CAL_RESET;
      t_adapt       <= T_ADAPT_RESET;
      t_lock        <= T_LOCK_RESET;
      gain_dlev     <= LMS_GAIN_RESET[3:0];
      gain_tap      <= LMS_GAIN_RESET[7:4];
      gain_ctle     <= LMS_GAIN_RESET[11:8];
      cal_samples   <= CAL_SAMPLES_RESET;
      align         <= '0;
      clear_errors  <= 1'b0;
      clear_words   <= 1'b0;
    end else begin
      start_pulse  <= write && paddr == ADDR_CTRL && pwdata[0];
      abort_pulse  <= write && paddr == ADDR_CTRL && pwdata[1];
      clear_errors <= write && paddr == ADDR_PRBS_ERRORS;
      clear_words  <= write && paddr == ADDR_PRBS_WORDS;

      if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            pattern    <= pwdata[2];
            manual     <= pwdata[3];
            adapt_dlev <= pwdata[4];
            adapt_tap  <= pwdata[5];
            adapt_ctle <= pwdata[6];
          end
          ADDR_CTLE_CODE:   ctle_start    <= pwdata[CTLE_W-1:0];
          ADDR_DFE_TAP:     tap_start     <= pwdata[TAP_W-1:0];
          ADDR_DLEV:        dlev_start    <= pwdata[DLEV_W-1:0];
          ADDR_FE_OFFSET:   fe_start      <= pwdata[FE_W-1:0];
          ADDR_TRIM_DE:     trim_de_start <= pwdata[TRIM_W-1:0];
          ADDR_TRIM_EE:     trim_ee_start <= pwdata[TRIM_W-1:0];
          ADDR_TRIM_DO:     trim_do_start <= pwdata[TRIM_W-1:0];
          ADDR_TRIM_EO:     trim_eo_start <= pwdata[TRIM_W-1:0];
          ADDR_T_BIAS:      t_bias        <= pwdata[23:0];
          ADDR_T_CAL:       t_cal         <= pwdata[23:0];
          ADDR_T_ADAPT:     t_adapt       <= pwdata[23:0];
          ADDR_T_LOCK:      t_lock        <= pwdata[23:0];
          ADDR_LMS_GAIN: begin
            gain_dlev <= pwdata[3:0];
            gain_tap  <= pwdata[7:4];
            gain_ctle <= pwdata[11:8];
          end
          ADDR_CAL_SAMPLES: cal_samples   <= pwdata[3:0];
          ADDR_ALIGN:       align         <= pwdata[4:0];
          default: ;
        endcase
      end
    end
  end

  // Reads
  logic [31:0] read_value;

  always_comb begin
    read_value = '0;
    case (paddr)
      ADDR_CTRL:        read_value = {25'b0, adapt_ctle, adapt_tap, adapt_dlev, manual, pattern, 2'b0};
      ADDR_STATUS:      read_value = {20'b0, ctle_held, done, prbs_lock, cal_fail, result, 1'b0, phase};
      ADDR_CTLE_CODE:   read_value = 32'(ctle_code);
      ADDR_DFE_TAP:     read_value = 32'(dfe_tap);
      ADDR_DLEV:        read_value = 32'(dlev);
      ADDR_FE_OFFSET:   read_value = 32'(fe_offset);
      ADDR_TRIM_DE:     read_value = 32'(trim_de);
      ADDR_TRIM_EE:     read_value = 32'(trim_ee);
      ADDR_TRIM_DO:     read_value = 32'(trim_do);
      ADDR_TRIM_EO:     read_value = 32'(trim_eo);
      ADDR_PRBS_ERRORS: read_value = prbs_errors;
      ADDR_PRBS_WORDS:  read_value = prbs_words;
      ADDR_T_BIAS:      read_value = {8'b0, t_bias};
      ADDR_T_CAL:       read_value = {8'b0, t_cal};
      ADDR_T_ADAPT:     read_value = {8'b0, t_adapt};
      ADDR_T_LOCK:      read_value = {8'b0, t_lock};
      ADDR_LMS_GAIN:    read_value = {20'b0, gain_ctle, gain_tap, gain_dlev};
      ADDR_CAL_SAMPLES: read_value = {28'b0, cal_samples};
      ADDR_ALIGN:       read_value = {27'b0, align};
      ADDR_ID:          read_value = ID;
      default:          read_value = '0;
    endcase
  end

  assign prdata = (psel && !pwrite) ? read_value : '0;

endmodule
