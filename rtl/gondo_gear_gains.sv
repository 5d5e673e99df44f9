// ----------------------------------------------------------------------------
// gondo_gear_gains.sv : loop gains of the gear in use
// ----------------------------------------------------------------------------

module gondo_gear_gains (
  input  logic [11:0]     gain,
  input  logic [3:0][7:0] gear_table,     // [3:0] kp_shift, [7:4] ki_shift
  input  logic [1:0]      gear,
  input  logic            tracking,
  output logic [22:0]     kp,             // LSB / 4096 a decision
  output logic [22:0]     ki
);

  logic [3:0]  kp_shift;
  logic [3:0]  ki_shift;
  logic [26:0] kp_wide;

  // Shifts of the gear
  always_comb begin
    case (gear)
      2'd0:    {ki_shift, kp_shift} = gear_table[0];
      2'd1:    {ki_shift, kp_shift} = gear_table[1];
      2'd2:    {ki_shift, kp_shift} = gear_table[2];
      default: {ki_shift, kp_shift} = gear_table[3];
    endcase
    if (tracking) begin
      kp_shift = 4'd0;
      ki_shift = 4'd8;
    end
  end

  // Ki never rises above Kp / 64, whatever the table holds
  assign kp_wide = {15'd0, gain} << kp_shift;
  assign kp      = |kp_wide[26:23] ? '1 : kp_wide[22:0];
  assign ki      = kp >> (ki_shift < 4'd6 ? 4'd6 : ki_shift);

endmodule
