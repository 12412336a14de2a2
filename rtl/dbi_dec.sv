// =============================================================================
// dbi_dec.sv -- DBI-dc decoder for one byte lane
// =============================================================================
module dbi_dec (
  input  logic [8:0][15:0] lines,
  output logic [7:0][15:0] data
);
  for (genvar pin = 0; pin < 8; pin++) begin : g_pin
    assign data[pin] = lines[pin] ^ ~lines[8];
  end
endmodule
