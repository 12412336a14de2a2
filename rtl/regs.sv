// =============================================================================
// regs.sv -- control and status register block
// =============================================================================
// S resets to -0.352 UI in Q1.8, between the ilo bench's least-squares
// slopes over the trainable codes at ss (-0.363 UI) and ff (-0.334 UI), so
// the estimate's error is balanced between those corners. The locked phase
// falls as the code rises.
module regs #(
  parameter logic [8:0] SPAN_RESET    = 9'(-90),
  parameter logic [7:0] TIMEOUT_RESET = 8'd24
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // controls
  output logic        start,
  output logic        retrain,
  output logic        cal_only,
  output logic        inj_off,
  output logic        hold,
  output logic [6:0]  held_code,
  output logic [1:0]  held_tap,
  output logic [3:0]  held_slip,
  output logic [8:0]  span,
  output logic [7:0]  timeout_windows,
  output logic [7:0]  retrain_interval,
  output logic        interval_restart,
  output logic        errors_clear,
  output logic        dropped_clear,

  // status
  input  logic        cal_done,
  input  logic        cal_timeout,
  input  logic        no_strobe,
  input  logic        train_done,
  input  logic        train_fail,
  input  logic        lock_lost,
  input  logic        busy,
  input  logic        retrain_req,
  input  logic        cmd_dropped,
  input  logic [6:0]  dac_code,
  input  logic [1:0]  tap,
  input  logic [3:0]  slip,
  input  logic [12:0] cal_count,
  input  logic [6:0]  low_code,
  input  logic [6:0]  high_code,
  input  logic [15:0] errors
);
  localparam logic [2:0] CTRL      = 3'd0;
  localparam logic [2:0] STATUS    = 3'd1;
  localparam logic [2:0] DAC       = 3'd2;
  localparam logic [2:0] PHASE     = 3'd3;
  localparam logic [2:0] CAL_COUNT = 3'd4;
  localparam logic [2:0] LOCK      = 3'd5;
  localparam logic [2:0] ERRORS    = 3'd6;
  localparam logic [2:0] TIMEOUT   = 3'd7;

  // CTRL bits
  localparam int START     = 0;
  localparam int CAL_ONLY  = 1;
  localparam int INJ_OFF   = 2;
  localparam int HOLD      = 3;
  localparam int RETRAIN   = 4;
  localparam int LOCK_SPAN = 5;

  // STATUS bits written with 1 to clear
  localparam int CMD_DROPPED = 8;

  logic        lock_view_span;
  logic [2:0]  clear_hold;
  logic [15:0] span_read;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start            <= 1'b0;
      retrain          <= 1'b0;
      cal_only         <= 1'b0;
      inj_off          <= 1'b0;
      hold             <= 1'b0;
      lock_view_span   <= 1'b0;
      held_code        <= '0;
      held_tap         <= '0;
      held_slip        <= '0;
      span             <= SPAN_RESET;
      timeout_windows  <= TIMEOUT_RESET;
      retrain_interval <= '0;
      interval_restart <= 1'b0;
      dropped_clear    <= 1'b0;
      clear_hold       <= '0;
    end else begin
      start            <= we && addr == CTRL && wdata[START];
      retrain          <= we && addr == CTRL && wdata[RETRAIN];
      interval_restart <= we && addr == TIMEOUT;
      dropped_clear    <= we && addr == STATUS && wdata[CMD_DROPPED];
      if (clear_hold != '0) clear_hold <= clear_hold - 3'd1;

      if (we) begin
        case (addr)
          CTRL: begin
            cal_only       <= wdata[CAL_ONLY];
            inj_off        <= wdata[INJ_OFF];
            hold           <= wdata[HOLD];
            lock_view_span <= wdata[LOCK_SPAN];
          end
          DAC:     held_code       <= wdata[6:0];
          PHASE: begin
            held_tap  <= wdata[1:0];
            held_slip <= wdata[15:12];
          end
          LOCK:    span            <= wdata[8:0];
          ERRORS:  clear_hold      <= '1;
          TIMEOUT: begin
            timeout_windows  <= wdata[7:0];
            retrain_interval <= wdata[15:8];
          end
          default: ;
        endcase
      end
    end
  end

  // The clear is held for several cycles so that it crosses into word_clk.
  // phy_ctrl passes it only in IDLE and RUN, because the sweep owns the
  // checkers in training.
  assign errors_clear = clear_hold != '0;
  assign span_read    = {{7{span[8]}}, span};

  // Read data is registered, so a read returns the cycle after addr is set.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        CTRL:      rdata <= {10'd0, lock_view_span, 1'b0, hold, inj_off, cal_only, 1'b0};
        STATUS:    rdata <= {7'd0, cmd_dropped, retrain_req, busy, lock_lost, train_fail, train_done, no_strobe,
                                 cal_timeout, cal_done};
        DAC:       rdata <= {9'd0, dac_code};
        PHASE:     rdata <= {slip, 1'b0, dac_code, 2'b00, tap};
        CAL_COUNT: rdata <= {3'd0, cal_count};
        LOCK:      rdata <= lock_view_span ? span_read : {1'b0, high_code, 1'b0, low_code};
        ERRORS:    rdata <= errors;
        TIMEOUT:   rdata <= {retrain_interval, timeout_windows};
        default:   rdata <= '0;
      endcase
    end
  end
endmodule
