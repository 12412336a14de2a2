// =============================================================================
// unit_tb.sv -- directed tests of data path blocks and the sequencer
// =============================================================================
`timescale 1ns / 1ps

module unit_tb;
  localparam int          PINS       = 9;
  localparam logic [15:0] ALIGN_WORD = 16'hC5A3;

  logic clk;
  logic rst_n;
  int   failures;

  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  task automatic report(input string name, input int bad, input string why);
    if (bad == 0) begin
      $display("ok %s", name);
    end else begin
      $display("FAIL %s: %s (%0d)", name, why, bad);
      failures++;
    end
  endtask

  // ---------------------------------------------------------------------------
  // DBI encoder into decoder
  // ---------------------------------------------------------------------------
  logic [7:0][15:0] dbi_data;
  logic [8:0][15:0] dbi_lines;
  logic [7:0][15:0] dbi_back;

  // flat views, bit pin * 16 + k
  logic [127:0] data_flat;
  logic [143:0] lines_flat;
  logic [127:0] back_flat;

  assign dbi_data   = data_flat;
  assign lines_flat = dbi_lines;
  assign back_flat  = dbi_back;

  dbi_enc u_dbi_enc (.data(dbi_data), .lines(dbi_lines));
  dbi_dec u_dbi_dec (.clk(clk), .rst_n(rst_n), .lines(dbi_lines), .data(dbi_back));

  function automatic logic [7:0] byte_at(input logic [143:0] flat, input int k);
    logic [7:0] value;
    for (int pin = 0; pin < 8; pin++) value[pin] = flat[pin * 16 + k];
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  // PRBS7 generator into checker, with one bit flipped on the way
  // ---------------------------------------------------------------------------
  logic [15:0] prbs_word;
  logic [15:0] flip;
  logic            chk_clear;
  logic [1:0][3:0] chk_half_errors;
  logic [15:0]     chk_errors;

  logic [15:0] first_words [0:2];

  initial begin
    @(posedge rst_n);
    for (int n = 0; n < 3; n++) begin
      @(posedge clk);
      #1 first_words[n] = prbs_word;
    end
  end

  prbs7_gen #(.SEED(7'h55)) u_gen (.clk(clk), .rst_n(rst_n), .word(prbs_word));
  prbs7_chk u_chk (.clk(clk), .rst_n(rst_n), .word(prbs_word ^ flip), .clear(chk_clear),
                   .half_errors(chk_half_errors));

  // the checker's half-word counts, totalled here as phy_ctrl totals the lane
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)         chk_errors <= '0;
    else if (chk_clear) chk_errors <= '0;
    else                chk_errors <= chk_errors + 16'(chk_half_errors[0]) + 16'(chk_half_errors[1]);
  end

  // ---------------------------------------------------------------------------
  // Gearbox on its own word clock, fed half words as the demux gives them
  // ---------------------------------------------------------------------------
  logic                  word_clk;
  logic [PINS-1:0][7:0]  group;
  logic [3:0]            slip;
  logic [PINS-1:0][15:0] gear_word;
  logic                  align_seen;
  logic [15:0]           sent [0:63];
  int                    sent_count;

  rx_gearbox #(.PINS(PINS)) u_gearbox (.clk(word_clk), .rst_n(rst_n), .group(group), .slip(slip),
                                       .word(gear_word), .align_seen(align_seen));

  // Word n goes out as its older half before a falling edge and its newer
  // half before the next rising edge. Pin p carries the word rotated by p.
  function automatic logic [15:0] pin_word(input logic [15:0] value, input int pin);
    return 16'((value << pin) | (value >> (16 - pin)));
  endfunction

  task automatic send_word(input logic [15:0] value);
    logic [15:0] rotated;
    @(posedge word_clk);
    #1;
    for (int pin = 0; pin < PINS; pin++) begin
      rotated    = pin_word(value, pin);
      group[pin] = rotated[7:0];
    end
    @(negedge word_clk);
    #1;
    for (int pin = 0; pin < PINS; pin++) begin
      rotated    = pin_word(value, pin);
      group[pin] = rotated[15:8];
    end
    sent[sent_count % 64] = value;
    sent_count++;
  endtask

  initial begin
    word_clk = 1'b0;
    #2;
    forever #7 word_clk = ~word_clk;
  end

  // ---------------------------------------------------------------------------
  // Register block on the bus
  // ---------------------------------------------------------------------------
  localparam logic [2:0] TIMEOUT = 3'd7;
  localparam logic [2:0] ERRORS  = 3'd6;

  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;
  logic [7:0]  timeout_windows;
  logic [7:0]  retrain_interval;
  logic        interval_restart;
  logic        reg_dropped_clear;
  logic        reg_retrain_req;
  logic        reg_cmd_dropped;
  int          restarts;
  int          dropped_clears;

  regs u_regs (
    .clk              (clk),
    .rst_n            (rst_n),
    .addr             (reg_addr),
    .wdata            (reg_wdata),
    .we               (reg_we),
    .rdata            (reg_rdata),
    .start            (),
    .retrain          (),
    .cal_only         (),
    .inj_off          (),
    .hold             (),
    .held_code        (),
    .held_tap         (),
    .held_slip        (),
    .span             (),
    .timeout_windows  (timeout_windows),
    .retrain_interval (retrain_interval),
    .interval_restart (interval_restart),
    .errors_clear     (),
    .dropped_clear    (reg_dropped_clear),
    .cal_done         (1'b0),
    .cal_timeout      (1'b0),
    .no_strobe        (1'b0),
    .train_done       (1'b0),
    .train_fail       (1'b0),
    .lock_lost        (1'b0),
    .busy             (1'b0),
    .retrain_req      (reg_retrain_req),
    .cmd_dropped      (reg_cmd_dropped),
    .dac_code         (7'd0),
    .tap              (2'd0),
    .slip             (4'd0),
    .cal_count        (13'd0),
    .low_code         (7'd0),
    .high_code        (7'd0),
    .errors           (16'd0)
  );

  always_ff @(posedge clk) if (interval_restart) restarts++;
  always_ff @(posedge clk) if (reg_dropped_clear) dropped_clears++;

  task automatic write_register(input logic [2:0] address, input logic [15:0] value);
    @(posedge clk);
    #1;
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(posedge clk);
    #1 reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] value);
    @(posedge clk);
    #1 reg_addr = address;
    @(posedge clk);
    #1 value = reg_rdata;
  endtask

  // ---------------------------------------------------------------------------
  // Sequencer with every handshake answered at once
  // ---------------------------------------------------------------------------
  // A unit of 4 windows and a short lock wait keep each interval to a few
  // hundred cycles. phy_ctrl keeps the defaults.
  localparam int TEST_UNIT_WINDOWS = 4;

  logic       seq_start;
  logic       seq_retrain;
  logic [7:0] seq_interval;
  logic       seq_restart;
  logic       window_end;
  logic       run_enable;
  logic       seq_lock_event;
  logic       seq_lock_lost;
  logic       seq_hold;
  logic       seq_converged;
  logic       seq_dropped_clear;
  logic       seq_cal_start;
  logic       seq_retrain_req;
  logic       seq_cmd_dropped;
  logic       seq_cal_timeout;
  int         cal_starts;

  sequencer #(.LOCK_WAIT_CYCLES(4), .RETRAIN_UNIT_WINDOWS(TEST_UNIT_WINDOWS)) u_sequencer (
    .clk              (clk),
    .rst_n            (rst_n),
    .start            (seq_start),
    .retrain          (seq_retrain),
    .cal_only         (1'b0),
    .inj_off          (1'b0),
    .hold             (seq_hold),
    .held_code        (7'd0),
    .held_tap         (2'd0),
    .held_slip        (4'd0),
    .retrain_interval (seq_interval),
    .interval_restart (seq_restart),
    .dropped_clear    (seq_dropped_clear),
    .cal_start        (seq_cal_start),
    .cal_finished     (1'b1),
    .cal_converged    (seq_converged),
    .cal_timed_out    (!seq_converged),
    .cal_no_strobe    (1'b0),
    .cal_code         (7'd40),
    .lock_start       (),
    .calibrated_code  (),
    .lock_finished    (1'b1),
    .lock_found       (1'b1),
    .lock_code        (7'd40),
    .run_enable       (run_enable),
    .lock_event       (seq_lock_event),
    .window_end       (window_end),
    .train_start      (),
    .train_active     (1'b0),
    .train_finished   (1'b1),
    .train_succeeded  (1'b1),
    .train_tap        (2'd0),
    .train_code       (7'd40),
    .train_slip       (4'd0),
    .train_pattern    (2'd0),
    .dac_code         (),
    .inj_en           (),
    .tap              (),
    .slip             (),
    .rx_pattern       (),
    .slip_clear       (),
    .checker_clear    (),
    .cal_done         (),
    .cal_timeout      (seq_cal_timeout),
    .no_strobe        (),
    .train_done       (),
    .train_fail       (),
    .lock_lost        (seq_lock_lost),
    .busy             (),
    .retrain_req      (seq_retrain_req),
    .cmd_dropped      (seq_cmd_dropped),
    .ready            ()
  );

  always_ff @(posedge clk) if (seq_cal_start) cal_starts++;

  // A new N always comes with a restart, as a write of TIMEOUT gives it.
  task automatic set_interval(input logic [7:0] value);
    @(posedge clk);
    #1;
    seq_interval = value;
    seq_restart  = 1'b1;
    @(posedge clk);
    #1 seq_restart = 1'b0;
  endtask

  task automatic restart_count();
    @(posedge clk);
    #1 seq_restart = 1'b1;
    @(posedge clk);
    #1 seq_restart = 1'b0;
  endtask

  task automatic host_retrain();
    @(posedge clk);
    #1 seq_retrain = 1'b1;
    @(posedge clk);
    #1 seq_retrain = 1'b0;
  endtask

  task automatic clear_dropped();
    @(posedge clk);
    #1 seq_dropped_clear = 1'b1;
    @(posedge clk);
    #1 seq_dropped_clear = 1'b0;
  endtask

  // start and RETRAIN pulses on consecutive cycles, 1 for start
  task automatic commands(input logic first_start, input logic second_start);
    @(posedge clk);
    #1 seq_start = first_start;
    seq_retrain  = !first_start;
    @(posedge clk);
    #1 seq_start = second_start;
    seq_retrain  = !second_start;
    @(posedge clk);
    #1 seq_start = 1'b0;
    seq_retrain  = 1'b0;
  endtask

  task automatic wait_for_run();
    for (int cycle = 0; cycle < 100 && !run_enable; cycle++) @(posedge clk);
    #1;
  endtask

  // Window ends every 8 cycles until run is left or `limit` windows have
  // ended. Returns the windows that ended in run.
  task automatic windows_in_run(input int limit, output int windows);
    windows = 0;
    while (run_enable && windows < limit) begin
      repeat (7) @(posedge clk);
      #1 window_end = 1'b1;
      @(posedge clk);
      #1 window_end = 1'b0;
      windows++;
      repeat (3) @(posedge clk);
      #1;
    end
  endtask

  // Window ends as above until retrain_req rises or `limit` windows have
  // ended. Returns the windows that ended before the request.
  task automatic windows_to_request(input int limit, output int windows);
    windows = 0;
    while (run_enable && !seq_retrain_req && windows < limit) begin
      repeat (7) @(posedge clk);
      #1 window_end = 1'b1;
      @(posedge clk);
      #1 window_end = 1'b0;
      windows++;
      repeat (3) @(posedge clk);
      #1;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Tests
  // ---------------------------------------------------------------------------
  int bad;
  int zeros;
  int latency;
  int run_words;
  logic all_aligned;
  logic [15:0] expected;
  logic [7:0]  value;
  logic [7:0]  back;
  logic        inverted;
  logic [15:0] read_value;
  int          windows;

  initial begin
    failures     = 0;
    restarts     = 0;
    reg_addr     = '0;
    reg_wdata    = '0;
    reg_we       = 1'b0;
    seq_start    = 1'b0;
    seq_retrain  = 1'b0;
    seq_interval = '0;
    seq_restart  = 1'b0;
    window_end   = 1'b0;
    seq_lock_event = 1'b0;
    seq_hold     = 1'b0;
    seq_converged = 1'b1;
    seq_dropped_clear = 1'b0;
    cal_starts   = 0;
    dropped_clears = 0;
    reg_retrain_req = 1'b0;
    reg_cmd_dropped = 1'b0;
    rst_n        = 1'b0;
    data_flat  = '0;
    flip       = '0;
    chk_clear  = 1'b0;
    group      = '0;
    slip       = '0;
    sent_count = 0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    // DBI: every byte at every bit position, 256 words
    bad = 0;
    for (int step = 0; step < 256; step++) begin
      for (int k = 0; k < 16; k++) begin
        value = 8'(step + 17 * k);
        for (int pin = 0; pin < 8; pin++) data_flat[pin * 16 + k] = value[pin];
      end
      @(posedge clk);
      @(posedge clk);
      #1;
      for (int k = 0; k < 16; k++) begin
        value    = 8'(step + 17 * k);
        back     = byte_at({16'd0, back_flat}, k);
        inverted = !lines_flat[8 * 16 + k];
        zeros    = 0;
        for (int pin = 0; pin < 9; pin++) zeros += (lines_flat[pin * 16 + k] == 1'b0);
        if (back != value)                         bad++;
        if (zeros > 4)                             bad++;
        if (inverted != ($countones(value) < 4))   bad++;
      end
    end
    report("dbi_all_bytes", bad, "round trip, more than four lows or wrong DBI_n");

    // DBI known answers: 0x00 inverts, 0x0F does not, 0x07 does
    data_flat = '0;
    for (int pin = 0; pin < 8; pin++) begin
      data_flat[pin * 16 + 1] = (pin < 4);
      data_flat[pin * 16 + 2] = (pin < 3);
    end
    @(posedge clk);
    @(posedge clk);
    #1;
    bad = 0;
    if (byte_at(lines_flat, 0) != 8'hFF || lines_flat[128] != 1'b0) bad++;
    if (byte_at(lines_flat, 1) != 8'h0F || lines_flat[129] != 1'b1) bad++;
    if (byte_at(lines_flat, 2) != 8'hF8 || lines_flat[130] != 1'b0) bad++;
    report("dbi_known_bytes", bad, "0x00, 0x0F or 0x07 encoded wrongly");

    // PRBS7: the first words from seed 0x55, as the link model's generator
    bad = 0;
    if (first_words[0] !== 16'h103F) bad++;
    if (first_words[1] !== 16'hC50C) bad++;
    if (first_words[2] !== 16'hCD13) bad++;
    report("prbs7_known_words", bad, "sequence from seed 0x55 differs");

    // PRBS7 into the checker: clean, then one flipped bit costs three errors
    chk_clear = 1'b1;
    @(posedge clk);
    #1 chk_clear = 1'b0;
    repeat (20) @(posedge clk);
    #1;
    report("prbs7_clean", int'(chk_errors), "errors on a clean stream");
    flip = 16'h0100;
    @(posedge clk);
    #1 flip = '0;
    repeat (4) @(posedge clk);
    #1;
    report("prbs7_one_flip", (chk_errors == 16'd3) ? 0 : 1 + int'(chk_errors), "one flipped bit not counted three times");

    // a stuck-low pin must fail
    chk_clear = 1'b1;
    @(posedge clk);
    #1 chk_clear = 1'b0;
    flip = 16'h0000;
    force u_chk.word = 16'h0000;
    repeat (4) @(posedge clk);
    #1;
    release u_chk.word;
    report("prbs7_stuck_low", (chk_errors >= 16'd4) ? 0 : 1, "zero words not counted");

    // Gearbox: a counting stream, every slip, word = bits s..s+15 of
    // {this word, previous word}, where slip 0 gives the previous word
    @(posedge word_clk);
    bad = 0;
    latency = -1;
    for (int s = 0; s < 16; s++) begin
      slip = 4'(s);
      repeat (4) send_word(16'(sent_count * 16'h1357 + 16'h0421));
      for (int n = 0; n < 6; n++) begin
        send_word(16'(sent_count * 16'h1357 + 16'h0421));
        if (latency < 0) begin
          for (int back_words = 0; back_words < 6; back_words++) begin
            if (gear_word[0] == sent[(sent_count - 1 - back_words) % 64]) latency = back_words;
          end
          if (latency < 0) bad++;
        end
        if (latency >= 0) begin
          expected = 16'({sent[(sent_count - latency) % 64], sent[(sent_count - 1 - latency) % 64]} >> s);
          for (int pin = 0; pin < PINS; pin++) begin
            if (gear_word[pin] != 16'({pin_word(sent[(sent_count - latency) % 64], pin),
                                       pin_word(sent[(sent_count - 1 - latency) % 64], pin)} >> s)) bad++;
          end
          if (gear_word[0] != expected) bad++;
        end
      end
    end
    report("gearbox_slip", bad, "slipped word differs from the stream");

    // Alignment word on every pin after a few other words: align_seen must
    // follow the fourth aligned word out of the gearbox, at slip 0 only
    bad       = 0;
    run_words = 0;
    for (int s = 0; s < 16; s++) begin
      slip = 4'(s);
      for (int n = 0; n < 14; n++) begin
        @(posedge word_clk);
        #1;
        for (int pin = 0; pin < PINS; pin++) group[pin] = (n < 4) ? 8'(n * 37) : ALIGN_WORD[7:0];
        @(negedge word_clk);
        #1;
        for (int pin = 0; pin < PINS; pin++) group[pin] = (n < 4) ? 8'(n * 91) : ALIGN_WORD[15:8];
        if (align_seen != (run_words >= 4)) bad++;
        all_aligned = 1'b1;
        for (int pin = 0; pin < PINS; pin++) all_aligned &= (gear_word[pin] == ALIGN_WORD);
        run_words = all_aligned ? run_words + 1 : 0;
      end
      if ((run_words >= 4) != (s == 0)) bad++;
    end
    report("gearbox_align_word", bad, "alignment seen at a wrong slip or missed");

    // TIMEOUT: reset value, then both bytes written and read back
    bad = 0;
    read_register(TIMEOUT, read_value);
    if (read_value !== 16'h0018 || retrain_interval !== 8'd0) bad++;
    write_register(TIMEOUT, 16'hA53C);
    read_register(TIMEOUT, read_value);
    if (read_value !== 16'hA53C) bad++;
    if (retrain_interval !== 8'hA5 || timeout_windows !== 8'h3C) bad++;
    report("timeout_retrain_interval", bad, "TIMEOUT reset value or read back wrong");

    // Only a write of TIMEOUT restarts the interval's count, once per write
    // the pulse is counted on the edge after the write's
    bad = restarts == 1 ? 0 : 1;
    write_register(ERRORS, 16'h0100);
    repeat (2) @(posedge clk);
    #1 if (restarts != 1) bad++;
    write_register(TIMEOUT, 16'h0118);
    repeat (2) @(posedge clk);
    #1 if (restarts != 2) bad++;
    report("timeout_write_restarts_count", bad, "restart pulse missing or extra");

    // STATUS: retrain_req at bit 7, cmd_dropped at bit 8, cleared by a 1
    bad = 0;
    reg_retrain_req = 1'b1;
    read_register(3'd1, read_value);
    if (read_value !== 16'h0080) bad++;
    reg_retrain_req = 1'b0;
    reg_cmd_dropped = 1'b1;
    read_register(3'd1, read_value);
    if (read_value !== 16'h0100) bad++;
    reg_cmd_dropped = 1'b0;
    write_register(3'd1, 16'h00FF);
    repeat (2) @(posedge clk);
    #1 if (dropped_clears != 0) bad++;
    write_register(3'd1, 16'h0100);
    repeat (2) @(posedge clk);
    #1 if (dropped_clears != 1) bad++;
    report("status_request_and_dropped", bad, "STATUS bits misplaced or cmd_dropped clear wrong");

    // Interval N raises retrain_req after exactly N units of windows in run,
    // and run holds until the host grants it
    @(posedge clk);
    #1 seq_start = 1'b1;
    @(posedge clk);
    #1 seq_start = 1'b0;
    wait_for_run();
    bad = 0;
    set_interval(8'd1);
    windows_to_request(100, windows);
    if (windows != TEST_UNIT_WINDOWS || !seq_retrain_req) bad++;
    host_retrain();
    if (run_enable || seq_retrain_req) bad++;
    wait_for_run();
    set_interval(8'd3);
    windows_to_request(100, windows);
    if (windows != 3 * TEST_UNIT_WINDOWS || !seq_retrain_req) bad++;
    report("interval_windows", bad, "retrain_req not after N units of windows");

    // An ungranted request waits in run over many units
    bad = 0;
    windows_in_run(5 * TEST_UNIT_WINDOWS, windows);
    if (!run_enable || !seq_retrain_req || windows != 5 * TEST_UNIT_WINDOWS) bad++;
    host_retrain();
    if (run_enable || seq_retrain_req) bad++;
    report("request_waits_for_grant", bad, "run left or request dropped without a grant");

    // N = 0 holds run and raises nothing past the 256 units at which the count wraps
    wait_for_run();
    set_interval(8'd0);
    windows_to_request(260 * TEST_UNIT_WINDOWS, windows);
    report("interval_off", (run_enable && !seq_retrain_req) ? 0 : 1, "request raised with N = 0");

    // A new N and a host RETRAIN each restart the count
    bad = 0;
    set_interval(8'd2);
    windows_to_request(2 * TEST_UNIT_WINDOWS - 1, windows);
    if (!run_enable || seq_retrain_req) bad++;
    restart_count();
    windows_to_request(100, windows);
    if (windows != 2 * TEST_UNIT_WINDOWS) bad++;
    host_retrain();
    wait_for_run();
    windows_to_request(TEST_UNIT_WINDOWS + 1, windows);
    host_retrain();
    if (run_enable) bad++;
    wait_for_run();
    windows_to_request(100, windows);
    if (windows != 2 * TEST_UNIT_WINDOWS) bad++;
    report("interval_restart", bad, "count not restarted by a new N or RETRAIN");

    // A lost lock stays set beside the request until the host acts
    bad = 0;
    host_retrain();
    wait_for_run();
    set_interval(8'd1);
    @(posedge clk);
    #1 seq_lock_event = 1'b1;
    @(posedge clk);
    #1 seq_lock_event = 1'b0;
    windows_to_request(3 * TEST_UNIT_WINDOWS, windows);
    windows_in_run(2 * TEST_UNIT_WINDOWS, windows);
    if (!run_enable || !seq_lock_lost || !seq_retrain_req) bad++;
    host_retrain();
    if (run_enable || seq_lock_lost || seq_retrain_req) bad++;
    report("request_with_lock_lost", bad, "lock_lost or the request lost in run");

    // Hold stops the count, keeps retrain_req low and refuses RETRAIN
    bad = 0;
    wait_for_run();
    windows_in_run(TEST_UNIT_WINDOWS - 1, windows);
    seq_hold = 1'b1;
    windows_to_request(3 * TEST_UNIT_WINDOWS, windows);
    if (seq_retrain_req || seq_cmd_dropped) bad++;
    host_retrain();
    if (!run_enable || !seq_cmd_dropped) bad++;
    #1 seq_hold = 1'b0;
    clear_dropped();
    if (seq_cmd_dropped) bad++;
    windows_to_request(100, windows);
    if (windows != 1 || !seq_retrain_req) bad++;
    seq_hold = 1'b1;
    @(posedge clk);
    #1 if (seq_retrain_req) bad++;
    report("hold_stops_interval", bad, "count ran, request raised or RETRAIN taken under hold");

    // A start under hold is refused too
    bad = 0;
    cal_starts = 0;
    @(posedge clk);
    #1 seq_start = 1'b1;
    @(posedge clk);
    #1 seq_start = 1'b0;
    repeat (4) @(posedge clk);
    #1 if (!run_enable || cal_starts != 0 || !seq_cmd_dropped) bad++;
    seq_hold = 1'b0;
    clear_dropped();
    report("start_under_hold", bad, "start taken or not flagged under hold");

    // A start written the cycle after a start is held and taken in run
    bad = 0;
    cal_starts = 0;
    commands(1'b1, 1'b1);
    if (run_enable) bad++;
    wait_for_run();
    repeat (2) @(posedge clk);
    #1 if (cal_starts != 2 || seq_cmd_dropped) bad++;
    wait_for_run();
    report("start_after_start", bad, "second start lost or flagged");

    // RETRAIN twice while busy: one held and taken, one dropped
    bad = 0;
    host_retrain();
    commands(1'b0, 1'b0);
    if (!seq_cmd_dropped) bad++;
    wait_for_run();
    repeat (2) @(posedge clk);
    #1 if (run_enable) bad++;
    wait_for_run();
    if (!run_enable) bad++;
    clear_dropped();
    report("retrain_twice_while_busy", bad, "held RETRAIN not taken or second not flagged");

    // A RETRAIN held across a calibration time-out is dropped with cmd_dropped
    bad = 0;
    seq_converged = 1'b0;
    commands(1'b1, 1'b0);
    repeat (4) @(posedge clk);
    #1 if (run_enable || !seq_cal_timeout || !seq_cmd_dropped) bad++;
    seq_converged = 1'b1;
    clear_dropped();
    report("retrain_held_over_cal_timeout", bad, "held RETRAIN taken or lost silently in IDLE");

    $display("%0d failed", failures);
    if (failures != 0) $fatal(1, "unit_tb: %0d failed", failures);
    $finish;
  end
endmodule
