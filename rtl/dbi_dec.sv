// =============================================================================
// dbi_dec.sv -- DBI-dc decoder for one byte lane
// =============================================================================
module dbi_dec (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [8:0][15:0] lines,
  output logic [7:0][15:0] data
);
  logic [7:0][15:0] decoded;

  for (genvar pin = 0; pin < 8; pin++) begin : g_pin
    assign decoded[pin] = lines[pin] ^ ~lines[8];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) data <= '0;
    else        data <= decoded;
  end
endmodule
