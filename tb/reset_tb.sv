// =============================================================================
// reset_tb.sv -- reset of phy_ctrl at start-up and with its clocks stopped
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;
  localparam int  PINS         = 9;
  localparam real CTL_HALF     = 6.6667;    // 75 MHz
  localparam real WORD_HALF    = 6.6667;    // 75 MHz
  localparam real STROBE_HALF  = 26.6667;   // 18.75 MHz
  localparam int  RESET_CYCLES = 10;
  localparam int  RUN_CYCLES   = 600;
  localparam int  AFTER_CYCLES = 300;
  localparam int  STOP_WAIT    = 40;        // strobe_div cycles for the watchdog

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
  logic retrain_req, cmd_dropped;
  logic ctl_clk_stopped;

  phy_ctrl #(.PINS(PINS)) dut (.*);

  // ---------------------------------------------------------------------------
  // Clocks, word_clk offset from ctl_clk as the tap would leave it
  // ---------------------------------------------------------------------------
  // A stopped clock finishes its high phase and stays low.
  logic ctl_running;
  logic word_running;
  logic strobe_running;

  initial begin
    ctl_clk = 1'b0;
    forever #(CTL_HALF) if (ctl_running || ctl_clk) ctl_clk = ~ctl_clk;
  end

  initial begin
    word_clk = 1'b0;
    #(2.5);
    forever #(WORD_HALF) if (word_running || word_clk) word_clk = ~word_clk;
  end

  initial begin
    strobe_div = 1'b0;
    #(1.3);
    forever #(STROBE_HALF) if (strobe_running || strobe_div) strobe_div = ~strobe_div;
  end

  // ---------------------------------------------------------------------------
  // Every output bit, its reset value, and those ever seen unknown
  // ---------------------------------------------------------------------------
  localparam int OUTPUT_BITS = 1 + 7 + 1 + 2 + 2 + PINS * 16 + 8 * 16 + 16 + 7 + 2 + 1;

  // Every output reaches its reset value with every clock stopped: tx_word
  // idles high and the rest are low.
  localparam logic [OUTPUT_BITS-1:0] RESET_OUTPUTS = {
    1'b0, 7'd0, 1'b0, 2'd0, 2'd0, {PINS * 16{1'b1}}, {8 * 16{1'b0}}, 16'd0, 7'd0, 2'd0, 1'b0
  };

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_seen;
  logic [OUTPUT_BITS-1:0] not_reset;
  logic [OUTPUT_BITS-1:0] moved;
  logic                   checking;

  assign outputs = {slip_clear, dac_code, inj_en, tap, rx_pattern, tx_word, rd_data, rdata,
                    cal_done, cal_timeout, no_strobe, train_done, train_fail, lock_lost, busy,
                    retrain_req, cmd_dropped, ctl_clk_stopped};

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

  task automatic read_every_register();
    for (int address = 0; address < 8; address++) begin
      @(negedge ctl_clk);
      addr = 3'(address);
    end
  endtask

  task automatic run_cycles(input int cycles);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge ctl_clk);
      addr = 3'(cycle % 8);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  int moved_bits;
  int failed_bits;

  initial begin
    rst_n          = 1'b0;
    ctl_running    = 1'b1;
    word_running   = 1'b1;
    strobe_running = 1'b1;
    data_step      = 8'h5A;
    rx_bits        = '0;
    wr_data        = '0;
    slip_seen      = 1'b0;
    addr           = '0;
    wdata          = '0;
    we             = 1'b0;
    checking       = 1'b0;
    unknown_seen   = '0;
    not_reset      = '0;

    // Start-up reset with the clocks running
    repeat (RESET_CYCLES) @(posedge ctl_clk);
    // released away from every clock edge, as an external reset would be
    #(3.1);
    rst_n    = 1'b1;
    checking = 1'b1;

    read_every_register();
    write_register(3'd0, 16'h0001);
    run_cycles(RUN_CYCLES);

    // Two more starts while calibrating: one held, one dropped
    write_register(3'd0, 16'h0001);
    write_register(3'd0, 16'h0001);

    // Held tap and code on the pins, busy and the status read back, so that
    // outputs of every clock domain stand away from their reset values
    write_register(3'd3, 16'hA002);
    write_register(3'd2, 16'h002A);
    write_register(3'd0, 16'h0008);
    run_cycles(20);
    @(negedge ctl_clk);
    addr = 3'd1;
    repeat (2) @(negedge ctl_clk);

    // ctl_clk and word_clk stop, the watchdog flags it, then strobe_div stops
    ctl_running  = 1'b0;
    word_running = 1'b0;
    checking     = 1'b0;
    repeat (STOP_WAIT) @(posedge strobe_div);
    strobe_running = 1'b0;
    #(4 * STROBE_HALF);

    moved      = outputs ^ RESET_OUTPUTS;
    moved_bits = $countones(moved);
    $fdisplay(32'h8000_0002, "reset_tb: %0d output bits away from their reset values before reset", moved_bits);
    if (tap == 2'd0 || dac_code == 7'd0 || !busy || !cmd_dropped || rdata == 16'd0 || !ctl_clk_stopped
        || tx_word == '1 || rd_data == '0) begin
      $fdisplay(32'h8000_0002, "reset_tb: outputs did not leave their reset values, so the stopped-clock reset cannot be judged");
      $finish;
    end

    // Reset with every clock stopped
    rst_n = 1'b0;
    #(10.0);
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      if (outputs[k] !== RESET_OUTPUTS[k]) begin
        not_reset[k] = 1'b1;
        $fdisplay(32'h8000_0002, "reset_tb: output bit %0d is %b, not %b, in reset with the clocks stopped",
                  k, outputs[k], RESET_OUTPUTS[k]);
      end
    end

    // Clocks restart inside reset, then release and run again
    ctl_running    = 1'b1;
    word_running   = 1'b1;
    strobe_running = 1'b1;
    repeat (RESET_CYCLES) @(posedge ctl_clk);
    #(3.1);
    rst_n    = 1'b1;
    checking = 1'b1;
    read_every_register();
    write_register(3'd0, 16'h0001);
    run_cycles(AFTER_CYCLES);

    failed_bits = $countones(unknown_seen | not_reset);
    $display("reset_unknown_outputs = %0d", failed_bits);
    $finish;
  end
endmodule
