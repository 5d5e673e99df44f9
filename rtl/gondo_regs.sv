// ----------------------------------------------------------------------------
// gondo_regs.sv : register block on the reference clock
// ----------------------------------------------------------------------------

module gondo_regs (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [3:0]      address,
  input  logic [15:0]     write_data,
  input  logic            write,
  output logic [15:0]     read_data,

  // Controls
  output logic            run,
  output logic            stored_gain,
  output logic            band_override,
  output logic            fine_override,
  output logic            track_only,
  output logic [4:0]      coarse_preset,
  output logic [7:0]      settle_cycles,
  output logic [10:0]     fine_preset,
  output logic [1:0]      norm_select,
  output logic [11:0]     fraction_preset,
  output logic [11:0]     gain,
  output logic [15:0]     preset_gain,
  output logic [15:0]     beta,
  output logic [15:0]     bias_cycles,
  output logic [15:0]     start_cycles,
  output logic [15:0]     hold_cycles,
  output logic [3:0][7:0] gear_table,

  // Calibration results
  input  logic            gain_load,
  input  logic [11:0]     gain_value,
  input  logic            preset_gain_load,
  input  logic [15:0]     preset_gain_value,

  // Status
  input  logic [3:0]      state,
  input  logic [1:0]      gear,
  input  logic            tracking,
  input  logic            locked,
  input  logic            cal_failed,
  input  logic [1:0]      restarts,
  input  logic            slip_seen,
  input  logic [4:0]      coarse,
  input  logic [22:0]     integral,
  input  logic [10:0]     band_count,
  input  logic [10:0]     preset_count,
  input  logic [10:0]     norm_difference
);

  // Register map
  localparam logic [3:0] CONTROL      = 4'd0;
  localparam logic [3:0] COARSE       = 4'd1;
  localparam logic [3:0] FINE         = 4'd2;
  localparam logic [3:0] FRACTION     = 4'd3;
  localparam logic [3:0] GAIN         = 4'd4;
  localparam logic [3:0] PRESET_GAIN  = 4'd5;
  localparam logic [3:0] BETA         = 4'd6;
  localparam logic [3:0] BIAS_CYCLES  = 4'd7;
  localparam logic [3:0] START_CYCLES = 4'd8;
  localparam logic [3:0] HOLD_CYCLES  = 4'd9;
  localparam logic [3:0] GEAR0        = 4'd10;
  localparam logic [3:0] GEAR1        = 4'd11;
  localparam logic [3:0] GEAR2        = 4'd12;
  localparam logic [3:0] GEAR3        = 4'd13;
  localparam logic [3:0] STATUS       = 4'd14;
  localparam logic [3:0] READBACK     = 4'd15;

  logic [3:0] readback_select;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {track_only, fine_override, band_override, stored_gain, run} <= '0;
      readback_select <= '0;
      coarse_preset   <= 5'd16;
      settle_cycles   <= 8'd30;
      fine_preset     <= 11'd1024;
      norm_select     <= 2'd1;
      fraction_preset <= '0;
      gain            <= 12'd1556;
      preset_gain     <= 16'd4096;
      beta            <= 16'd38252;
      bias_cycles     <= 16'd200;
      start_cycles    <= 16'd50;
      hold_cycles     <= 16'd0;
      gear_table      <= {8'h72, 8'h74, 8'h66, 8'h68};
    end else begin
      if (write) begin
        case (address)
          CONTROL: begin
            {track_only, fine_override, band_override, stored_gain, run} <= write_data[4:0];
            readback_select <= write_data[11:8];
          end
          COARSE: begin
            coarse_preset <= write_data[4:0];
            settle_cycles <= write_data[15:8];
          end
          FINE: begin
            fine_preset <= write_data[10:0];
            norm_select <= write_data[13:12];
          end
          FRACTION:     fraction_preset <= write_data[11:0];
          GAIN:         gain            <= write_data[11:0];
          PRESET_GAIN:  preset_gain     <= write_data;
          BETA:         beta            <= write_data;
          BIAS_CYCLES:  bias_cycles     <= write_data;
          START_CYCLES: start_cycles    <= write_data;
          HOLD_CYCLES:  hold_cycles     <= write_data;
          GEAR0:        gear_table[0]   <= write_data[7:0];
          GEAR1:        gear_table[1]   <= write_data[7:0];
          GEAR2:        gear_table[2]   <= write_data[7:0];
          GEAR3:        gear_table[3]   <= write_data[7:0];
          default:      ;
        endcase
      end

      // Calibration results take the place of a write in the same cycle
      if (gain_load)
        gain <= gain_value;
      if (preset_gain_load)
        preset_gain <= preset_gain_value;
    end
  end

  // Read port
  always_comb begin
    case (address)
      CONTROL:      read_data = {4'd0, readback_select, 3'd0,
                                 track_only, fine_override, band_override, stored_gain, run};
      COARSE:       read_data = {settle_cycles, 3'd0, coarse_preset};
      FINE:         read_data = {2'd0, norm_select, 1'b0, fine_preset};
      FRACTION:     read_data = {4'd0, fraction_preset};
      GAIN:         read_data = {4'd0, gain};
      PRESET_GAIN:  read_data = preset_gain;
      BETA:         read_data = beta;
      BIAS_CYCLES:  read_data = bias_cycles;
      START_CYCLES: read_data = start_cycles;
      HOLD_CYCLES:  read_data = hold_cycles;
      GEAR0:        read_data = {8'd0, gear_table[0]};
      GEAR1:        read_data = {8'd0, gear_table[1]};
      GEAR2:        read_data = {8'd0, gear_table[2]};
      GEAR3:        read_data = {8'd0, gear_table[3]};
      STATUS:       read_data = {4'd0, slip_seen, restarts, cal_failed, locked,
                                 tracking, gear, state};
      READBACK: begin
        case (readback_select)
          4'd0:    read_data = {11'd0, coarse};
          4'd1:    read_data = {5'd0, integral[22:12]};
          4'd2:    read_data = {4'd0, integral[11:0]};
          4'd3:    read_data = {5'd0, band_count};
          4'd4:    read_data = {5'd0, preset_count};
          4'd5:    read_data = {5'd0, norm_difference};
          default: read_data = '0;
        endcase
      end
      default:      read_data = '0;
    endcase
  end

endmodule
