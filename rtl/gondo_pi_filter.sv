// ----------------------------------------------------------------------------
// gondo_pi_filter.sv : proportional-integral loop filter on decisions
// ----------------------------------------------------------------------------

module gondo_pi_filter #(
  parameter int CODE_BITS = 11,
  parameter int FRAC_BITS = 12,
  parameter int STEP_BITS = 18,          // signed step into the sigma-delta
  parameter int SPLIT_LSB = 15           // steps from here on move the fine code
) (
  input  logic                             clk,
  input  logic                             rst_n,
  input  logic                             load,        // preset the integral word
  input  logic [CODE_BITS+FRAC_BITS-1:0]   preset,
  input  logic                             enable,      // update on each decision
  input  logic                             early,
  input  logic [CODE_BITS+FRAC_BITS-1:0]   kp,          // proportional step, LSB / 2^FRAC_BITS
  input  logic [CODE_BITS+FRAC_BITS-1:0]   ki,          // integral step, LSB / 2^FRAC_BITS
  output logic [CODE_BITS+FRAC_BITS-1:0]   integral,
  output logic [CODE_BITS-1:0]             fine,
  output logic [FRAC_BITS-1:0]             next_fraction,
  output logic signed [STEP_BITS-1:0]      proportional
);

  localparam int WORD_BITS = CODE_BITS + FRAC_BITS;
  localparam logic [WORD_BITS-1:0] WORD_MAX = '1;
  localparam logic [CODE_BITS-1:0] CODE_MAX = '1;

  logic [WORD_BITS-1:0]       integral_next;
  logic [WORD_BITS:0]         moved;
  logic                       split;
  logic [STEP_BITS-2:0]       step_fraction;
  logic signed [CODE_BITS:0]  step_code;
  logic signed [CODE_BITS+1:0] fine_sum;

  // One adder for both directions: a late decision adds the complement of
  // ki plus one, so the top bit is the carry when raising and the inverted
  // borrow when lowering.
  assign moved = {1'b0, integral} + {1'b0, early ? ki : ~ki} + {{WORD_BITS{1'b0}}, !early};

  // A step wider than the dither bank would clip in the sigma-delta, so its
  // whole LSBs go to the fine code and only its fraction is dithered.
  assign split         = kp[WORD_BITS-1:FRAC_BITS] >= CODE_BITS'(SPLIT_LSB);
  assign step_fraction = split ? (STEP_BITS-1)'(kp[FRAC_BITS-1:0]) : kp[STEP_BITS-2:0];

  // Early means the DCO runs fast, so the code rises to add capacitance
  always_comb begin
    step_code = '0;
    if (load) begin
      integral_next = preset;
      proportional  = '0;
    end else if (enable && early) begin
      integral_next = moved[WORD_BITS] ? WORD_MAX : moved[WORD_BITS-1:0];
      proportional  = $signed({1'b0, step_fraction});
      if (split)
        step_code = $signed({1'b0, kp[WORD_BITS-1:FRAC_BITS]});
    end else if (enable) begin
      integral_next = moved[WORD_BITS] ? moved[WORD_BITS-1:0] : '0;
      proportional  = -$signed({1'b0, step_fraction});
      if (split)
        step_code = -$signed({1'b0, kp[WORD_BITS-1:FRAC_BITS]});
    end else begin
      integral_next = integral;
      proportional  = '0;
    end
  end

  assign next_fraction = integral_next[FRAC_BITS-1:0];
  assign fine_sum      = $signed({2'b00, integral_next[WORD_BITS-1:FRAC_BITS]})
                       + (CODE_BITS+2)'(step_code);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= '0;
      fine     <= '0;
    end else begin
      integral <= integral_next;
      if (fine_sum < 0)
        fine <= '0;
      else if (fine_sum > $signed({2'b00, CODE_MAX}))
        fine <= CODE_MAX;
      else
        fine <= fine_sum[CODE_BITS-1:0];
    end
  end

endmodule
