// Reset test: every output of rx_logic must be known once reset has been released
`timescale 1ps/1fs

module reset_tb;

  localparam int RESET_CYCLES  = 8;
  localparam int SETTLE_CYCLES = 64;
  localparam int CHECK_CYCLES  = 64;
  localparam int OUTPUT_BITS   = 145;

  logic              clk_div;
  logic              rst_n;
  logic [7:0]        d;
  logic [1:0]        e;
  logic              word_clk;
  logic [31:0]       prdata;
  logic              pready;
  logic              pslverr;
  logic              cal_en;
  logic [3:0]        ctle_code;
  logic [5:0]        fe_offset;
  logic [5:0]        dfe_tap;
  logic [5:0]        dlev;
  logic [5:0]        trim_de;
  logic [5:0]        trim_ee;
  logic [5:0]        trim_do;
  logic [5:0]        trim_eo;
  logic [5:0]        dlev_b, trim_de_b, trim_ee_b, trim_do_b, trim_eo_b;
  logic [31:0]       rx_word;
  logic              prbs_lock;

  // 1.6 GHz
  initial begin
    clk_div = 1'b0;
    forever #312.5 clk_div = ~clk_div;
  end

  // No APB access
  rx_logic dut (
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .d        (d),
    .e        (e),
    .word_clk (word_clk),
    .psel     (1'b0),
    .penable  (1'b0),
    .pwrite   (1'b0),
    .paddr    (8'h00),
    .pwdata   (32'h0),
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

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;

  assign outputs = {word_clk, prdata, pready, pslverr, cal_en, ctle_code, fe_offset, dfe_tap, dlev,
                    trim_de, trim_ee, trim_do, trim_eo, dlev_b, trim_de_b, trim_ee_b, trim_do_b, trim_eo_b,
                    rx_word, prbs_lock};

  // A bit counts once if it is X or Z at any sample, taken on both clock edges
  task automatic sample();
    for (int k = 0; k < OUTPUT_BITS; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
  endtask

  initial begin
    int count;
    rst_n   = 1'b0;
    d       = 8'b1011_0010;
    e       = 2'b01;
    unknown = '0;

    repeat (RESET_CYCLES) @(posedge clk_div);
    @(negedge clk_div) rst_n = 1'b1;
    repeat (SETTLE_CYCLES) @(posedge clk_div);

    repeat (CHECK_CYCLES) begin
      @(posedge clk_div) #100;
      sample();
      @(negedge clk_div) #100;
      sample();
    end

    count = 0;
    for (int k = 0; k < OUTPUT_BITS; k++) count += unknown[k];
    $display("reset_output_bits = %0d", OUTPUT_BITS);
    $display("reset_unknown_bits = %0d", count);
    $finish;
  end

endmodule
