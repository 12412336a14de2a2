// =============================================================================
// rx_gearbox.sv -- 2:1 demux gearbox with bit slip
// =============================================================================
module rx_gearbox #(
  parameter int          PINS       = 9,
  parameter logic [15:0] ALIGN_WORD = 16'hC5A3,
  parameter int          ALIGN_RUN  = 4
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [PINS-1:0][7:0]  group,
  input  logic [3:0]            slip,
  output logic [PINS-1:0][15:0] word,
  output logic                  align_seen
);
  localparam logic [2:0] RUN_FULL = 3'(ALIGN_RUN);

  logic [PINS-1:0][7:0]  older;
  logic [PINS-1:0][15:0] current;
  logic [PINS-1:0][15:0] previous;
  logic [PINS-1:0][15:0] shifted;
  logic [PINS-1:0]       pin_match;
  logic [2:0]            match_run;

  // The older group is taken on the falling edge, where the demux holds it,
  // and both halves are taken again on the rising edge, so the slip has a
  // whole word_clk cycle. These stages refill from the demux within two
  // words and need no reset.
  always_ff @(negedge clk) older <= group;

  for (genvar pin = 0; pin < PINS; pin++) begin : g_pin
    always_ff @(posedge clk) current[pin] <= {group[pin], older[pin]};

    assign shifted[pin]   = 16'({current[pin], previous[pin]} >> slip);
    assign pin_match[pin] = (word[pin] == ALIGN_WORD);
  end

  always_ff @(posedge clk) previous <= current;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) word <= '0;
    else        word <= shifted;
  end

  // alignment word on every pin, ALIGN_RUN words running
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      match_run  <= '0;
      align_seen <= 1'b0;
    end else begin
      if (!(&pin_match))             match_run <= '0;
      else if (match_run < RUN_FULL) match_run <= match_run + 3'd1;
      align_seen <= (&pin_match) && (match_run >= RUN_FULL - 3'd1);
    end
  end
endmodule
