// ----------------------------------------------------------------------------
// gondo_pi_filter.sv : proportional-integral loop filter on decisions
// ----------------------------------------------------------------------------

module gondo_pi_filter #(
  parameter int CODE_BITS = 11,
  parameter int FRAC_BITS = 12
) (
  input  logic                             clk,
  input  logic                             rst_n,
  input  logic                             load,        // preset the integral word
  input  logic [CODE_BITS+FRAC_BITS-1:0]   preset,
  input  logic                             enable,      // update on each decision
  input  logic                             early,
  input  logic [FRAC_BITS-1:0]             kp,          // proportional step, LSB / 2^FRAC_BITS
  input  logic [FRAC_BITS-1:0]             ki,          // integral step, LSB / 2^FRAC_BITS
  output logic [CODE_BITS+FRAC_BITS-1:0]   integral,
  output logic [FRAC_BITS-1:0]             next_fraction,
  output logic signed [FRAC_BITS+1:0]      proportional
);

  localparam int WORD_BITS = CODE_BITS + FRAC_BITS;
  localparam logic [WORD_BITS-1:0] WORD_MAX = '1;

  logic [WORD_BITS-1:0] integral_next;
  logic [WORD_BITS:0]   raised;
  logic [WORD_BITS:0]   lowered;

  assign raised  = {1'b0, integral} + {{(CODE_BITS+1){1'b0}}, ki};
  assign lowered = {1'b0, integral} - {{(CODE_BITS+1){1'b0}}, ki};

  // Early means the DCO runs fast, so the code rises to add capacitance
  always_comb begin
    if (load) begin
      integral_next = preset;
      proportional  = '0;
    end else if (enable && early) begin
      integral_next = raised[WORD_BITS] ? WORD_MAX : raised[WORD_BITS-1:0];
      proportional  = $signed({2'b00, kp});
    end else if (enable) begin
      integral_next = lowered[WORD_BITS] ? '0 : lowered[WORD_BITS-1:0];
      proportional  = -$signed({2'b00, kp});
    end else begin
      integral_next = integral;
      proportional  = '0;
    end
  end

  assign next_fraction = integral_next[FRAC_BITS-1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integral <= '0;
    else
      integral <= integral_next;
  end

endmodule
