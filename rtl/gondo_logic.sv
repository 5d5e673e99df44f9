// ----------------------------------------------------------------------------
// gondo_logic.sv : loop logic on the reference clock
// ----------------------------------------------------------------------------

module gondo_logic (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        div_q,

  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,

  output logic        power_down,
  output logic        dco_enable,
  output logic        bypass,
  output logic        div_reset,
  output logic [4:0]  coarse,
  output logic [10:0] fine,
  output logic [14:0] fine_segments,
  output logic [31:0] dither,
  output logic        tracking,
  output logic        locked,
  output logic        cal_failed
);

  // Controls
  logic            run;
  logic            stored_gain;
  logic            band_override;
  logic            fine_override;
  logic            track_only;
  logic [4:0]      coarse_preset;
  logic [7:0]      settle_cycles;
  logic [10:0]     fine_preset;
  logic [1:0]      norm_select;
  logic [11:0]     fraction_preset;
  logic [11:0]     gain;
  logic [15:0]     preset_gain;
  logic [15:0]     beta;
  logic [15:0]     bias_cycles;
  logic [15:0]     start_cycles;
  logic [15:0]     hold_cycles;
  logic [3:0][7:0] gear_table;

  // Sequence and calibration
  logic [3:0]      state;
  logic [1:0]      gear;
  logic            load;
  logic [22:0]     load_word;
  logic            filter_enable;
  logic            dither_enable;
  logic            tracking_gear;
  logic [1:0]      restarts;
  logic            slip_seen;
  logic            gain_load;
  logic [11:0]     gain_value;
  logic            preset_gain_load;
  logic [15:0]     preset_gain_value;
  logic [10:0]     last_band_count;
  logic [10:0]     last_preset_count;
  logic [10:0]     norm_difference;
  logic [10:0]     band_count;
  logic            slip;
  logic            window_pass;

  // Datapath
  logic [22:0]     kp;
  logic [22:0]     ki;
  logic [22:0]     integral;
  logic [11:0]     next_fraction;
  logic signed [17:0] proportional;
  logic [5:0]      dither_count;
  logic            early_captured;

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
    .clk               (ref_clk),
    .rst_n             (rst_n),
    .address           (reg_address),
    .write_data        (reg_write_data),
    .write             (reg_write),
    .read_data         (reg_read_data),
    .run               (run),
    .stored_gain       (stored_gain),
    .band_override     (band_override),
    .fine_override     (fine_override),
    .track_only        (track_only),
    .coarse_preset     (coarse_preset),
    .settle_cycles     (settle_cycles),
    .fine_preset       (fine_preset),
    .norm_select       (norm_select),
    .fraction_preset   (fraction_preset),
    .gain              (gain),
    .preset_gain       (preset_gain),
    .beta              (beta),
    .bias_cycles       (bias_cycles),
    .start_cycles      (start_cycles),
    .hold_cycles       (hold_cycles),
    .gear_table        (gear_table),
    .gain_load         (gain_load),
    .gain_value        (gain_value),
    .preset_gain_load  (preset_gain_load),
    .preset_gain_value (preset_gain_value),
    .state             (state),
    .gear              (gear),
    .tracking          (tracking),
    .locked            (locked),
    .cal_failed        (cal_failed),
    .restarts          (restarts),
    .slip_seen         (slip_seen),
    .coarse            (coarse),
    .integral          (integral),
    .band_count        (last_band_count),
    .preset_count      (last_preset_count),
    .norm_difference   (norm_difference)
  );

  gondo_sequencer sequencer (
    .clk               (ref_clk),
    .rst_n             (rst_n),
    .run               (run),
    .stored_gain       (stored_gain),
    .band_override     (band_override),
    .fine_override     (fine_override),
    .track_only        (track_only),
    .coarse_preset     (coarse_preset),
    .fine_preset       (fine_preset),
    .fraction_preset   (fraction_preset),
    .settle_cycles     (settle_cycles),
    .norm_select       (norm_select),
    .bias_cycles       (bias_cycles),
    .start_cycles      (start_cycles),
    .hold_cycles       (hold_cycles),
    .beta              (beta),
    .preset_gain       (preset_gain),
    .band_count        (band_count),
    .fine_integer      (integral[22:12]),
    .window_pass       (window_pass),
    .slip              (slip),
    .state             (state),
    .gear              (gear),
    .coarse            (coarse),
    .load              (load),
    .load_word         (load_word),
    .filter_enable     (filter_enable),
    .dither_enable     (dither_enable),
    .tracking_gear     (tracking_gear),
    .power_down        (power_down),
    .dco_enable        (dco_enable),
    .bypass            (bypass),
    .div_reset         (div_reset),
    .tracking          (tracking),
    .locked            (locked),
    .cal_failed        (cal_failed),
    .restarts          (restarts),
    .slip_seen         (slip_seen),
    .gain_load         (gain_load),
    .gain_value        (gain_value),
    .preset_gain_load  (preset_gain_load),
    .preset_gain_value (preset_gain_value),
    .last_band_count   (last_band_count),
    .last_preset_count (last_preset_count),
    .norm_difference   (norm_difference)
  );

  // Frequency and slip sensing
  gondo_band_counter #(.WIDTH(11)) band_counter (
    .div_clk (div_clk),
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .count   (band_count)
  );

  gondo_slip_detector slip_detector (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .div_q     (div_q),
    .div_reset (div_reset),
    .enable    (filter_enable),
    .slip      (slip)
  );

  gondo_balance_window balance (
    .clk            (ref_clk),
    .rst_n          (rst_n),
    .clear          (!filter_enable),
    .decision_valid (filter_enable),
    .early          (early_captured),
    .slip           (slip),
    .long_window    (tracking_gear),
    .pass           (window_pass)
  );

  // Loop filter
  gondo_gear_gains gains (
    .gain       (gain),
    .gear_table (gear_table),
    .gear       (gear),
    .tracking   (tracking_gear),
    .kp         (kp),
    .ki         (ki)
  );

  gondo_pi_filter #(.CODE_BITS(11), .FRAC_BITS(12), .STEP_BITS(18)) filter (
    .clk           (ref_clk),
    .rst_n         (rst_n),
    .load          (load),
    .preset        (load_word),
    .enable        (filter_enable),
    .early         (early_captured),
    .kp            (kp),
    .ki            (ki),
    .integral      (integral),
    .fine          (fine),
    .next_fraction (next_fraction),
    .proportional  (proportional)
  );

  gondo_sigma_delta #(.FRAC_BITS(12), .STEP_BITS(18), .UNITS(32)) modulator (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .enable       (dither_enable),
    .fraction     (next_fraction),
    .proportional (proportional),
    .units_on     (dither_count)
  );

  // Fine bits 7 to 10 drive 128-LSB segments, so a carry toggles one of them
  gondo_thermometer #(.COUNT_BITS(4), .UNITS(15)) fine_decoder (
    .count (fine[10:7]),
    .units (fine_segments)
  );

  gondo_thermometer #(.COUNT_BITS(6), .UNITS(32)) dither_decoder (
    .count (dither_count),
    .units (dither)
  );

endmodule
