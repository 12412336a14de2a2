// =============================================================================
// reset_tb.sv -- unknown outputs of phy_ctrl after reset
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;
  localparam int  PINS        = 9;
  localparam real CTL_HALF    = 6.6667;    // 75 MHz
  localparam real WORD_HALF   = 6.6667;    // 75 MHz
  localparam real STROBE_HALF = 26.6667;   // 18.75 MHz
  localparam int  RESET_CYCLES = 10;
  localparam int  RUN_CYCLES   = 600;

  // ---------------------------------------------------------------------------
  // Design under test
  // ---------------------------------------------------------------------------
  logic                  rst_n;
  logic                  ctl_clk;
  logic                  word_clk;
  logic                  strobe_div;
  logic [PINS-1:0][7:0]  rx_bits;
  logic                  slip_seen;
  logic                  slip_clear;
  logic [6:0]            dac_code;
  logic                  inj_en;
  logic [1:0]            tap;
  logic [1:0]            rx_pattern;
  logic [7:0][15:0]      wr_data;
  logic [PINS-1:0][15:0] tx_word;
  logic [7:0][15:0]      rd_data;
  logic [2:0]            addr;
  logic [15:0]           wdata;
  logic                  we;
  logic [15:0]           rdata;
  logic cal_done, cal_timeout, no_strobe, train_done, train_fail, lock_lost, busy;
  logic ctl_clk_stopped;

  phy_ctrl #(.PINS(PINS)) dut (.*);

  // ---------------------------------------------------------------------------
  // Clocks, word_clk offset from ctl_clk as the tap would leave it
  // ---------------------------------------------------------------------------
  initial begin
    ctl_clk = 1'b0;
    forever #(CTL_HALF) ctl_clk = ~ctl_clk;
  end

  initial begin
    word_clk = 1'b0;
    #(2.5);
    forever #(WORD_HALF) word_clk = ~word_clk;
  end

  initial begin
    strobe_div = 1'b0;
    #(1.3);
    forever #(STROBE_HALF) strobe_div = ~strobe_div;
  end

  // ---------------------------------------------------------------------------
  // Every output bit, and those ever seen unknown
  // ---------------------------------------------------------------------------
  localparam int OUTPUT_BITS = 1 + 7 + 1 + 2 + 2 + PINS * 16 + 8 * 16 + 16 + 7 + 1;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_seen;
  logic                   checking;

  assign outputs = {slip_clear, dac_code, inj_en, tap, rx_pattern, tx_word, rd_data, rdata,
                    cal_done, cal_timeout, no_strobe, train_done, train_fail, lock_lost, busy,
                    ctl_clk_stopped};

  task automatic sample(input string clock_name);
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1 && !unknown_seen[k]) begin
        unknown_seen[k] = 1'b1;
        $fdisplay(32'h8000_0002, "reset_tb: output bit %0d is %b at %0t ns (%s)", k, outputs[k],
                  $time, clock_name);
      end
    end
  endtask

  always @(negedge ctl_clk)    if (checking) sample("ctl_clk");
  always @(negedge word_clk)   if (checking) sample("word_clk");
  always @(negedge strobe_div) if (checking) sample("strobe_div");

  // ---------------------------------------------------------------------------
  // Inputs: known from time zero, data moving every half word
  // ---------------------------------------------------------------------------
  logic [7:0] data_step;

  always @(word_clk) begin
    data_step = data_step + 8'd37;
    for (int pin = 0; pin < PINS; pin++) rx_bits[pin] = data_step ^ 8'(pin);
    for (int pin = 0; pin < 8; pin++)    wr_data[pin] = {data_step, 8'(pin * 29)};
  end

  task automatic write_register(input logic [2:0] address, input logic [15:0] value);
    @(negedge ctl_clk);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge ctl_clk);
    we    = 1'b0;
  endtask

  initial begin
    rst_n        = 1'b0;
    data_step    = 8'h5A;
    rx_bits      = '0;
    wr_data      = '0;
    slip_seen    = 1'b0;
    addr         = '0;
    wdata        = '0;
    we           = 1'b0;
    checking     = 1'b0;
    unknown_seen = '0;

    repeat (RESET_CYCLES) @(posedge ctl_clk);
    // released away from every clock edge, as an external reset would be
    #(3.1);
    rst_n    = 1'b1;
    checking = 1'b1;

    // read every register, then start the sequence
    for (int address = 0; address < 8; address++) begin
      @(negedge ctl_clk);
      addr = 3'(address);
    end
    write_register(3'd0, 16'h0001);

    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(negedge ctl_clk);
      addr = 3'(cycle % 8);
    end

    $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end
endmodule
