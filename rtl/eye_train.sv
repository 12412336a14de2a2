// =============================================================================
// eye_train.sv -- phase sweep, eye centring and word alignment
// =============================================================================
module eye_train #(
  parameter int SETTLE_WORDS     = 16,
  parameter int CHECK_WORDS      = 32,
  parameter int SYNC_CYCLES      = 4,
  parameter int FIRST_SETTLE     = 256,
  parameter int FINAL_SETTLE     = 64,
  parameter int ALIGN_RUN        = 4,
  parameter int SNAPSHOT_TIMEOUT = 64,
  parameter int GAP_BINS         = 30
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [6:0]  low_code,
  input  logic [6:0]  high_code,
  input  logic [8:0]  span,
  input  logic [15:0] errors,
  input  logic        errors_valid,
  input  logic        align_seen,
  output logic        checker_clear,
  output logic [1:0]  tap,
  output logic [6:0]  code,
  output logic [3:0]  slip,
  output logic [1:0]  pattern,
  output logic        active,
  output logic        finished,
  output logic        succeeded
);
  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  // S is signed Q1.8 UI, the slope signed Q0.20 UI a half code and phases
  // Q0.12 UI. The merged map has 512 bins on the circle (0.002 UI a bin).
  localparam logic [9:0]  SETTLE_LAST       = 10'(SETTLE_WORDS + SYNC_CYCLES - 1);
  localparam logic [9:0]  FIRST_SETTLE_LAST = 10'(FIRST_SETTLE - 1);
  localparam logic [9:0]  CHECK_LAST        = 10'(CHECK_WORDS + SYNC_CYCLES - 1);
  localparam logic [9:0]  FINAL_LAST        = 10'(FINAL_SETTLE - 1);
  localparam logic [9:0]  ALIGN_LAST        = 10'(SETTLE_WORDS + ALIGN_RUN + 2 * SYNC_CYCLES - 1);
  localparam logic [9:0]  SNAPSHOT_LAST     = 10'(SNAPSHOT_TIMEOUT - 1);
  localparam logic [9:0]  GAP               = 10'(GAP_BINS);
  localparam logic [9:0]  CIRCLE            = 10'd512;

  localparam logic [1:0]  PATTERN_DATA  = 2'd0;
  localparam logic [1:0]  PATTERN_PRBS  = 2'd1;
  localparam logic [1:0]  PATTERN_ALIGN = 2'd2;

  typedef enum logic [3:0] {
    IDLE, DIVIDE, SWEEP_NEXT, SWEEP_SETTLE, SWEEP_CHECK, SWEEP_COLLECT,
    SCAN, CENTRE, NEAREST, CHOOSE, APPLY, FINAL, ALIGN
  } state_t;

  state_t      state;
  logic [9:0]  cycle;
  logic        first_setting;

  // ---------------------------------------------------------------------------
  // Setting walk: every tap, detune codes low to high, serpentine
  // ---------------------------------------------------------------------------
  logic [1:0]  walk_tap;
  logic [6:0]  walk_code;
  logic        walk_valid;
  logic        walk_tap_end;
  logic [1:0]  walk_tap_next;
  logic [6:0]  walk_code_next;
  logic        walk_valid_next;

  // Odd taps walk down so that the DAC moves by one code at every step.
  assign walk_tap_end    = walk_tap[0] ? (walk_code == low_code) : (walk_code == high_code);
  assign walk_tap_next   = walk_tap_end ? walk_tap + 2'd1 : walk_tap;
  assign walk_code_next  = walk_tap_end ? walk_code : (walk_tap[0] ? walk_code - 7'd1 : walk_code + 7'd1);
  assign walk_valid_next = !(walk_tap_end && walk_tap == 2'd3);

  // ---------------------------------------------------------------------------
  // Phase estimate p = 0.25 tap + S (d - d_c) / D_L
  // ---------------------------------------------------------------------------
  // With d_c = (high + low) / 2 and D_L = (high - low) / 2 this is
  // 0.25 tap + offset * S / width, where offset = 2d - high - low.
  logic [6:0]         width;
  logic [20:0]        slope;
  logic               slope_sign;
  logic signed [9:0]  offset;
  logic [8:0]         offset_magnitude;
  logic               trainable;
  logic signed [30:0] slope_wide;
  logic signed [30:0] offset_wide;
  logic [11:0]        phase_offset;
  logic [11:0]        phase_fine;
  logic [8:0]         phase_bin;

  assign width            = high_code - low_code;
  assign offset           = $signed({2'b00, walk_code, 1'b0}) - $signed({3'b000, low_code})
                          - $signed({3'b000, high_code});
  assign offset_magnitude = offset[9] ? 9'(-offset) : 9'(offset);
  assign trainable        = (13'(offset_magnitude) * 13'd20) <= (13'(width) * 13'd17);
  assign slope_wide       = slope_sign ? -31'($signed({1'b0, slope})) : 31'($signed({1'b0, slope}));
  assign offset_wide      = 31'(offset);
  assign phase_offset     = 12'((slope_wide * offset_wide) >>> 8);
  assign phase_fine       = {walk_tap, 10'd0} + phase_offset;
  assign phase_bin        = phase_fine[11:3];

  // |S| / width in Q0.20, by restoring division
  logic [20:0] dividend;
  logic [7:0]  remainder;
  logic [8:0]  remainder_shift;
  logic [4:0]  divide_step;
  logic [8:0]  span_magnitude;

  assign remainder_shift = {remainder, dividend[20]};
  assign span_magnitude  = span[8] ? 9'(-span) : span;

  // ---------------------------------------------------------------------------
  // Merged circular map and its scan
  // ---------------------------------------------------------------------------
  logic [511:0] pass_map;
  logic [511:0] fail_map;

  logic [9:0]  scan_index;
  logic        in_run;
  logic [9:0]  run_start;
  logic [9:0]  last_pass;
  logic        run_found;
  logic [8:0]  best_start;
  logic [9:0]  best_width;

  logic [8:0]  scan_bin;
  logic        scan_fail;
  logic        scan_pass;
  logic [9:0]  scan_gap;
  logic [9:0]  scan_length;
  logic [9:0]  run_width;
  logic        run_wider;

  assign scan_bin    = scan_index[8:0];
  assign scan_fail   = fail_map[scan_bin];
  assign scan_pass   = pass_map[scan_bin] && !scan_fail;
  assign scan_gap    = scan_index - last_pass;
  assign scan_length = scan_index - run_start;
  assign run_width   = last_pass - run_start;
  assign run_wider   = !run_found || (run_width > best_width);

  // ---------------------------------------------------------------------------
  // Centring on the widest run
  // ---------------------------------------------------------------------------
  // Each tap offers its setting nearest the middle. Taps whose offer lies
  // within half a phase step of the best are taken as equal, and the one with
  // the smallest |d - d_c| wins, so the code stays away from a lock edge.
  logic [11:0]      middle;
  logic [11:0]      nearest;
  logic [11:0]      half_step;
  logic [3:0]       tap_found;
  logic [3:0][11:0] tap_distance;
  logic [3:0][8:0]  tap_magnitude;
  logic [3:0][6:0]  tap_code;
  logic [2:0]       choose_index;
  logic [1:0]       choose_tap;
  logic             chosen_found;
  logic [20:0]      chosen_key;
  logic [1:0]       chosen_tap;
  logic [6:0]       chosen_code;

  logic [8:0]  bin_from_start;
  logic        in_window;
  logic [11:0] difference;
  logic [11:0] distance;
  logic        candidate;
  logic        nearer;
  logic [20:0] offer_key;
  logic        offer_close;

  assign bin_from_start = phase_bin - best_start;
  assign in_window      = {1'b0, bin_from_start} <= best_width;
  assign difference     = phase_fine - middle;
  assign distance       = difference[11] ? 12'(-difference) : difference;
  assign candidate      = walk_valid && trainable && in_window;
  assign nearer         = !tap_found[walk_tap] || (distance < tap_distance[walk_tap])
                       || (distance == tap_distance[walk_tap] && offset_magnitude < tap_magnitude[walk_tap]);
  assign half_step      = 12'(slope >> 8);
  assign choose_tap     = choose_index[1:0];
  assign offer_key      = {tap_magnitude[choose_tap], tap_distance[choose_tap]};
  assign offer_close    = tap_found[choose_tap] && (tap_distance[choose_tap] <= nearest + half_step);

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  logic [1:0] snapshots;
  logic       setting_pass;

  assign setting_pass = (errors == '0);
  assign active       = (state != IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      cycle         <= '0;
      first_setting <= 1'b0;
      walk_tap      <= '0;
      walk_code     <= '0;
      walk_valid    <= 1'b0;
      slope         <= '0;
      slope_sign    <= 1'b0;
      dividend      <= '0;
      remainder     <= '0;
      divide_step   <= '0;
      pass_map      <= '0;
      fail_map      <= '0;
      scan_index    <= '0;
      in_run        <= 1'b0;
      run_start     <= '0;
      last_pass     <= '0;
      run_found     <= 1'b0;
      best_start    <= '0;
      best_width    <= '0;
      middle        <= '0;
      nearest       <= '0;
      tap_found     <= '0;
      tap_distance  <= '0;
      tap_magnitude <= '0;
      tap_code      <= '0;
      choose_index  <= '0;
      chosen_found  <= 1'b0;
      chosen_key    <= '0;
      chosen_tap    <= '0;
      chosen_code   <= '0;
      snapshots     <= '0;
      checker_clear <= 1'b0;
      tap           <= '0;
      code          <= '0;
      slip          <= '0;
      pattern       <= PATTERN_DATA;
      finished      <= 1'b0;
      succeeded     <= 1'b0;
    end else begin
      finished <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            succeeded     <= 1'b0;
            pass_map      <= '0;
            fail_map      <= '0;
            walk_tap      <= '0;
            walk_code     <= low_code;
            walk_valid    <= 1'b1;
            first_setting <= 1'b1;
            dividend      <= {span_magnitude, 12'd0};
            slope_sign    <= span[8];
            remainder     <= '0;
            divide_step   <= '0;
            tap           <= '0;
            code          <= low_code;
            slip          <= '0;
            pattern       <= PATTERN_PRBS;
            state         <= DIVIDE;
          end
        end

        DIVIDE: begin
          dividend <= {dividend[19:0], 1'b0};
          if (remainder_shift >= {2'b00, width}) begin
            remainder <= 8'(remainder_shift - {2'b00, width});
            slope     <= {slope[19:0], 1'b1};
          end else begin
            remainder <= remainder_shift[7:0];
            slope     <= {slope[19:0], 1'b0};
          end
          divide_step <= divide_step + 5'd1;
          if (divide_step == 5'd20) state <= SWEEP_NEXT;
        end

        // -------------------------------------------------------------------
        // Sweep
        // -------------------------------------------------------------------
        SWEEP_NEXT: begin
          if (!walk_valid) begin
            scan_index <= '0;
            in_run     <= 1'b0;
            run_found  <= 1'b0;
            state      <= SCAN;
          end else if (!trainable) begin
            walk_tap   <= walk_tap_next;
            walk_code  <= walk_code_next;
            walk_valid <= walk_valid_next;
          end else begin
            tap           <= walk_tap;
            code          <= walk_code;
            checker_clear <= 1'b1;
            cycle         <= '0;
            state         <= SWEEP_SETTLE;
          end
        end

        // The checkers are held clear while the new setting settles.
        SWEEP_SETTLE: begin
          if (cycle == (first_setting ? FIRST_SETTLE_LAST : SETTLE_LAST)) begin
            first_setting <= 1'b0;
            checker_clear <= 1'b0;
            cycle         <= '0;
            state         <= SWEEP_CHECK;
          end else begin
            cycle <= cycle + 10'd1;
          end
        end

        SWEEP_CHECK: begin
          if (cycle == CHECK_LAST) begin
            cycle     <= '0;
            snapshots <= '0;
            state     <= SWEEP_COLLECT;
          end else begin
            cycle <= cycle + 10'd1;
          end
        end

        // The second snapshot is the first one taken wholly after the check
        // words. No snapshot at all means word_clk has stopped: a failure.
        SWEEP_COLLECT: begin
          cycle <= cycle + 10'd1;
          if (errors_valid) snapshots <= snapshots + 2'd1;
          if ((errors_valid && snapshots == 2'd1) || cycle == SNAPSHOT_LAST) begin
            if (errors_valid && snapshots == 2'd1 && setting_pass) pass_map[phase_bin] <= 1'b1;
            else                                                    fail_map[phase_bin] <= 1'b1;
            walk_tap   <= walk_tap_next;
            walk_code  <= walk_code_next;
            walk_valid <= walk_valid_next;
            state      <= SWEEP_NEXT;
          end
        end

        // -------------------------------------------------------------------
        // Widest passing run on the circle, over two turns
        // -------------------------------------------------------------------
        SCAN: begin
          if (scan_fail) begin
            if (in_run && run_wider) begin
              run_found  <= 1'b1;
              best_start <= run_start[8:0];
              best_width <= run_width;
            end
            in_run <= 1'b0;
          end else if (scan_pass) begin
            if (in_run && scan_gap <= GAP && scan_length < CIRCLE) begin
              last_pass <= scan_index;
            end else begin
              if (in_run && run_wider) begin
                run_found  <= 1'b1;
                best_start <= run_start[8:0];
                best_width <= run_width;
              end
              in_run    <= 1'b1;
              run_start <= scan_index;
              last_pass <= scan_index;
            end
          end
          scan_index <= scan_index + 10'd1;
          if (scan_index == 10'd1023) state <= CENTRE;
        end

        CENTRE: begin
          if (!run_found) begin
            pattern  <= PATTERN_DATA;
            finished <= 1'b1;
            state    <= IDLE;
          end else begin
            // bins hold their lower edge, so the middle gains half a bin
            middle     <= {best_start, 3'b000} + {best_width, 2'b00} + 12'd4;
            tap_found  <= '0;
            walk_tap   <= '0;
            walk_code  <= low_code;
            walk_valid <= 1'b1;
            state      <= NEAREST;
          end
        end

        NEAREST: begin
          if (!walk_valid) begin
            nearest      <= '1;
            choose_index <= '0;
            chosen_found <= 1'b0;
            state        <= CHOOSE;
          end else begin
            if (candidate && nearer) begin
              tap_found[walk_tap]     <= 1'b1;
              tap_distance[walk_tap]  <= distance;
              tap_magnitude[walk_tap] <= offset_magnitude;
              tap_code[walk_tap]      <= walk_code;
            end
            walk_tap   <= walk_tap_next;
            walk_code  <= walk_code_next;
            walk_valid <= walk_valid_next;
          end
        end

        // four cycles for the nearest offer, four to pick among the close ones
        CHOOSE: begin
          choose_index <= choose_index + 3'd1;
          if (!choose_index[2]) begin
            if (tap_found[choose_tap] && tap_distance[choose_tap] < nearest) nearest <= tap_distance[choose_tap];
          end else if (offer_close && (!chosen_found || offer_key < chosen_key)) begin
            chosen_found <= 1'b1;
            chosen_key   <= offer_key;
            chosen_tap   <= choose_tap;
            chosen_code  <= tap_code[choose_tap];
          end
          if (choose_index == 3'd7) state <= APPLY;
        end

        APPLY: begin
          tap     <= chosen_tap;
          code    <= chosen_code;
          slip    <= '0;
          pattern <= PATTERN_ALIGN;
          cycle   <= '0;
          state   <= FINAL;
        end

        // -------------------------------------------------------------------
        // Word alignment
        // -------------------------------------------------------------------
        FINAL: begin
          if (cycle == FINAL_LAST) begin
            cycle <= '0;
            state <= ALIGN;
          end else begin
            cycle <= cycle + 10'd1;
          end
        end

        ALIGN: begin
          if (cycle == ALIGN_LAST) begin
            cycle <= '0;
            if (align_seen) begin
              pattern   <= PATTERN_DATA;
              succeeded <= 1'b1;
              finished  <= 1'b1;
              state     <= IDLE;
            end else if (slip == 4'd15) begin
              pattern  <= PATTERN_DATA;
              finished <= 1'b1;
              state    <= IDLE;
            end else begin
              slip <= slip + 4'd1;
            end
          end else begin
            cycle <= cycle + 10'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end
endmodule
