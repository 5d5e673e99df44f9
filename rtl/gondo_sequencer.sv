// ----------------------------------------------------------------------------
// gondo_sequencer.sv : start-up, calibration, gears, lock and restarts
// ----------------------------------------------------------------------------

module gondo_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  // Controls
  input  logic        run,
  input  logic        stored_gain,
  input  logic        band_override,
  input  logic        fine_override,
  input  logic        track_only,
  input  logic [4:0]  coarse_preset,
  input  logic [10:0] fine_preset,
  input  logic [11:0] fraction_preset,
  input  logic [7:0]  settle_cycles,
  input  logic [1:0]  norm_select,
  input  logic [15:0] bias_cycles,
  input  logic [15:0] start_cycles,
  input  logic [15:0] hold_cycles,
  input  logic [15:0] beta,
  input  logic [15:0] preset_gain,

  // Loop
  input  logic [10:0] band_count,
  input  logic [10:0] fine_integer,
  input  logic        window_pass,
  input  logic        slip,

  // Sequence
  output logic [3:0]  state,
  output logic [1:0]  gear,
  output logic [4:0]  coarse,
  output logic        load,
  output logic [22:0] load_word,
  output logic        filter_enable,
  output logic        dither_enable,
  output logic        tracking_gear,

  // Analog controls and status
  output logic        power_down,
  output logic        dco_enable,
  output logic        bypass,
  output logic        div_reset,
  output logic        tracking,
  output logic        locked,
  output logic        cal_failed,
  output logic [1:0]  restarts,
  output logic        slip_seen,

  // Calibration results
  output logic        gain_load,
  output logic [11:0] gain_value,
  output logic        preset_gain_load,
  output logic [15:0] preset_gain_value,
  output logic [10:0] last_band_count,
  output logic [10:0] last_preset_count,
  output logic [10:0] norm_difference
);

  // State codes
  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] BIAS      = 4'd1;
  localparam logic [3:0] START     = 4'd2;
  localparam logic [3:0] SEARCH    = 4'd3;
  localparam logic [3:0] PRESET    = 4'd4;
  localparam logic [3:0] NORMALISE = 4'd5;
  localparam logic [3:0] RESTART   = 4'd6;
  localparam logic [3:0] HOLD      = 4'd7;
  localparam logic [3:0] ACQUIRE   = 4'd8;
  localparam logic [3:0] TRACK     = 4'd9;
  localparam logic [3:0] FAILED    = 4'd10;

  // Phases of a calibration state
  localparam logic [2:0] SETTLE        = 3'd0;
  localparam logic [2:0] COUNT         = 3'd1;
  localparam logic [2:0] CHECK         = 3'd2;
  localparam logic [2:0] DIVIDE_GAIN   = 3'd3;
  localparam logic [2:0] DIVIDE_PRESET = 3'd4;
  localparam logic [2:0] MULTIPLY      = 3'd5;

  localparam logic [22:0] WORD_CENTRE = {11'd1024, 12'd0};
  localparam logic [22:0] WORD_LOW    = {11'd256, 12'd0};
  localparam logic [22:0] WORD_HIGH   = {11'd1792, 12'd0};
  localparam logic [15:0] HOLD_FOREVER = 16'hffff;

  logic [3:0]  current;
  logic [3:0]  next;
  logic [2:0]  phase;
  logic [2:0]  phase_next;
  logic [15:0] timer;
  logic [15:0] target;
  logic        timer_done;
  logic [10:0] snapshot;
  logic [10:0] measured;
  logic [2:0]  step;
  logic [2:0]  step_next;
  logic [4:0]  band;
  logic [4:0]  band_next;
  logic        point;
  logic        point_next;
  logic        restepped;
  logic        restepped_next;
  logic [1:0]  gear_next;
  logic        locked_next;
  logic [1:0]  restarts_next;
  logic        near_end;

  // Stage order: search, normalisation, preset, restart
  logic [3:0]  after_start;
  logic [3:0]  after_search;
  logic [3:0]  after_normalise;
  logic [3:0]  after_restart;

  assign after_normalise = fine_override ? RESTART : PRESET;
  assign after_search    = stored_gain ? after_normalise : NORMALISE;
  assign after_start     = band_override ? after_search : SEARCH;
  assign after_restart   = hold_cycles != 16'd0 ? HOLD : (track_only ? TRACK : ACQUIRE);

  // Arithmetic
  // A division takes 21 steps, one a cycle, and its quotient is read in
  // the cycle after the last.
  localparam logic [15:0] DIVIDE_CYCLES = 16'd22;

  logic        arithmetic_load;
  logic        divide;
  logic        accumulate;
  logic [20:0] dividend;
  logic [15:0] operand;
  logic [20:0] result;

  gondo_arithmetic arithmetic (
    .clk        (clk),
    .rst_n      (rst_n),
    .load       (arithmetic_load),
    .divide     (divide),
    .accumulate (accumulate),
    .dividend   (dividend),
    .operand    (operand),
    .result     (result)
  );

  // Preset from the 1024-cycle count
  logic        preset_fast;
  logic [10:0] preset_offset;
  logic [22:0] preset_word;
  logic        preset_in_range;
  logic        preset_middle;

  assign preset_fast     = last_preset_count[10];
  assign preset_offset   = preset_fast ? {1'b0, last_preset_count[9:0]}
                                       : 11'd1024 - {1'b0, last_preset_count[9:0]};
  assign preset_in_range = !result[16];
  assign preset_word     = preset_fast ? WORD_CENTRE + {1'b0, result[15:0], 6'd0}
                                       : WORD_CENTRE - {1'b0, result[15:0], 6'd0};
  assign preset_middle   = preset_in_range && preset_word[22] != preset_word[21];

  // Normalisation
  // With N = 2048 << norm_select counted cycles, GAIN = BETA N / (1024 d)
  // and PRESET_GAIN = 96 N / d, where 196608 is 96 x 2048.
  logic [10:0] difference_next;
  logic [20:0] gain_dividend;
  logic [20:0] preset_gain_dividend;

  assign difference_next      = norm_difference - measured;
  assign gain_dividend        = 21'({beta, 1'b0}) << norm_select;
  assign preset_gain_dividend = 21'd196608 << norm_select;
  assign gain_value           = |result[20:12] ? 12'hfff : result[11:0];
  assign preset_gain_value    = |result[20:16] ? 16'hffff : result[15:0];

  // Timer
  always_comb begin
    case (current)
      BIAS:    target = bias_cycles;
      START:   target = start_cycles;
      RESTART: target = 16'd2;
      HOLD:    target = hold_cycles;
      default: begin
        if (phase == SETTLE)
          target = {8'd0, settle_cycles};
        else if (current == SEARCH)
          target = 16'd128;
        else if (current == PRESET)
          target = 16'd1024;
        else
          target = 16'd2048 << norm_select;
      end
    endcase
  end

  assign timer_done = timer >= target;
  assign measured   = band_count - snapshot;
  assign near_end   = fine_integer < 11'd32 || fine_integer > 11'd2015;

  // Next state
  always_comb begin
    next             = current;
    phase_next       = phase;
    step_next        = step;
    band_next        = band;
    point_next       = point;
    restepped_next   = restepped;
    gear_next        = gear;
    locked_next      = locked;
    restarts_next    = restarts;
    arithmetic_load  = 1'b0;
    divide           = 1'b0;
    accumulate       = 1'b0;
    dividend         = gain_dividend;
    operand          = {6'd0, norm_difference[9:0]};
    gain_load        = 1'b0;
    preset_gain_load = 1'b0;

    case (current)
      IDLE: begin
        next           = BIAS;
        band_next      = 5'd16;
        step_next      = 3'd4;
        point_next     = 1'b0;
        restepped_next = 1'b0;
        gear_next      = 2'd0;
        locked_next    = 1'b0;
        restarts_next  = 2'd0;
      end

      BIAS:
        if (timer_done)
          next = START;

      START:
        if (timer_done)
          next = after_start;

      // Binary band search, one coarse bit a step
      // A higher band adds capacitance, so a bit stays set only while the
      // DCO still counts fast (above 128) with it.
      SEARCH: begin
        if (phase == SETTLE && timer_done) begin
          phase_next = COUNT;
        end else if (phase == COUNT && timer_done) begin
          if (measured <= 11'd128)
            band_next[step] = 1'b0;
          if (step == 3'd0) begin
            next       = after_search;
            phase_next = SETTLE;
          end else begin
            step_next              = step - 3'd1;
            band_next[step - 1'b1] = 1'b1;
            phase_next             = SETTLE;
          end
        end
      end

      // Counts at fine 256 and 1792, then the two gains
      NORMALISE: begin
        case (phase)
          SETTLE:
            if (timer_done)
              phase_next = COUNT;
          COUNT:
            if (timer_done) begin
              point_next = 1'b1;
              phase_next = point ? CHECK : SETTLE;
            end
          CHECK: begin
            if (norm_difference[10] || norm_difference == '0) begin
              next = FAILED;
            end else begin
              arithmetic_load = 1'b1;
              phase_next      = DIVIDE_GAIN;
            end
          end
          DIVIDE_GAIN:
            if (timer == DIVIDE_CYCLES) begin
              gain_load       = 1'b1;
              arithmetic_load = 1'b1;
              dividend        = preset_gain_dividend;
              phase_next      = DIVIDE_PRESET;
            end else begin
              divide = 1'b1;
            end
          DIVIDE_PRESET:
            if (timer == DIVIDE_CYCLES) begin
              preset_gain_load = 1'b1;
              next             = after_normalise;
              phase_next       = SETTLE;
            end else begin
              divide = 1'b1;
            end
          default:
            phase_next = SETTLE;
        endcase
      end

      // 1024-cycle count at fine 1024, then one band step if off centre
      PRESET: begin
        dividend = '0;
        operand  = preset_gain;
        case (phase)
          SETTLE:
            if (timer_done)
              phase_next = COUNT;
          COUNT:
            if (timer_done)
              phase_next = CHECK;
          CHECK: begin
            arithmetic_load = 1'b1;
            phase_next      = MULTIPLY;
          end

          // The offset is the sum of as many preset gains as the count is
          // off, cut short once it leaves the fine range.
          MULTIPLY:
            if (timer <= {5'd0, preset_offset} && preset_in_range) begin
              accumulate = 1'b1;
            end else begin
              phase_next = SETTLE;
              if (!preset_middle && !restepped && !band_override
                  && (preset_fast ? band != 5'd31 : band != 5'd0)) begin
                restepped_next = 1'b1;
                band_next      = preset_fast ? band + 5'd1 : band - 5'd1;
              end else if (!preset_in_range) begin
                next = FAILED;
              end else begin
                next = RESTART;
              end
            end
          default:
            phase_next = SETTLE;
        endcase
      end

      RESTART:
        if (timer_done)
          next = after_restart;

      HOLD:
        if (hold_cycles != HOLD_FOREVER && timer_done)
          next = track_only ? TRACK : ACQUIRE;

      ACQUIRE:
        if (!near_end && window_pass) begin
          if (gear == 2'd3)
            next = TRACK;
          else
            gear_next = gear + 2'd1;
        end

      TRACK:
        if (!slip && !near_end && window_pass) begin
          locked_next   = 1'b1;
          restarts_next = 2'd0;
        end

      default: ;
    endcase

    // Loss of lock
    if ((current == ACQUIRE && near_end) || (current == TRACK && (slip || near_end))) begin
      locked_next = 1'b0;
      gear_next   = 2'd0;
      phase_next  = SETTLE;
      if (restarts == 2'd3) begin
        next = FAILED;
      end else begin
        next           = after_start;
        restarts_next  = restarts + 2'd1;
        band_next      = 5'd16;
        step_next      = 3'd4;
        point_next     = 1'b0;
        restepped_next = 1'b0;
      end
    end

    if (!run) begin
      next        = IDLE;
      phase_next  = SETTLE;
      locked_next = 1'b0;
    end
  end

  // Integral presets. While HOLD lasts with the fine override, the code
  // follows the FINE and FRACTION registers, so that the open-loop code can
  // be stepped without a restart (the filter is off in HOLD).
  logic hold_follows;

  assign hold_follows = current == HOLD && next == HOLD && fine_override;

  always_comb begin
    case (next)
      NORMALISE: load_word = point_next ? WORD_HIGH : WORD_LOW;
      RESTART:   load_word = fine_override ? {fine_preset, fraction_preset} : preset_word;
      BIAS:      load_word = fine_override ? {fine_preset, fraction_preset} : WORD_CENTRE;
      HOLD:      load_word = {fine_preset, fraction_preset};
      default:   load_word = WORD_CENTRE;
    endcase
  end

  assign load = (next != current
                 && (next == BIAS || next == SEARCH || next == NORMALISE
                     || next == PRESET || next == RESTART))
              || (current == NORMALISE && point_next != point)
              || hold_follows;

  // Registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current           <= IDLE;
      phase             <= SETTLE;
      timer             <= 16'd1;
      snapshot          <= '0;
      step              <= 3'd4;
      band              <= 5'd16;
      point             <= 1'b0;
      restepped         <= 1'b0;
      gear              <= 2'd0;
      locked            <= 1'b0;
      restarts          <= 2'd0;
      slip_seen         <= 1'b0;
      last_band_count   <= '0;
      last_preset_count <= '0;
      norm_difference   <= '0;
      power_down        <= 1'b1;
      dco_enable        <= 1'b0;
      bypass            <= 1'b0;
      div_reset         <= 1'b1;
      tracking          <= 1'b0;
      cal_failed        <= 1'b0;
    end else begin
      current   <= next;
      phase     <= phase_next;
      step      <= step_next;
      band      <= band_next;
      point     <= point_next;
      restepped <= restepped_next;
      gear      <= gear_next;
      locked    <= locked_next;
      restarts  <= restarts_next;

      if (next != current || phase_next != phase)
        timer <= 16'd1;
      else if (timer != 16'hffff)
        timer <= timer + 16'd1;

      if (phase == SETTLE && phase_next == COUNT)
        snapshot <= band_count;

      if (phase == COUNT && timer_done) begin
        case (current)
          SEARCH:    last_band_count   <= measured;
          PRESET:    last_preset_count <= measured;
          NORMALISE: norm_difference   <= point ? difference_next : measured;
          default:   ;
        endcase
      end

      if (current == IDLE)
        slip_seen <= 1'b0;
      else if (slip)
        slip_seen <= 1'b1;

      // Registered so that a state change cannot glitch the divider reset
      power_down <= next == IDLE;
      dco_enable <= next != IDLE && next != BIAS;
      // Bypassed through every count, so a band or fine step settles
      // through the switch in nanoseconds and not through the filter
      bypass     <= next == BIAS || next == START || next == SEARCH ||
                    next == NORMALISE || next == PRESET;
      div_reset  <= next == IDLE || next == BIAS || next == START || next == RESTART;
      tracking   <= next == TRACK;
      cal_failed <= next == FAILED;
    end
  end

  // Loop controls
  assign state         = current;
  assign coarse        = band_override ? coarse_preset : band;
  assign filter_enable = current == ACQUIRE || current == TRACK;
  assign dither_enable = current == HOLD || current == ACQUIRE || current == TRACK;
  assign tracking_gear = current == TRACK;

endmodule
