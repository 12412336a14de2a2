// =============================================================================
// dbi_enc.sv -- DBI-dc encoder for one byte lane
// =============================================================================
module dbi_enc (
  input  logic [7:0][15:0] data,
  output logic [8:0][15:0] lines
);
  function automatic logic invert_byte(input logic [7:0] value);
    logic [3:0] zeros;
    zeros = '0;
    for (int k = 0; k < 8; k++) zeros = zeros + {3'b000, ~value[k]};
    return zeros > 4'd4;
  endfunction

  for (genvar k = 0; k < 16; k++) begin : g_bit
    logic [7:0] value;
    logic       invert;

    for (genvar pin = 0; pin < 8; pin++) begin : g_pin
      assign value[pin]    = data[pin][k];
      assign lines[pin][k] = data[pin][k] ^ invert;
    end
    assign invert      = invert_byte(value);
    assign lines[8][k] = ~invert;
  end
endmodule
