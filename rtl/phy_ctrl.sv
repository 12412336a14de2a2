// =============================================================================
// phy_ctrl.sv -- byte lane control logic, top level
// =============================================================================
module phy_ctrl #(parameter int PINS = 9) (
  input  logic                   rst_n,
  input  logic                   ctl_clk,
  input  logic                   word_clk,
  input  logic                   strobe_div,

  input  logic [PINS-1:0][7:0]   rx_bits,
  input  logic                   slip_seen,
  output logic                   slip_clear,

  output logic [6:0]             dac_code,
  output logic                   inj_en,
  output logic [1:0]             tap,
  output logic [1:0]             rx_pattern,

  input  logic [7:0][15:0]       wr_data,
  output logic [PINS-1:0][15:0]  tx_word,
  output logic [7:0][15:0]       rd_data,

  input  logic [2:0]             addr,
  input  logic [15:0]            wdata,
  input  logic                   we,
  output logic [15:0]            rdata,

  output logic cal_done, cal_timeout, no_strobe, train_done, train_fail, lock_lost, busy,
  output logic retrain_req, cmd_dropped,
  output logic ctl_clk_stopped
);
  // Pins 0 to 7 carry data and pin 8 carries DBI_n, so PINS must be 9.

  // ---------------------------------------------------------------------------
  // Resets, asserted asynchronously and released in each domain
  // ---------------------------------------------------------------------------
  logic ctl_rst_n;
  logic word_rst_n;
  logic strobe_rst_n;

  sync2 u_ctl_reset    (.clk(ctl_clk),    .rst_n(rst_n), .d(1'b1), .q(ctl_rst_n));
  // The word domain is held in reset while injection is off, unless the
  // host holds the codes, because calibration walks the free ring up to
  // 1.24 GHz at ff, past the period that word_clk is timed at.
  logic word_enable;

  sync2 u_word_reset   (.clk(word_clk),   .rst_n(rst_n & word_enable), .d(1'b1), .q(word_rst_n));
  sync2 u_strobe_reset (.clk(strobe_div), .rst_n(rst_n), .d(1'b1), .q(strobe_rst_n));

  // ---------------------------------------------------------------------------
  // Crossings into ctl_clk
  // ---------------------------------------------------------------------------
  logic        strobe_level;
  logic        strobe_last;
  logic        strobe_edge;
  logic        slip_seen_ctl;
  logic        align_seen_word;
  logic        align_seen_ctl;
  logic        snapshot_request;
  logic        snapshot_ack_word;
  logic        snapshot_ack_ctl;
  logic [15:0] snapshot_word;
  logic [15:0] errors_ctl;
  logic        errors_valid;

  sync2 u_strobe_sync (.clk(ctl_clk), .rst_n(ctl_rst_n), .d(strobe_div),        .q(strobe_level));
  sync2 u_slip_sync   (.clk(ctl_clk), .rst_n(ctl_rst_n), .d(slip_seen),         .q(slip_seen_ctl));
  sync2 u_align_sync  (.clk(ctl_clk), .rst_n(ctl_rst_n), .d(align_seen_word),   .q(align_seen_ctl));
  sync2 u_ack_sync    (.clk(ctl_clk), .rst_n(ctl_rst_n), .d(snapshot_ack_word), .q(snapshot_ack_ctl));

  always_ff @(posedge ctl_clk or negedge ctl_rst_n) begin
    if (!ctl_rst_n) strobe_last <= 1'b0;
    else            strobe_last <= strobe_level;
  end

  assign strobe_edge = strobe_level && !strobe_last;

  // Checker totals come over by request and acknowledge toggles. The word
  // side loads its snapshot as it toggles the acknowledge, so the snapshot
  // has been still for two ctl_clk cycles when it is taken here.
  always_ff @(posedge ctl_clk or negedge ctl_rst_n) begin
    if (!ctl_rst_n) begin
      snapshot_request <= 1'b0;
      errors_ctl       <= '0;
      errors_valid     <= 1'b0;
    end else begin
      errors_valid <= 1'b0;
      if (snapshot_ack_ctl == snapshot_request) begin
        errors_ctl       <= snapshot_word;
        errors_valid     <= 1'b1;
        snapshot_request <= !snapshot_request;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Control, ctl_clk
  // ---------------------------------------------------------------------------
  logic        start;
  logic        retrain;
  logic        cal_only;
  logic        inj_off;
  logic        hold;
  logic [6:0]  held_code;
  logic [1:0]  held_tap;
  logic [3:0]  held_slip;
  logic [8:0]  span;
  logic [7:0]  timeout_windows;
  logic [7:0]  retrain_interval;
  logic        interval_restart;
  logic        errors_clear;
  logic        dropped_clear;
  logic        sequencer_ready;

  logic        cal_start;
  logic [6:0]  cal_code;
  logic [12:0] cal_count;
  logic        cal_finished;
  logic        cal_converged;
  logic        cal_timed_out;
  logic        cal_no_strobe;

  logic        lock_start;
  logic [6:0]  calibrated_code;
  logic [6:0]  lock_code;
  logic [6:0]  low_code;
  logic [6:0]  high_code;
  logic        lock_finished;
  logic        lock_found;
  logic        run_enable;
  logic        lock_event;
  logic        window_end;

  logic        train_start;
  logic        train_checker_clear;
  logic [1:0]  train_tap;
  logic [6:0]  train_code;
  logic [3:0]  train_slip;
  logic [1:0]  train_pattern;
  logic        train_active;
  logic        train_finished;
  logic        train_succeeded;

  logic [3:0]  slip;
  logic        run_checker_clear;
  logic        checker_clear_ctl;

  regs u_regs (
    .clk              (ctl_clk),
    .rst_n            (ctl_rst_n),
    .addr             (addr),
    .wdata            (wdata),
    .we               (we),
    .rdata            (rdata),
    .start            (start),
    .retrain          (retrain),
    .cal_only         (cal_only),
    .inj_off          (inj_off),
    .hold             (hold),
    .held_code        (held_code),
    .held_tap         (held_tap),
    .held_slip        (held_slip),
    .span             (span),
    .timeout_windows  (timeout_windows),
    .retrain_interval (retrain_interval),
    .interval_restart (interval_restart),
    .errors_clear     (errors_clear),
    .dropped_clear    (dropped_clear),
    .cal_done         (cal_done),
    .cal_timeout      (cal_timeout),
    .no_strobe        (no_strobe),
    .train_done       (train_done),
    .train_fail       (train_fail),
    .lock_lost        (lock_lost),
    .busy             (busy),
    .retrain_req      (retrain_req),
    .cmd_dropped      (cmd_dropped),
    .dac_code         (dac_code),
    .tap              (tap),
    .slip             (slip),
    .cal_count        (cal_count),
    .low_code         (low_code),
    .high_code        (high_code),
    .errors           (errors_ctl)
  );

  fll_cal u_fll_cal (
    .clk             (ctl_clk),
    .rst_n           (ctl_rst_n),
    .start           (cal_start),
    .strobe_edge     (strobe_edge),
    .timeout_windows (timeout_windows),
    .code            (cal_code),
    .last_count      (cal_count),
    .finished        (cal_finished),
    .converged       (cal_converged),
    .timed_out       (cal_timed_out),
    .no_strobe       (cal_no_strobe)
  );

  lock_meter u_lock_meter (
    .clk         (ctl_clk),
    .rst_n       (ctl_rst_n),
    .strobe_edge (strobe_edge),
    .start       (lock_start),
    .start_code  (calibrated_code),
    .run_enable  (run_enable),
    .slip_seen   (slip_seen_ctl),
    .code        (lock_code),
    .low_code    (low_code),
    .high_code   (high_code),
    .finished    (lock_finished),
    .found       (lock_found),
    .lost        (lock_event),
    .window_end  (window_end)
  );

  eye_train u_eye_train (
    .clk           (ctl_clk),
    .rst_n         (ctl_rst_n),
    .start         (train_start),
    .low_code      (low_code),
    .high_code     (high_code),
    .span          (span),
    .errors        (errors_ctl),
    .errors_valid  (errors_valid),
    .align_seen    (align_seen_ctl),
    .checker_clear (train_checker_clear),
    .tap           (train_tap),
    .code          (train_code),
    .slip          (train_slip),
    .pattern       (train_pattern),
    .active        (train_active),
    .finished      (train_finished),
    .succeeded     (train_succeeded)
  );

  sequencer u_sequencer (
    .clk              (ctl_clk),
    .rst_n            (ctl_rst_n),
    .start            (start),
    .retrain          (retrain),
    .cal_only         (cal_only),
    .inj_off          (inj_off),
    .hold             (hold),
    .held_code        (held_code),
    .held_tap         (held_tap),
    .held_slip        (held_slip),
    .retrain_interval (retrain_interval),
    .interval_restart (interval_restart),
    .dropped_clear    (dropped_clear),
    .cal_start        (cal_start),
    .cal_finished     (cal_finished),
    .cal_converged    (cal_converged),
    .cal_timed_out    (cal_timed_out),
    .cal_no_strobe    (cal_no_strobe),
    .cal_code         (cal_code),
    .lock_start       (lock_start),
    .calibrated_code  (calibrated_code),
    .lock_finished    (lock_finished),
    .lock_found       (lock_found),
    .lock_code        (lock_code),
    .run_enable       (run_enable),
    .lock_event       (lock_event),
    .window_end       (window_end),
    .train_start      (train_start),
    .train_active     (train_active),
    .train_finished   (train_finished),
    .train_succeeded  (train_succeeded),
    .train_tap        (train_tap),
    .train_code       (train_code),
    .train_slip       (train_slip),
    .train_pattern    (train_pattern),
    .dac_code         (dac_code),
    .inj_en           (inj_en),
    .tap              (tap),
    .slip             (slip),
    .rx_pattern       (rx_pattern),
    .slip_clear       (slip_clear),
    .checker_clear    (run_checker_clear),
    .cal_done         (cal_done),
    .cal_timeout      (cal_timeout),
    .no_strobe        (no_strobe),
    .train_done       (train_done),
    .train_fail       (train_fail),
    .lock_lost        (lock_lost),
    .busy             (busy),
    .retrain_req      (retrain_req),
    .cmd_dropped      (cmd_dropped),
    .ready            (sequencer_ready)
  );

  always_ff @(posedge ctl_clk or negedge ctl_rst_n) begin
    if (!ctl_rst_n) word_enable <= 1'b0;
    else            word_enable <= inj_en || hold;
  end

  watchdog u_watchdog (
    .ctl_clk         (ctl_clk),
    .ctl_rst_n       (ctl_rst_n),
    .strobe_div      (strobe_div),
    .strobe_rst_n    (strobe_rst_n),
    .ctl_clk_stopped (ctl_clk_stopped)
  );

  // ---------------------------------------------------------------------------
  // Crossings into word_clk
  // ---------------------------------------------------------------------------
  // The clear and run enter their synchronisers from registers, because a
  // glitch of the gates that form them could be caught by word_clk.
  logic       run_ctl;

  always_ff @(posedge ctl_clk or negedge ctl_rst_n) begin
    if (!ctl_rst_n) begin
      checker_clear_ctl <= 1'b0;
      run_ctl           <= 1'b0;
    end else begin
      checker_clear_ctl <= train_checker_clear || run_checker_clear || (errors_clear && sequencer_ready);
      run_ctl           <= run_enable;
    end
  end

  // slip is quasi-static: training waits 16 words after every change, so a
  // slip that lands bit by bit costs at most one word.
  logic [3:0] slip_word;
  logic       run_word;
  logic       checker_clear_word;
  logic       snapshot_request_word;

  sync2 #(.WIDTH(4)) u_slip_word (.clk(word_clk), .rst_n(word_rst_n), .d(slip), .q(slip_word));
  sync2 u_run_word     (.clk(word_clk), .rst_n(word_rst_n), .d(run_ctl),           .q(run_word));
  sync2 u_clear_word   (.clk(word_clk), .rst_n(word_rst_n), .d(checker_clear_ctl), .q(checker_clear_word));
  sync2 u_request_word (.clk(word_clk), .rst_n(word_rst_n), .d(snapshot_request),  .q(snapshot_request_word));

  // ---------------------------------------------------------------------------
  // Receive path, word_clk
  // ---------------------------------------------------------------------------
  logic [PINS-1:0][15:0] rx_word;

  rx_gearbox #(.PINS(PINS)) u_rx_gearbox (
    .clk        (word_clk),
    .rst_n      (word_rst_n),
    .group      (rx_bits),
    .slip       (slip_word),
    .word       (rx_word),
    .align_seen (align_seen_word)
  );

  // rd_data leaves a register, so that no decode sits between the clock
  // tree's latency and the output budget.
  dbi_dec u_dbi_dec (
    .clk   (word_clk),
    .rst_n (word_rst_n),
    .lines (rx_word),
    .data  (rd_data)
  );

  // ---------------------------------------------------------------------------
  // PRBS7 checkers and their total, word_clk
  // ---------------------------------------------------------------------------
  logic [PINS-1:0][1:0][3:0] half_errors;
  logic [2:0][6:0]            part_next;
  logic [2:0][6:0]            part_errors;
  logic [7:0]                 lane_errors;
  logic [16:0]                error_next;
  logic [15:0]                error_total;

  for (genvar pin = 0; pin < PINS; pin++) begin : g_check
    prbs7_chk u_prbs7_chk (
      .clk         (word_clk),
      .rst_n       (word_rst_n),
      .word        (rx_word[pin]),
      .clear       (checker_clear_word),
      .half_errors (half_errors[pin])
    );
  end

  // One saturating total for the lane, summed three pins at a time and
  // then over the three parts. Each word's errors reach it three word_clk
  // cycles late, which the snapshot's handshake absorbs, and the clear
  // empties every stage.
  for (genvar part = 0; part < 3; part++) begin : g_part
    assign part_next[part] = 7'(half_errors[3 * part][0])     + 7'(half_errors[3 * part][1])
                           + 7'(half_errors[3 * part + 1][0]) + 7'(half_errors[3 * part + 1][1])
                           + 7'(half_errors[3 * part + 2][0]) + 7'(half_errors[3 * part + 2][1]);
  end

  assign error_next = {1'b0, error_total} + {9'd0, lane_errors};

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      part_errors       <= '0;
      lane_errors       <= '0;
      error_total       <= '0;
      snapshot_word     <= '0;
      snapshot_ack_word <= 1'b0;
    end else begin
      if (checker_clear_word) begin
        part_errors <= '0;
        lane_errors <= '0;
        error_total <= '0;
      end else begin
        part_errors <= part_next;
        lane_errors <= 8'(part_errors[0]) + 8'(part_errors[1]) + 8'(part_errors[2]);
        error_total <= error_next[16] ? 16'hFFFF : error_next[15:0];
      end
      if (snapshot_request_word != snapshot_ack_word) begin
        snapshot_word     <= error_total;
        snapshot_ack_word <= snapshot_request_word;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Transmit path, word_clk: PRBS7 until run, then DBI-encoded data
  // ---------------------------------------------------------------------------
  logic [PINS-1:0][15:0] prbs_word;
  logic [8:0][15:0]      encoded;

  for (genvar pin = 0; pin < PINS; pin++) begin : g_prbs
    prbs7_gen #(.SEED(7'h55 ^ 7'(pin))) u_prbs7_gen (
      .clk   (word_clk),
      .rst_n (word_rst_n),
      .word  (prbs_word[pin])
    );
  end

  dbi_enc u_dbi_enc (
    .data  (wr_data),
    .lines (encoded)
  );

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) tx_word <= '1;
    else             tx_word <= run_word ? encoded : prbs_word;
  end
endmodule
