// ----------------------------------------------------------------------------
// loop_cosim.sv : loop logic wrapped for ngspice d_cosim
// ----------------------------------------------------------------------------
// The d_cosim shim for Verilator reads each port bit with a 32-bit shift and
// takes the most significant bit first, so every vector here is 28 bits or
// less. Verilog file tasks crash inside the shim, so register writes arrive
// as inputs and the trace leaves as outputs.

module loop_cosim (
  input  logic [25:0]  pins_in,     // write data, address, write, div_q, div_clk, early, rst_n, ref_clk
  output logic [27:0]  codes_0,     // bank codes, controls and flags, 66 bits in all
  output logic [27:0]  codes_1,
  output logic [9:0]   codes_2,
  output logic [26:0]  trace_0,     // integral word and state
  output logic [24:0]  trace_1      // read port, dither count, early as captured, gear
);

  logic [15:0] reg_read_data;
  logic        power_down;
  logic        dco_enable;
  logic        bypass;
  logic        div_reset;
  logic [4:0]  coarse;
  logic [10:0] fine;
  logic [14:0] fine_segments;
  logic [31:0] dither;
  logic        tracking;
  logic        locked;
  logic        cal_failed;

  gondo_logic logic_top (
    .ref_clk        (pins_in[0]),
    .rst_n          (pins_in[1]),
    .early          (pins_in[2]),
    .div_clk        (pins_in[3]),
    .div_q          (pins_in[4]),
    .reg_write      (pins_in[5]),
    .reg_address    (pins_in[9:6]),
    .reg_write_data (pins_in[25:10]),
    .reg_read_data  (reg_read_data),
    .power_down     (power_down),
    .dco_enable     (dco_enable),
    .bypass         (bypass),
    .div_reset      (div_reset),
    .coarse         (coarse),
    .fine           (fine),
    .fine_segments  (fine_segments),
    .dither         (dither),
    .tracking       (tracking),
    .locked         (locked),
    .cal_failed     (cal_failed)
  );

  // The bank takes fine bits 0 to 6 and the segments
  assign {codes_2, codes_1, codes_0} = {1'b0, cal_failed, locked, tracking,
                                        div_reset, bypass, dco_enable, power_down,
                                        dither, fine_segments, fine[6:0], coarse};

  assign trace_0 = {logic_top.integral, logic_top.state};
  assign trace_1 = {reg_read_data, logic_top.dither_count,
                    logic_top.early_captured, logic_top.gear};

endmodule
