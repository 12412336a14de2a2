// =============================================================================
// prbs7_gen.sv -- PRBS7 generator, sixteen bits a word
// =============================================================================
module prbs7_gen #(
  parameter logic [6:0] SEED = 7'h55
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);
  // history bit 0 is the newest bit, bit 6 the one sent seven bits ago
  function automatic logic [22:0] next_word(input logic [6:0] history);
    logic [6:0]  state;
    logic [15:0] bits;
    state = history;
    for (int k = 0; k < 16; k++) begin
      bits[k] = state[6] ^ state[5];
      state   = {state[5:0], bits[k]};
    end
    return {state, bits};
  endfunction

  // the history sixteen bits before `history`
  function automatic logic [6:0] earlier_history(input logic [6:0] history);
    logic [6:0] state;
    state = history;
    for (int k = 0; k < 16; k++) state = {state[0] ^ state[6], state[6:1]};
    return state;
  endfunction

  // The word is decoded from the history without a register of its own, so
  // the history starts one word back to send SEED's word after the first edge.
  localparam logic [6:0] RESET_HISTORY = earlier_history(SEED);

  logic [6:0] history;
  logic [6:0] history_next;

  assign {history_next, word} = next_word(history);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) history <= RESET_HISTORY;
    else        history <= history_next;
  end
endmodule
