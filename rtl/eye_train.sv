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
  parameter int GAP_BINS         = 8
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
  // Q0.12 UI. The merged map has 128 bins on the circle (1/128 UI a bin).
  localparam logic [9:0] SETTLE_LAST       = 10'(SETTLE_WORDS + SYNC_CYCLES - 1);
  localparam logic [9:0] FIRST_SETTLE_LAST = 10'(FIRST_SETTLE - 1);
  localparam logic [9:0] CHECK_LAST        = 10'(CHECK_WORDS + SYNC_CYCLES - 1);
  localparam logic [9:0] FINAL_LAST        = 10'(FINAL_SETTLE - 1);
  localparam logic [9:0] ALIGN_LAST        = 10'(SETTLE_WORDS + ALIGN_RUN + 2 * SYNC_CYCLES - 1);
  localparam logic [9:0] SNAPSHOT_LAST     = 10'(SNAPSHOT_TIMEOUT - 1);
  localparam logic [7:0] GAP               = 8'(GAP_BINS);
  localparam logic [7:0] RUN_LAST          = 8'd126;

  localparam logic [1:0] PATTERN_DATA  = 2'd0;
  localparam logic [1:0] PATTERN_PRBS  = 2'd1;
  localparam logic [1:0] PATTERN_ALIGN = 2'd2;

  // The phase views below trail the walk by up to four cycles, so the sweep
  // and the ramp wait three or four cycles after a step and the
  // nearest-setting search four.
  localparam logic [1:0] SWEEP_LOOK_LAST = 2'd2;
  localparam logic [1:0] NEAR_LOOK_LAST  = 2'd3;
  localparam logic [1:0] RAMP_LOOK_LAST  = 2'd3;

  typedef enum logic [4:0] {
    IDLE, DIVIDE, NEGATE_LOW, NEGATE_HIGH, START_SUM, RAMP,
    SWEEP_LOOK, SWEEP_NEXT, SWEEP_SETTLE, SWEEP_CHECK, SWEEP_COLLECT,
    SCAN, CENTRE, CENTRE_MIDDLE,
    NEAR_LOOK, NEAR_UPDATE,
    CHOOSE_NEAREST, LIMIT_LOW, LIMIT_HIGH, CHOOSE_PICK,
    APPLY, FINAL, ALIGN
  } state_t;

  state_t      state;
  logic [9:0]  cycle;
  logic [1:0]  look;
  logic        first_setting;

  // ---------------------------------------------------------------------------
  // Setting walk: every tap, detune codes low to high, serpentine
  // ---------------------------------------------------------------------------
  // The walk carries offset = 2d - high - low and the phase sum
  // slope * offset with it, so a step adds instead of multiplying.
  logic [6:0]        width;
  logic [1:0]        walk_tap;
  logic [6:0]        walk_code;
  logic              walk_valid;
  logic signed [9:0] offset;
  logic [19:0]       phase_sum;
  logic [19:0]       phase_start;
  logic [19:0]       phase_step;
  logic              ramping;
  logic              moving_down;
  logic              step_down;
  logic [19:0]       step_way;
  logic [19:0]       phase_moved;
  logic [10:0]       moved_low;

  logic              walk_down;
  logic              walk_tap_end;
  logic [1:0]        walk_tap_next;
  logic [6:0]        walk_code_next;
  logic              walk_valid_next;
  logic signed [9:0] offset_next;
  logic [19:0]       phase_sum_next;

  // Odd taps walk down so that the DAC moves by one code at every step.
  assign walk_down       = walk_tap[0];
  assign walk_tap_end    = walk_down ? (walk_code == low_code) : (walk_code == high_code);
  assign walk_valid_next = !(walk_tap_end && walk_tap == 2'd3);
  assign walk_tap_next   = walk_tap_end ? walk_tap + 2'd1 : walk_tap;
  assign walk_code_next  = walk_tap_end ? walk_code
                         : walk_down    ? walk_code - 7'd1 : walk_code + 7'd1;
  assign offset_next     = walk_tap_end ? offset
                         : walk_down    ? offset - 10'sd2 : offset + 10'sd2;
  assign phase_sum_next  = walk_tap_end ? phase_sum : phase_moved;

  // the step's signed change, -phase_step as ~phase_step + 1 when walking
  // down, as odd taps and the ramp to the first setting do
  assign moving_down     = walk_down || ramping;

  // ---------------------------------------------------------------------------
  // Phase estimate p = 0.25 tap + S (d - d_c) / D_L
  // ---------------------------------------------------------------------------
  // With d_c = (high + low) / 2 and D_L = (high - low) / 2 this is
  // 0.25 tap + offset * S / width. Each view is registered, one operation
  // a stage, and follows the walk every cycle. The sums for the next step
  // are formed from the registered direction in two halves over two more
  // cycles, so the walk never steps sooner than four cycles after the last
  // change.
  logic [12:0] train_limit;
  logic [12:0] magnitude_20;
  logic [8:0]  magnitude;
  logic [11:0] phase_fine;
  logic [6:0]  phase_bin;
  logic        trainable;
  logic [11:0] difference;
  logic [6:0]  bin_from_start;
  logic [11:0] distance;
  logic        in_window;
  logic        candidate;
  logic        nearer;
  logic        held_found;
  logic [11:0] held_distance;
  logic [8:0]  held_magnitude;

  logic [11:0]      middle;
  logic [11:0]      half_run;
  logic [6:0]       best_start;
  logic [7:0]       best_width;
  logic [3:0]       tap_found;
  logic [3:0][11:0] tap_distance;
  logic [3:0][8:0]  tap_magnitude;
  logic [3:0][6:0]  tap_code;

  assign phase_bin = phase_fine[11:5];

  // The views are recomputed every cycle from registers that reset, so they
  // need no reset of their own.
  always_ff @(posedge clk) begin
    width          <= high_code - low_code;
    train_limit    <= 13'(width) * 13'd17;
    step_down      <= moving_down;
    step_way       <= moving_down ? ~phase_step : phase_step;
    moved_low      <= {1'b0, phase_sum[9:0]} + {1'b0, step_way[9:0]} + 11'(step_down);
    phase_moved    <= {phase_sum[19:10] + step_way[19:10] + 10'(moved_low[10]), moved_low[9:0]};

    magnitude      <= offset[9] ? 9'(-offset) : 9'(offset);
    phase_fine     <= {walk_tap, 10'd0} + phase_sum[19:8];

    magnitude_20   <= 13'(magnitude) * 13'd20;
    trainable      <= magnitude_20 <= train_limit;
    difference     <= phase_fine - middle;
    bin_from_start <= phase_bin - best_start;

    distance       <= difference[11] ? 12'(-difference) : difference;
    in_window      <= {1'b0, bin_from_start} <= best_width;

    held_found     <= tap_found[walk_tap];
    held_distance  <= tap_distance[walk_tap];
    held_magnitude <= tap_magnitude[walk_tap];

    candidate      <= walk_valid && trainable && in_window;
    nearer         <= !held_found || (distance < held_distance)
                   || (distance == held_distance && magnitude < held_magnitude);
  end

  // |S| / width in Q0.20 by restoring division. The first setting's sum,
  // slope * -width, is reached from zero by half-width steps down, after
  // one slope more when the width is odd.
  logic [20:0] slope;
  logic        slope_sign;
  logic [10:0] negated_low;
  logic [19:0] slope_negated;
  logic [18:0] slope_signed;
  logic        ramp_done;
  logic [20:0] dividend;
  logic [7:0]  remainder;
  logic [8:0]  remainder_shift;
  logic [4:0]  divide_step;
  logic [8:0]  span_magnitude;
  logic [5:0]  ramp_steps;

  assign remainder_shift = {remainder, dividend[20]};
  assign span_magnitude  = span[8] ? 9'(-span) : span;
  assign slope_signed    = slope_sign ? slope_negated[18:0] : slope[18:0];

  // ---------------------------------------------------------------------------
  // Merged circular map and its scan
  // ---------------------------------------------------------------------------
  // The scan turns both maps through bin 0 twice, reading a bin in one cycle
  // and judging it in the next. Gap and run length are counted.
  logic [127:0] pass_map;
  logic [127:0] fail_map;

  logic [7:0]  scan_index;
  logic        scan_judge;
  logic        read_wider;
  logic        read_extends;
  logic        read_fail;
  logic        read_pass;
  logic        in_run;
  logic [6:0]  run_start;
  logic [7:0]  since_pass;
  logic [7:0]  run_length;
  logic [7:0]  run_width;
  logic        run_found;
  logic        run_wider;
  logic        run_extends;

  assign run_wider   = !run_found || (run_width > best_width);
  assign run_extends = in_run && since_pass < GAP && run_length <= RUN_LAST;

  // ---------------------------------------------------------------------------
  // Centring on the widest run
  // ---------------------------------------------------------------------------
  // Each tap offers its setting nearest the middle. Taps whose offer lies
  // within half a phase step of the best are taken as equal, and the one with
  // the smallest |d - d_c| wins, so the code stays away from a lock edge.
  // Each tap's offer is read in one cycle and judged in the next.
  logic [11:0] nearest;
  logic [6:0]  limit_low;
  logic [11:0] nearest_limit;
  logic [11:0] half_step;
  logic [1:0]  choose_tap;
  logic        choose_judge;
  logic        choose_compare;
  logic        offer_close;
  logic        offer_better;
  logic        offer_found;
  logic [11:0] offer_distance;
  logic [8:0]  offer_magnitude;
  logic [6:0]  offer_code;
  logic [20:0] offer_key;
  logic        chosen_found;
  logic [20:0] chosen_key;
  logic [1:0]  chosen_tap;
  logic [6:0]  chosen_code;

  assign half_step = 12'(slope >> 8);
  assign offer_key = {offer_magnitude, offer_distance};

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  logic [1:0] snapshots;
  logic       setting_pass;

  assign setting_pass = (errors == '0);
  assign active       = (state != IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      cycle           <= '0;
      look            <= '0;
      first_setting   <= 1'b0;
      walk_tap        <= '0;
      walk_code       <= '0;
      walk_valid      <= 1'b0;
      offset          <= '0;
      phase_sum       <= '0;
      phase_start     <= '0;
      phase_step      <= '0;
      slope           <= '0;
      slope_sign      <= 1'b0;
      negated_low     <= '0;
      slope_negated   <= '0;
      ramp_steps      <= '0;
      ramp_done       <= 1'b0;
      ramping         <= 1'b0;
      dividend        <= '0;
      remainder       <= '0;
      divide_step     <= '0;
      pass_map        <= '0;
      fail_map        <= '0;
      scan_index      <= '0;
      scan_judge      <= 1'b0;
      read_wider      <= 1'b0;
      read_extends    <= 1'b0;
      read_fail       <= 1'b0;
      read_pass       <= 1'b0;
      in_run          <= 1'b0;
      run_start       <= '0;
      since_pass      <= '0;
      run_length      <= '0;
      run_width       <= '0;
      run_found       <= 1'b0;
      best_start      <= '0;
      best_width      <= '0;
      half_run        <= '0;
      middle          <= '0;
      nearest         <= '0;
      limit_low       <= '0;
      nearest_limit   <= '0;
      tap_found       <= '0;
      tap_distance    <= '0;
      tap_magnitude   <= '0;
      tap_code        <= '0;
      choose_tap      <= '0;
      choose_judge    <= 1'b0;
      choose_compare  <= 1'b0;
      offer_close     <= 1'b0;
      offer_better    <= 1'b0;
      offer_found     <= 1'b0;
      offer_distance  <= '0;
      offer_magnitude <= '0;
      offer_code      <= '0;
      chosen_found    <= 1'b0;
      chosen_key      <= '0;
      chosen_tap      <= '0;
      chosen_code     <= '0;
      snapshots       <= '0;
      checker_clear   <= 1'b0;
      tap             <= '0;
      code            <= '0;
      slip            <= '0;
      pattern         <= PATTERN_DATA;
      finished        <= 1'b0;
      succeeded       <= 1'b0;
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
            offset        <= -$signed({3'b000, width});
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
          if (divide_step == 5'd20) state <= NEGATE_LOW;
        end

        // -slope as ~slope + 1, a half a cycle
        NEGATE_LOW: begin
          negated_low <= {1'b0, ~slope[9:0]} + 11'd1;
          state       <= NEGATE_HIGH;
        end

        NEGATE_HIGH: begin
          slope_negated <= {~slope[19:10] + 10'(negated_low[10]), negated_low[9:0]};
          state         <= START_SUM;
        end

        START_SUM: begin
          phase_step <= {slope_signed, 1'b0};
          phase_sum  <= !width[0] ? 20'd0 : slope_sign ? slope[19:0] : slope_negated;
          ramp_steps <= width[6:1];
          ramping    <= 1'b1;
          look       <= '0;
          state      <= RAMP;
        end

        RAMP: begin
          look      <= look + 2'd1;
          ramp_done <= ramp_steps == '0;
          if (look == RAMP_LOOK_LAST) begin
            look <= '0;
            if (ramp_done) begin
              ramping     <= 1'b0;
              phase_start <= phase_sum;
              state       <= SWEEP_LOOK;
            end else begin
              phase_sum  <= phase_moved;
              ramp_steps <= ramp_steps - 6'd1;
            end
          end
        end

        // -------------------------------------------------------------------
        // Sweep
        // -------------------------------------------------------------------
        SWEEP_LOOK: begin
          look <= look + 2'd1;
          if (look == SWEEP_LOOK_LAST) state <= SWEEP_NEXT;
        end

        SWEEP_NEXT: begin
          look <= '0;
          if (!walk_valid) begin
            scan_index <= '0;
            scan_judge <= 1'b0;
            in_run     <= 1'b0;
            run_found  <= 1'b0;
            state      <= SCAN;
          end else if (!trainable) begin
            walk_tap   <= walk_tap_next;
            walk_code  <= walk_code_next;
            walk_valid <= walk_valid_next;
            offset     <= offset_next;
            phase_sum  <= phase_sum_next;
            state      <= SWEEP_LOOK;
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
            offset     <= offset_next;
            phase_sum  <= phase_sum_next;
            look       <= '0;
            state      <= SWEEP_LOOK;
          end
        end

        // -------------------------------------------------------------------
        // Widest passing run on the circle, over two turns
        // -------------------------------------------------------------------
        SCAN: begin
          scan_judge <= !scan_judge;
          if (!scan_judge) begin
            read_fail    <= fail_map[0];
            read_pass    <= pass_map[0] && !fail_map[0];
            read_wider   <= run_wider;
            read_extends <= run_extends;
            pass_map     <= {pass_map[0], pass_map[127:1]};
            fail_map     <= {fail_map[0], fail_map[127:1]};
          end else begin
            scan_index <= scan_index + 8'd1;
            if (scan_index == 8'd255) state <= CENTRE;

            since_pass <= (since_pass == 8'hFF) ? since_pass : since_pass + 8'd1;
            run_length <= run_length + 8'd1;

            if (read_fail) begin
              if (in_run && read_wider) begin
                run_found  <= 1'b1;
                best_start <= run_start;
                best_width <= run_width;
              end
              in_run <= 1'b0;
            end else if (read_pass) begin
              since_pass <= '0;
              if (read_extends) begin
                run_width <= run_length + 8'd1;
              end else begin
                if (in_run && read_wider) begin
                  run_found  <= 1'b1;
                  best_start <= run_start;
                  best_width <= run_width;
                end
                in_run     <= 1'b1;
                run_start  <= scan_index[6:0];
                run_length <= '0;
                run_width  <= '0;
              end
            end
          end
        end

        CENTRE: begin
          if (!run_found) begin
            pattern  <= PATTERN_DATA;
            finished <= 1'b1;
            state    <= IDLE;
          end else begin
            // bins hold their lower edge, so the middle gains half a bin
            half_run <= {1'b0, best_width[6:0], 4'b0000} + 12'd16;
            state    <= CENTRE_MIDDLE;
          end
        end

        CENTRE_MIDDLE: begin
          middle     <= {best_start, 5'b00000} + half_run;
          tap_found  <= '0;
          walk_tap   <= '0;
          walk_code  <= low_code;
          walk_valid <= 1'b1;
          offset     <= -$signed({3'b000, width});
          phase_sum  <= phase_start;
          look       <= '0;
          state      <= NEAR_LOOK;
        end

        // -------------------------------------------------------------------
        // Nearest setting of each tap
        // -------------------------------------------------------------------
        NEAR_LOOK: begin
          look <= look + 2'd1;
          if (look == NEAR_LOOK_LAST) state <= NEAR_UPDATE;
        end

        NEAR_UPDATE: begin
          look <= '0;
          if (!walk_valid) begin
            nearest        <= '1;
            choose_tap     <= '0;
            choose_judge   <= 1'b0;
            choose_compare <= 1'b0;
            chosen_found   <= 1'b0;
            state          <= CHOOSE_NEAREST;
          end else begin
            if (candidate && nearer) begin
              tap_found[walk_tap]     <= 1'b1;
              tap_distance[walk_tap]  <= distance;
              tap_magnitude[walk_tap] <= magnitude;
              tap_code[walk_tap]      <= walk_code;
            end
            walk_tap   <= walk_tap_next;
            walk_code  <= walk_code_next;
            walk_valid <= walk_valid_next;
            offset     <= offset_next;
            phase_sum  <= phase_sum_next;
            state      <= NEAR_LOOK;
          end
        end

        // the nearest offer over the four taps, then the bound of the close
        // ones, then the pick among them
        CHOOSE_NEAREST: begin
          choose_judge <= !choose_judge;
          if (!choose_judge) begin
            offer_found    <= tap_found[choose_tap];
            offer_distance <= tap_distance[choose_tap];
          end else begin
            if (offer_found && offer_distance < nearest) nearest <= offer_distance;
            choose_tap <= choose_tap + 2'd1;
            if (choose_tap == 2'd3) state <= LIMIT_LOW;
          end
        end

        LIMIT_LOW: begin
          limit_low <= {1'b0, nearest[5:0]} + {1'b0, half_step[5:0]};
          state     <= LIMIT_HIGH;
        end

        LIMIT_HIGH: begin
          nearest_limit <= {nearest[11:6] + half_step[11:6] + 6'(limit_low[6]), limit_low[5:0]};
          state         <= CHOOSE_PICK;
        end

        // read, compare, judge
        CHOOSE_PICK: begin
          if (!choose_compare && !choose_judge) begin
            offer_found     <= tap_found[choose_tap];
            offer_distance  <= tap_distance[choose_tap];
            offer_magnitude <= tap_magnitude[choose_tap];
            offer_code      <= tap_code[choose_tap];
            choose_compare  <= 1'b1;
          end else if (choose_compare) begin
            offer_close    <= offer_found && offer_distance <= nearest_limit;
            offer_better   <= !chosen_found || offer_key < chosen_key;
            choose_compare <= 1'b0;
            choose_judge   <= 1'b1;
          end else begin
            if (offer_close && offer_better) begin
              chosen_found <= 1'b1;
              chosen_key   <= offer_key;
              chosen_tap   <= choose_tap;
              chosen_code  <= offer_code;
            end
            choose_judge <= 1'b0;
            choose_tap   <= choose_tap + 2'd1;
            if (choose_tap == 2'd3) state <= APPLY;
          end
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
