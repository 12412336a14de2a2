// =============================================================================
// prbs7_chk.sv -- self-synchronising PRBS7 checker for one pin
// =============================================================================
module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        clear,
  output logic [4:0]  word_errors
);
  // Each bit is predicted from the received bits seven and six before it.
  // A word of sixteen zeros never occurs in PRBS7 and counts as an error,
  // so that a pin stuck low cannot pass.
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

  function automatic logic [4:0] count_ones(input logic [15:0] bits);
    logic [4:0] count;
    count = '0;
    for (int k = 0; k < 16; k++) count = count + {4'b0000, bits[k]};
    return count;
  endfunction

  logic [6:0]  history;
  logic [6:0]  history_next;
  logic [15:0] wrong;

  assign {history_next, wrong} = check_word(history, word);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      word_errors <= '0;
    end else begin
      history     <= history_next;
      word_errors <= clear ? 5'd0 : count_ones(wrong) + {4'b0000, word == '0};
    end
  end
endmodule
