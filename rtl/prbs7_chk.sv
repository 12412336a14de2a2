// =============================================================================
// prbs7_chk.sv -- self-synchronising PRBS7 checker for one pin
// =============================================================================
module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        clear,
  output logic [15:0] errors
);
  // Each bit is predicted from the received bits seven and six before it.
  // A word of sixteen zeros never occurs in PRBS7 and counts as an error,
  // so that a pin stuck low cannot pass.
  function automatic logic [11:0] check_word(input logic [6:0] history, input logic [15:0] bits);
    logic [6:0] state;
    logic [4:0] count;
    state = history;
    count = '0;
    for (int k = 0; k < 16; k++) begin
      count = count + {4'b0000, bits[k] ^ state[6] ^ state[5]};
      state = {state[5:0], bits[k]};
    end
    if (bits == '0) count = count + 5'd1;
    return {state, count};
  endfunction

  logic [6:0]  history;
  logic [6:0]  history_next;
  logic [4:0]  word_errors;
  logic [16:0] total;

  assign {history_next, word_errors} = check_word(history, word);
  assign total = {1'b0, errors} + {12'd0, word_errors};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      errors  <= '0;
    end else begin
      history <= history_next;
      if (clear)          errors <= '0;
      else if (total[16]) errors <= '1;
      else                errors <= total[15:0];
    end
  end
endmodule
