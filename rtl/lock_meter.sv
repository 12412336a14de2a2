// =============================================================================
// lock_meter.sv -- strobe count windows and lock range search
// =============================================================================
module lock_meter #(
  parameter int SEARCH_WINDOW_CYCLES = 1024,
  parameter int RUN_WINDOW_CYCLES    = 4096,
  parameter int SETTLE_CYCLES        = 64,
  parameter int STEP_CODES           = 4,
  parameter int SEARCH_TOLERANCE     = 1,
  parameter int RUN_TOLERANCE        = 2,
  parameter int MIN_WIDTH_CODES      = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       strobe_edge,
  input  logic       start,
  input  logic [6:0] start_code,
  input  logic       run_enable,
  input  logic       slip_seen,
  output logic [6:0] code,
  output logic [6:0] low_code,
  output logic [6:0] high_code,
  output logic       finished,
  output logic       found,
  output logic       lost,
  output logic       window_end
);
  // ctl_clk is ring/8 and strobe_div is strobe/32, so a locked ring gives
  // one strobe_div edge every four ctl_clk cycles.
  localparam logic [12:0] SEARCH_LAST = 13'(SEARCH_WINDOW_CYCLES - 1);
  localparam logic [12:0] RUN_LAST    = 13'(RUN_WINDOW_CYCLES - 1);
  localparam logic [12:0] SETTLE_LAST = 13'(SETTLE_CYCLES - 1);
  localparam logic [12:0] SEARCH_LOW  = 13'(SEARCH_WINDOW_CYCLES / 4 - SEARCH_TOLERANCE);
  localparam logic [12:0] SEARCH_HIGH = 13'(SEARCH_WINDOW_CYCLES / 4 + SEARCH_TOLERANCE);
  localparam logic [12:0] RUN_LOW     = 13'(RUN_WINDOW_CYCLES / 4 - RUN_TOLERANCE);
  localparam logic [12:0] RUN_HIGH    = 13'(RUN_WINDOW_CYCLES / 4 + RUN_TOLERANCE);
  localparam logic [6:0]  STEP        = 7'(STEP_CODES);
  localparam logic [6:0]  MIN_WIDTH   = 7'(MIN_WIDTH_CODES);

  typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, MEASURE, COMPARE, DECIDE, RUN} state_t;
  typedef enum logic [2:0] {CENTRE, UP_STEP, UP_BISECT, DOWN_STEP, DOWN_BISECT} step_t;

  state_t      state;
  step_t       step;
  logic [12:0] cycle;
  logic [12:0] edges;
  logic [6:0]  inner;
  logic [6:0]  outer;

  logic        locked;
  logic        window_locked;
  logic [12:0] run_count;
  logic        run_bad;
  logic        edge_found;
  logic [6:0]  middle;
  logic        wide_enough;
  logic [6:0]  code_up;
  logic [6:0]  code_down;
  logic [6:0]  start_down;

  // MEASURE registers the window's verdict and moves inner or outer to the
  // code, and COMPARE registers what DECIDE asks of them.
  assign window_locked = (edges >= SEARCH_LOW) && (edges <= SEARCH_HIGH);
  assign run_count     = edges + {12'd0, strobe_edge};
  assign run_bad       = (run_count < RUN_LOW) || (run_count > RUN_HIGH);
  assign code_up       = (code > 7'd127 - STEP) ? 7'd127 : code + STEP;
  assign code_down     = (code < STEP) ? 7'd0 : code - STEP;
  assign start_down    = (start_code < STEP) ? 7'd0 : start_code - STEP;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      step      <= CENTRE;
      cycle     <= '0;
      edges     <= '0;
      inner     <= '0;
      outer     <= '0;
      locked      <= 1'b0;
      edge_found  <= 1'b0;
      middle      <= '0;
      wide_enough <= 1'b0;
      code        <= '0;
      low_code  <= '0;
      high_code <= '0;
      finished  <= 1'b0;
      found     <= 1'b0;
      lost      <= 1'b0;
      window_end <= 1'b0;
    end else begin
      finished   <= 1'b0;
      lost       <= run_enable && slip_seen;
      window_end <= 1'b0;

      case (state)
        IDLE: begin
          cycle <= '0;
          edges <= '0;
          if (start) begin
            code  <= start_code;
            step  <= CENTRE;
            found <= 1'b0;
            state <= SETTLE;
          end else if (run_enable) begin
            state <= RUN;
          end
        end

        SETTLE: begin
          if (cycle == SETTLE_LAST) begin
            cycle <= '0;
            edges <= '0;
            state <= WINDOW;
          end else begin
            cycle <= cycle + 13'd1;
          end
        end

        WINDOW: begin
          if (strobe_edge && edges != '1) edges <= edges + 13'd1;
          if (cycle == SEARCH_LAST) state <= MEASURE;
          else                      cycle <= cycle + 13'd1;
        end

        MEASURE: begin
          locked <= window_locked;
          if (window_locked) inner <= code;
          else               outer <= code;
          state <= COMPARE;
        end

        COMPARE: begin
          edge_found  <= ({1'b0, outer} == {1'b0, inner} + 8'd1) || ({1'b0, inner} == {1'b0, outer} + 8'd1);
          middle      <= 7'(({1'b0, inner} + {1'b0, outer}) >> 1);
          wide_enough <= (high_code - inner) >= MIN_WIDTH;
          state       <= DECIDE;
        end

        DECIDE: begin
          cycle <= '0;
          state <= SETTLE;

          case (step)
            CENTRE: begin
              if (!locked || code == 7'd127) begin
                finished <= 1'b1;
                code     <= start_code;
                state    <= IDLE;
              end else begin
                code <= code_up;
                step <= UP_STEP;
              end
            end

            UP_STEP, UP_BISECT: begin
              if (locked && code == 7'd127) begin
                // still locked at the top code: the edge lies beyond the DAC
                finished <= 1'b1;
                code     <= start_code;
                state    <= IDLE;
              end else if (locked && step == UP_STEP) begin
                code <= code_up;
              end else if (edge_found) begin
                high_code <= inner;
                if (start_code == 7'd0) begin
                  finished <= 1'b1;
                  code     <= start_code;
                  state    <= IDLE;
                end else begin
                  inner <= start_code;
                  code  <= start_down;
                  step  <= DOWN_STEP;
                end
              end else begin
                code <= middle;
                step <= UP_BISECT;
              end
            end

            DOWN_STEP, DOWN_BISECT: begin
              if (locked && code == 7'd0) begin
                finished <= 1'b1;
                code     <= start_code;
                state    <= IDLE;
              end else if (locked && step == DOWN_STEP) begin
                code <= code_down;
              end else if (edge_found) begin
                low_code <= inner;
                found    <= wide_enough;
                finished <= 1'b1;
                code     <= start_code;
                state    <= IDLE;
              end else begin
                code <= middle;
                step <= DOWN_BISECT;
              end
            end

            default: state <= IDLE;
          endcase
        end

        RUN: begin
          if (strobe_edge && edges != '1) edges <= edges + 13'd1;
          if (!run_enable) begin
            state <= IDLE;
          end else if (cycle == RUN_LAST) begin
            lost       <= run_bad || slip_seen;
            window_end <= 1'b1;
            cycle      <= '0;
            edges      <= '0;
          end else begin
            cycle <= cycle + 13'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end
endmodule
