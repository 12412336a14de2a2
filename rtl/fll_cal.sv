// =============================================================================
// fll_cal.sv -- free-running ring calibration against the strobe
// =============================================================================
module fll_cal #(
  parameter int WINDOW_CYCLES    = 4096,
  parameter int SETTLE_CYCLES    = 64,
  parameter int TARGET_COUNT     = 1024,
  parameter int VERIFY_TOLERANCE = 10
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        strobe_edge,
  input  logic [7:0]  timeout_windows,
  output logic [6:0]  code,
  output logic [12:0] last_count,
  output logic        finished,
  output logic        converged,
  output logic        timed_out,
  output logic        no_strobe
);
  localparam logic [12:0] WINDOW_LAST = 13'(WINDOW_CYCLES - 1);
  localparam logic [12:0] SETTLE_LAST = 13'(SETTLE_CYCLES - 1);
  localparam logic [12:0] TARGET      = 13'(TARGET_COUNT);
  localparam logic [12:0] TOLERANCE   = 13'(VERIFY_TOLERANCE);

  typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, MEASURE, COMPARE, DECIDE} state_t;
  typedef enum logic [1:0] {SEARCH, LOWER, UPPER, VERIFY} step_t;

  state_t      state;
  step_t       step;
  logic [6:0]  accepted;
  logic [2:0]  bit_index;
  logic [7:0]  windows;
  logic [12:0] cycle;
  logic [12:0] edges;
  logic [12:0] lower_distance;

  logic        keep_bit;
  logic        no_edges;
  logic [12:0] distance;
  logic        out_of_windows;
  logic        lower_nearer;
  logic        verified;
  logic [6:0]  accepted_next;
  logic [6:0]  upper_code;
  logic [7:0]  windows_next;

  // MEASURE and COMPARE register the window's comparisons, so DECIDE
  // starts from registers.
  assign accepted_next = keep_bit ? code : accepted;
  assign upper_code    = (accepted == 7'd127) ? accepted : accepted + 7'd1;
  assign windows_next  = (windows == 8'hFF) ? windows : windows + 8'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      step           <= SEARCH;
      accepted       <= '0;
      bit_index      <= 3'd6;
      windows        <= '0;
      cycle          <= '0;
      edges          <= '0;
      lower_distance <= '0;
      keep_bit       <= 1'b0;
      no_edges       <= 1'b0;
      distance       <= '0;
      out_of_windows <= 1'b0;
      lower_nearer   <= 1'b0;
      verified       <= 1'b0;
      code           <= '0;
      last_count     <= '0;
      finished       <= 1'b0;
      converged      <= 1'b0;
      timed_out      <= 1'b0;
      no_strobe      <= 1'b0;
    end else begin
      finished <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            step      <= SEARCH;
            accepted  <= '0;
            bit_index <= 3'd6;
            windows   <= '0;
            cycle     <= '0;
            code      <= 7'h40;
            converged <= 1'b0;
            timed_out <= 1'b0;
            no_strobe <= 1'b0;
            state     <= SETTLE;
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
          if (cycle == WINDOW_LAST) state <= MEASURE;
          else                      cycle <= cycle + 13'd1;
        end

        // successive approximation decision and verify distance
        MEASURE: begin
          keep_bit       <= edges > TARGET;
          no_edges       <= edges == '0;
          distance       <= (edges >= TARGET) ? edges - TARGET : TARGET - edges;
          out_of_windows <= windows_next >= timeout_windows;
          state          <= COMPARE;
        end

        COMPARE: begin
          lower_nearer <= lower_distance <= distance;
          verified     <= distance <= TOLERANCE;
          state        <= DECIDE;
        end

        DECIDE: begin
          last_count <= edges;
          windows    <= windows_next;
          cycle      <= '0;
          state      <= SETTLE;

          if (no_edges) begin
            no_strobe <= 1'b1;
            finished  <= 1'b1;
            state     <= IDLE;
          end else if (step == VERIFY && verified) begin
            converged <= 1'b1;
            finished  <= 1'b1;
            state     <= IDLE;
          end else if (out_of_windows) begin
            timed_out <= 1'b1;
            finished  <= 1'b1;
            state     <= IDLE;
          end else begin
            case (step)
              SEARCH: begin
                accepted <= accepted_next;
                if (bit_index == 3'd0) begin
                  code <= accepted_next;
                  step <= LOWER;
                end else begin
                  code      <= accepted_next | (7'd1 << (bit_index - 3'd1));
                  bit_index <= bit_index - 3'd1;
                end
              end

              // the search code, then its upper neighbour
              LOWER: begin
                lower_distance <= distance;
                code           <= upper_code;
                step           <= UPPER;
              end

              UPPER: begin
                if (lower_nearer) code <= accepted;
                step <= VERIFY;
              end

              // failed verify, search again
              VERIFY: begin
                accepted  <= '0;
                bit_index <= 3'd6;
                code      <= 7'h40;
                step      <= SEARCH;
              end
            endcase
          end
        end

        default: state <= IDLE;
      endcase
    end
  end
endmodule
