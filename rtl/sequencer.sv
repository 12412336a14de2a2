// =============================================================================
// sequencer.sv -- calibration, training and run sequence
// =============================================================================
module sequencer #(
  parameter int LOCK_WAIT_CYCLES     = 256,
  parameter int SLIP_GUARD_CYCLES    = 8,
  parameter int RETRAIN_UNIT_WINDOWS = 256
) (
  input  logic       clk,
  input  logic       rst_n,

  // register controls
  input  logic       start,
  input  logic       retrain,
  input  logic       cal_only,
  input  logic       inj_off,
  input  logic       hold,
  input  logic [6:0] held_code,
  input  logic [1:0] held_tap,
  input  logic [3:0] held_slip,
  input  logic [7:0] retrain_interval,
  input  logic       interval_restart,
  input  logic       dropped_clear,

  // calibration
  output logic       cal_start,
  input  logic       cal_finished,
  input  logic       cal_converged,
  input  logic       cal_timed_out,
  input  logic       cal_no_strobe,
  input  logic [6:0] cal_code,

  // lock search and run monitor
  output logic       lock_start,
  output logic [6:0] calibrated_code,
  input  logic       lock_finished,
  input  logic       lock_found,
  input  logic [6:0] lock_code,
  output logic       run_enable,
  input  logic       lock_event,
  input  logic       window_end,

  // training
  output logic       train_start,
  input  logic       train_active,
  input  logic       train_finished,
  input  logic       train_succeeded,
  input  logic [1:0] train_tap,
  input  logic [6:0] train_code,
  input  logic [3:0] train_slip,
  input  logic [1:0] train_pattern,

  // applied setting
  output logic [6:0] dac_code,
  output logic       inj_en,
  output logic [1:0] tap,
  output logic [3:0] slip,
  output logic [1:0] rx_pattern,
  output logic       slip_clear,
  output logic       checker_clear,

  // flags
  output logic       cal_done,
  output logic       cal_timeout,
  output logic       no_strobe,
  output logic       train_done,
  output logic       train_fail,
  output logic       lock_lost,
  output logic       busy,
  output logic       retrain_req,
  output logic       cmd_dropped,
  output logic       ready
);
  localparam logic [8:0] LOCK_WAIT_LAST  = 9'(LOCK_WAIT_CYCLES - 1);
  localparam logic [8:0] SLIP_GUARD_LAST = 9'(SLIP_GUARD_CYCLES - 1);
  localparam int         UNIT_BITS       = $clog2(RETRAIN_UNIT_WINDOWS);
  localparam logic [UNIT_BITS-1:0] UNIT_LAST = UNIT_BITS'(RETRAIN_UNIT_WINDOWS - 1);

  typedef enum logic [2:0] {
    IDLE, CALIBRATE, LOCK_WAIT, LOCK_SEARCH, TRAIN, SLIP_CLEAR, RUN
  } state_t;

  state_t     state;
  logic [8:0] cycle;
  logic [6:0] code_next;
  logic       injecting;

  logic [UNIT_BITS-1:0] window_in_unit;
  logic [7:0]           unit_in_interval;
  logic                 interval_due;

  logic start_held;
  logic retrain_held;
  logic command_held;
  logic command_written;
  logic take_start;
  logic take_retrain;
  logic second_command;
  logic retrain_refused;

  always_comb begin
    case (state)
      CALIBRATE:        code_next = cal_code;
      LOCK_WAIT:        code_next = calibrated_code;
      LOCK_SEARCH:      code_next = lock_code;
      TRAIN:            code_next = train_active ? train_code : dac_code;
      SLIP_CLEAR, RUN:  code_next = train_code;
      default:          code_next = dac_code;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Host commands
  // ---------------------------------------------------------------------------
  // A command is held by state, not by the registered busy pin, so a start
  // written the cycle after a start is held and not lost. A start and RETRAIN
  // in one write count as one start, which trains as well.
  assign ready           = (state == IDLE) || (state == RUN);
  assign command_held    = start_held || retrain_held;
  assign command_written = start || retrain;
  assign second_command  = command_held && command_written;

  assign take_start   = ready && !hold && (command_held ? start_held : start);
  assign take_retrain = ready && !hold && (command_held ? retrain_held : retrain && !start)
                     && (state == RUN || cal_done);

  // a RETRAIN taken in IDLE with no calibration to train from
  assign retrain_refused = ready && !hold && state == IDLE && !cal_done
                        && (command_held ? retrain_held : retrain && !start);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_held   <= 1'b0;
      retrain_held <= 1'b0;
      cmd_dropped  <= 1'b0;
    end else begin
      if (hold || ready) begin
        start_held   <= 1'b0;
        retrain_held <= 1'b0;
      end else if (command_written && !command_held) begin
        start_held   <= start;
        retrain_held <= retrain && !start;
      end

      // set wins over a clear in the same cycle
      if (second_command || retrain_refused || (hold && (command_written || command_held)))
        cmd_dropped <= 1'b1;
      else if (dropped_clear)
        cmd_dropped <= 1'b0;
    end
  end

  assign injecting = (state == LOCK_WAIT) || (state == LOCK_SEARCH) || (state == TRAIN)
                  || (state == SLIP_CLEAR) || (state == RUN);

  // ---------------------------------------------------------------------------
  // Sequence and flags
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      cycle           <= '0;
      calibrated_code <= '0;
      cal_start       <= 1'b0;
      lock_start      <= 1'b0;
      train_start     <= 1'b0;
      slip_clear      <= 1'b0;
      checker_clear   <= 1'b0;
      cal_done        <= 1'b0;
      cal_timeout     <= 1'b0;
      no_strobe       <= 1'b0;
      train_done      <= 1'b0;
      train_fail      <= 1'b0;
      lock_lost       <= 1'b0;
    end else begin
      cal_start     <= 1'b0;
      lock_start    <= 1'b0;
      train_start   <= 1'b0;
      slip_clear    <= 1'b0;
      checker_clear <= 1'b0;

      case (state)
        IDLE: begin
          if (take_start) begin
            cal_done    <= 1'b0;
            cal_timeout <= 1'b0;
            no_strobe   <= 1'b0;
            train_done  <= 1'b0;
            train_fail  <= 1'b0;
            lock_lost   <= 1'b0;
            cal_start   <= 1'b1;
            state       <= CALIBRATE;
          end else if (take_retrain) begin
            train_done <= 1'b0;
            train_fail <= 1'b0;
            lock_lost  <= 1'b0;
            cycle      <= '0;
            state      <= LOCK_WAIT;
          end
        end

        CALIBRATE: begin
          if (cal_finished) begin
            if (cal_converged) begin
              cal_done        <= 1'b1;
              calibrated_code <= cal_code;
              cycle           <= '0;
              if (cal_only) state <= IDLE;
              else          state <= LOCK_WAIT;
            end else begin
              cal_timeout <= cal_timed_out;
              no_strobe   <= cal_no_strobe;
              state       <= IDLE;
            end
          end
        end

        LOCK_WAIT: begin
          if (cycle == LOCK_WAIT_LAST) begin
            lock_start <= 1'b1;
            state      <= LOCK_SEARCH;
          end else begin
            cycle <= cycle + 9'd1;
          end
        end

        LOCK_SEARCH: begin
          if (lock_finished) begin
            if (lock_found) begin
              train_start <= 1'b1;
              state       <= TRAIN;
            end else begin
              train_fail <= 1'b1;
              state      <= IDLE;
            end
          end
        end

        TRAIN: begin
          if (train_finished) begin
            if (train_succeeded) begin
              slip_clear <= 1'b1;
              cycle      <= '0;
              state      <= SLIP_CLEAR;
            end else begin
              train_fail <= 1'b1;
              state      <= IDLE;
            end
          end
        end

        // The slip flag is cleared, and the checkers with it, before run
        // looks at either.
        SLIP_CLEAR: begin
          checker_clear <= 1'b1;
          if (cycle == SLIP_GUARD_LAST) begin
            train_done <= 1'b1;
            state      <= RUN;
          end else begin
            cycle <= cycle + 9'd1;
          end
        end

        RUN: begin
          if (lock_event) lock_lost <= 1'b1;
          if (take_start) begin
            cal_done    <= 1'b0;
            cal_timeout <= 1'b0;
            no_strobe   <= 1'b0;
            train_done  <= 1'b0;
            train_fail  <= 1'b0;
            lock_lost   <= 1'b0;
            cal_start   <= 1'b1;
            state       <= CALIBRATE;
          end else if (take_retrain) begin
            train_done <= 1'b0;
            train_fail <= 1'b0;
            lock_lost  <= 1'b0;
            cycle      <= '0;
            state      <= LOCK_WAIT;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign run_enable = (state == RUN);

  // ---------------------------------------------------------------------------
  // Retrain interval and request
  // ---------------------------------------------------------------------------
  // unit_in_interval numbers the unit in progress from 1, so the last unit is
  // found by a compare with retrain_interval and no subtraction. The verdict
  // is registered, so retrain_req rises a cycle after window_end. The PHY
  // never leaves run by itself: the request waits for the host's RETRAIN.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_in_unit   <= '0;
      unit_in_interval <= 8'd1;
      interval_due     <= 1'b0;
    end else if (state != RUN || interval_restart) begin
      window_in_unit   <= '0;
      unit_in_interval <= 8'd1;
      interval_due     <= 1'b0;
    end else if (hold) begin
      interval_due <= 1'b0;
    end else begin
      interval_due <= window_end && retrain_interval != 8'd0 && window_in_unit == UNIT_LAST
                   && unit_in_interval == retrain_interval;
      if (window_end && window_in_unit == UNIT_LAST) begin
        window_in_unit   <= '0;
        unit_in_interval <= unit_in_interval + 8'd1;
      end else if (window_end) begin
        window_in_unit <= window_in_unit + UNIT_BITS'(1);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                   retrain_req <= 1'b0;
    else if (hold || take_start || take_retrain)  retrain_req <= 1'b0;
    else if (interval_due)                        retrain_req <= 1'b1;
  end

  // busy is a pin, so it leaves a register, a cycle after the state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) busy <= 1'b0;
    else        busy <= (state != IDLE) && (state != RUN);
  end

  // ---------------------------------------------------------------------------
  // Applied setting, registered; hold puts the register values on the pins
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac_code   <= '0;
      inj_en     <= 1'b0;
      tap        <= '0;
      slip       <= '0;
      rx_pattern <= '0;
    end else begin
      dac_code   <= hold ? held_code : code_next;
      inj_en     <= injecting && !inj_off;
      tap        <= hold ? held_tap : train_tap;
      slip       <= hold ? held_slip : train_slip;
      rx_pattern <= (state == TRAIN) ? train_pattern : 2'd0;
    end
  end
endmodule
