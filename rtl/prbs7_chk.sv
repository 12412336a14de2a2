// =============================================================================
// prbs7_chk.sv -- self-synchronising PRBS7 checker for one pin
// =============================================================================
module prbs7_chk (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [15:0]     word,
  input  logic            clear,
  output logic [1:0][3:0] half_errors
);
  // Each bit is predicted from the received bits seven and six before it.
  // A word of sixteen zeros never occurs in PRBS7 and counts as at least
  // one error, so that a pin stuck low cannot pass.
  function automatic logic [22:0] check_word(input logic [6:0] history, input logic [15:0] bits);
    logic [6:0]  state;
    logic [15:0] wrong;
    state = history;
    for (int k = 0; k < 16; k++) begin
      wrong[k] = bits[k] ^ state[6] ^ state[5];
      state    = {state[5:0], bits[k]};
    end
    return {state, wrong};
  endfunction

  function automatic logic [3:0] count_ones(input logic [7:0] bits);
    logic [3:0] count;
    count = '0;
    for (int k = 0; k < 8; k++) count = count + {3'b000, bits[k]};
    return count;
  endfunction

  logic [6:0]  history;
  logic [6:0]  history_next;
  logic [15:0] wrong;

  assign {history_next, wrong} = check_word(history, word);

  // Each half of the word is counted apart and the two are added with the
  // lane's total, which keeps the count short of one word_clk period. A zero
  // word sets bit 0 of the low count instead of adding one, for the same
  // reason.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      half_errors <= '0;
    end else begin
      history        <= history_next;
      half_errors[0] <= clear ? 4'd0 : count_ones(wrong[7:0]) | {3'b000, word == '0};
      half_errors[1] <= clear ? 4'd0 : count_ones(wrong[15:8]);
    end
  end
endmodule
