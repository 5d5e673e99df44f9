// ----------------------------------------------------------------------------
// gondo_sigma_delta.sv : first-order sigma-delta to the dither bank
// ----------------------------------------------------------------------------

module gondo_sigma_delta #(
  parameter int FRAC_BITS = 12,
  parameter int STEP_BITS = 18,
  parameter int UNITS     = 32
) (
  input  logic                               clk,
  input  logic                               rst_n,
  input  logic                               enable,
  input  logic [FRAC_BITS-1:0]               fraction,      // next integral word below the LSB
  input  logic signed [STEP_BITS-1:0]        proportional,
  output logic [$clog2(UNITS+1)-1:0]         units_on       // centred at UNITS/2
);

  localparam int SUM_BITS   = STEP_BITS + 1;
  localparam int CARRY_BITS = SUM_BITS - FRAC_BITS;
  localparam int COUNT_BITS = $clog2(UNITS + 1);
  localparam int TOTAL_BITS = CARRY_BITS + 1;
  localparam int CENTRE     = UNITS / 2;

  logic [FRAC_BITS-1:0]          residue;
  logic signed [SUM_BITS-1:0]    sum;
  logic signed [CARRY_BITS-1:0]  carry;
  logic signed [TOTAL_BITS-1:0]  count;

  // Whole LSBs go to the bank, the residue is kept
  assign sum   = $signed({{(SUM_BITS-FRAC_BITS){1'b0}}, residue})
               + $signed({{(SUM_BITS-FRAC_BITS){1'b0}}, fraction})
               + SUM_BITS'(proportional);
  assign carry = sum[SUM_BITS-1:FRAC_BITS];
  assign count = TOTAL_BITS'(CENTRE) + TOTAL_BITS'(carry);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue  <= '0;
      units_on <= COUNT_BITS'(CENTRE);
    end else if (!enable) begin
      residue  <= '0;
      units_on <= COUNT_BITS'(CENTRE);
    end else begin
      residue  <= sum[FRAC_BITS-1:0];
      if (count < 0)
        units_on <= '0;
      else if (count > TOTAL_BITS'(UNITS))
        units_on <= COUNT_BITS'(UNITS);
      else
        units_on <= count[COUNT_BITS-1:0];
    end
  end

endmodule
