// ----------------------------------------------------------------------------
// gondo_arithmetic.sv : serial divider and accumulator for calibration
// ----------------------------------------------------------------------------

module gondo_arithmetic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        divide,
  input  logic        accumulate,
  input  logic [20:0] dividend,
  input  logic [15:0] operand,          // addend, or divisor in [9:0]
  output logic [20:0] result            // quotient, or sum in [16:0]
);

  logic [30:0] work;
  logic [10:0] trial;
  logic        fits;
  logic [16:0] sum;

  // Restoring division step: remainder in [30:21], dividend and quotient below
  assign trial = {work[30:21], work[20]};
  assign fits  = trial >= {1'b0, operand[9:0]};

  // Accumulation; bit 16 is the overflow
  assign sum = {1'b0, work[15:0]} + {1'b0, operand};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      work <= '0;
    end else if (load) begin
      work <= {10'd0, dividend};
    end else if (divide) begin
      if (fits)
        work <= {10'(trial - {1'b0, operand[9:0]}), work[19:0], 1'b1};
      else
        work <= {trial[9:0], work[19:0], 1'b0};
    end else if (accumulate) begin
      work[16:0] <= sum;
    end
  end

  assign result = work[20:0];

endmodule
