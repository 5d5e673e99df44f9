// ----------------------------------------------------------------------------
// gondo_regs.sv : register block on the reference clock
// ----------------------------------------------------------------------------

module gondo_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  input  logic        write,
  output logic [15:0] read_data,

  // Controls
  output logic        run,
  output logic        track_enable,
  output logic        keep_bypass,
  output logic        power_down,
  output logic [4:0]  coarse_preset,
  output logic [10:0] fine_preset,
  output logic [11:0] fraction_preset,
  output logic [10:0] fine_start,
  output logic [11:0] kp,
  output logic [11:0] ki,
  output logic [15:0] bias_cycles,
  output logic [15:0] hold_cycles,

  // Status
  input  logic [2:0]  state,
  input  logic [22:0] integral
);

  // Register map
  localparam logic [3:0] CONTROL    = 4'd0;
  localparam logic [3:0] COARSE     = 4'd1;
  localparam logic [3:0] FINE       = 4'd2;
  localparam logic [3:0] FRACTION   = 4'd3;
  localparam logic [3:0] FINE_START = 4'd4;
  localparam logic [3:0] KP         = 4'd5;
  localparam logic [3:0] KI         = 4'd6;
  localparam logic [3:0] BIAS       = 4'd7;
  localparam logic [3:0] HOLD       = 4'd8;
  localparam logic [3:0] STATUS     = 4'd9;
  localparam logic [3:0] CODE       = 4'd10;
  localparam logic [3:0] CODE_FRAC  = 4'd11;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run             <= 1'b0;
      track_enable    <= 1'b0;
      keep_bypass     <= 1'b0;
      power_down      <= 1'b1;
      coarse_preset   <= 5'd16;
      fine_preset     <= 11'd1024;
      fraction_preset <= '0;
      fine_start      <= 11'd1024;
      kp              <= 12'd1556;
      ki              <= 12'd6;
      bias_cycles     <= 16'd200;
      hold_cycles     <= 16'd16;
    end else if (write) begin
      case (address)
        CONTROL:    {power_down, keep_bypass, track_enable, run} <= write_data[3:0];
        COARSE:     coarse_preset   <= write_data[4:0];
        FINE:       fine_preset     <= write_data[10:0];
        FRACTION:   fraction_preset <= write_data[11:0];
        FINE_START: fine_start      <= write_data[10:0];
        KP:         kp              <= write_data[11:0];
        KI:         ki              <= write_data[11:0];
        BIAS:       bias_cycles     <= write_data;
        HOLD:       hold_cycles     <= write_data;
        default:    ;
      endcase
    end
  end

  always_comb begin
    case (address)
      CONTROL:    read_data = {12'd0, power_down, keep_bypass, track_enable, run};
      COARSE:     read_data = {11'd0, coarse_preset};
      FINE:       read_data = {5'd0, fine_preset};
      FRACTION:   read_data = {4'd0, fraction_preset};
      FINE_START: read_data = {5'd0, fine_start};
      KP:         read_data = {4'd0, kp};
      KI:         read_data = {4'd0, ki};
      BIAS:       read_data = bias_cycles;
      HOLD:       read_data = hold_cycles;
      STATUS:     read_data = {13'd0, state};
      CODE:       read_data = {5'd0, integral[22:12]};
      CODE_FRAC:  read_data = {4'd0, integral[11:0]};
      default:    read_data = '0;
    endcase
  end

endmodule
