// =============================================================================
// watchdog.sv -- stopped ctl_clk flag, clocked by strobe_div
// =============================================================================
module watchdog #(
  parameter int STOP_CYCLES = 8
) (
  input  logic ctl_clk,
  input  logic ctl_rst_n,
  input  logic strobe_div,
  input  logic strobe_rst_n,
  output logic ctl_clk_stopped
);
  localparam logic [3:0] STOP = 4'(STOP_CYCLES);

  // The toggle is ctl_clk/16. A locked ring runs ctl_clk at exactly four
  // strobe_div cycles, where a ctl_clk/2 toggle would alias to a constant.
  logic [3:0] divider;

  always_ff @(posedge ctl_clk or negedge ctl_rst_n) begin
    if (!ctl_rst_n) divider <= '0;
    else            divider <= divider + 4'd1;
  end

  logic toggle;
  logic toggle_last;
  logic [3:0] quiet;

  sync2 u_toggle_sync (
    .clk   (strobe_div),
    .rst_n (strobe_rst_n),
    .d     (divider[3]),
    .q     (toggle)
  );

  always_ff @(posedge strobe_div or negedge strobe_rst_n) begin
    if (!strobe_rst_n) begin
      toggle_last     <= 1'b0;
      quiet           <= '0;
      ctl_clk_stopped <= 1'b0;
    end else begin
      toggle_last <= toggle;
      if (toggle != toggle_last) quiet <= '0;
      else if (quiet < STOP)     quiet <= quiet + 4'd1;
      ctl_clk_stopped <= (toggle == toggle_last) && (quiet >= STOP - 4'd1);
    end
  end
endmodule
