// ----------------------------------------------------------------------------
// gondo_thermometer.sv : binary count to unary enables
// ----------------------------------------------------------------------------

module gondo_thermometer #(
  parameter int COUNT_BITS = 6,
  parameter int UNITS      = 63
) (
  input  logic [COUNT_BITS-1:0] count,
  output logic [UNITS-1:0]      units
);

  always_comb begin
    for (int index = 0; index < UNITS; index++)
      units[index] = (COUNT_BITS+1)'(index) < {1'b0, count};
  end

endmodule
