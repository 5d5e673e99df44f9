// ----------------------------------------------------------------------------
// gondo_logic.sv : loop logic on the reference clock
// ----------------------------------------------------------------------------

module gondo_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,

  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,

  output logic        power_down,
  output logic        dco_enable,
  output logic        bypass,
  output logic [4:0]  coarse,
  output logic [10:0] fine,
  output logic [31:0] dither,
  output logic        tracking
);

  logic        run;
  logic        track_enable;
  logic        keep_bypass;
  logic [4:0]  coarse_preset;
  logic [10:0] fine_preset;
  logic [11:0] fraction_preset;
  logic [10:0] fine_start;
  logic [11:0] kp;
  logic [11:0] ki;
  logic [15:0] bias_cycles;
  logic [15:0] hold_cycles;
  logic [2:0]  state;
  logic        preset_load;
  logic        dither_enable;
  logic        filter_enable;
  logic [22:0] integral;
  logic [11:0] next_fraction;
  logic signed [13:0] proportional;
  logic [5:0]  dither_count;
  logic        early_captured;

  // Decision capture
  // The sampler launches early on the rising edge and settles well inside
  // half a period, so one falling-edge flop replaces a synchroniser.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      early_captured <= 1'b0;
    else
      early_captured <= early;
  end

  gondo_regs registers (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .address         (reg_address),
    .write_data      (reg_write_data),
    .write           (reg_write),
    .read_data       (reg_read_data),
    .run             (run),
    .track_enable    (track_enable),
    .keep_bypass     (keep_bypass),
    .power_down      (power_down),
    .coarse_preset   (coarse_preset),
    .fine_preset     (fine_preset),
    .fraction_preset (fraction_preset),
    .fine_start      (fine_start),
    .kp              (kp),
    .ki              (ki),
    .bias_cycles     (bias_cycles),
    .hold_cycles     (hold_cycles),
    .state           (state),
    .integral        (integral)
  );

  gondo_sequencer sequencer (
    .clk           (ref_clk),
    .rst_n         (rst_n),
    .run           (run),
    .track_enable  (track_enable),
    .keep_bypass   (keep_bypass),
    .bias_cycles   (bias_cycles),
    .hold_cycles   (hold_cycles),
    .state         (state),
    .dco_enable    (dco_enable),
    .bypass        (bypass),
    .preset_load   (preset_load),
    .dither_enable (dither_enable),
    .filter_enable (filter_enable)
  );

  gondo_pi_filter #(.CODE_BITS(11), .FRAC_BITS(12)) filter (
    .clk           (ref_clk),
    .rst_n         (rst_n),
    .load          (preset_load),
    .preset        ({fine_preset, fraction_preset}),
    .enable        (filter_enable),
    .early         (early_captured),
    .kp            (kp),
    .ki            (ki),
    .integral      (integral),
    .next_fraction (next_fraction),
    .proportional  (proportional)
  );

  gondo_sigma_delta #(.FRAC_BITS(12), .UNITS(32)) modulator (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .enable       (dither_enable),
    .fraction     (next_fraction),
    .proportional (proportional),
    .units_on     (dither_count)
  );

  // Bank codes
  assign fine     = dither_enable ? integral[22:12] : fine_start;
  assign coarse   = coarse_preset;
  assign tracking = filter_enable;

  gondo_thermometer #(.COUNT_BITS(6), .UNITS(32)) dither_decoder (
    .count (dither_count),
    .units (dither)
  );

endmodule
