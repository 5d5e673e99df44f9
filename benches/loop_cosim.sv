// ----------------------------------------------------------------------------
// loop_cosim.sv : loop logic wrapped for ngspice d_cosim
// ----------------------------------------------------------------------------
// The d_cosim shim for Verilator reads each port bit with a 32-bit shift and
// takes the most significant bit first, so every vector here is 28 bits or
// less. Verilog file tasks crash inside the shim, so register writes arrive
// as inputs and the trace leaves as outputs.

module loop_cosim (
  input  logic [23:0]  pins_in,     // write data, address, write, early, rst_n, ref_clk
  output logic [27:0]  codes_0,     // bank codes and controls, 56 bits in all
  output logic [27:0]  codes_1,
  output logic [16:0]  trace_0,     // integral word and state
  output logic [16:0]  trace_1      // dither count, early as captured
);

  logic [15:0] reg_read_data;
  logic        power_down;
  logic        dco_enable;
  logic        bypass;
  logic [4:0]  coarse;
  logic [10:0] fine;
  logic [31:0] dither;
  logic        tracking;

  gondo_logic logic_top (
    .ref_clk        (pins_in[0]),
    .rst_n          (pins_in[1]),
    .early          (pins_in[2]),
    .reg_write      (pins_in[3]),
    .reg_address    (pins_in[7:4]),
    .reg_write_data (pins_in[23:8]),
    .reg_read_data  (reg_read_data),
    .power_down     (power_down),
    .dco_enable     (dco_enable),
    .bypass         (bypass),
    .coarse         (coarse),
    .fine           (fine),
    .dither         (dither),
    .tracking       (tracking)
  );

  assign {codes_1, codes_0} = {4'b0000, tracking, bypass, dco_enable, power_down,
                               dither, fine, coarse};

  assign {trace_1, trace_0} = {1'b0, logic_top.dither_count, logic_top.early_captured,
                               logic_top.integral, logic_top.state};

  // Read port unused in the loop bench
  logic unused;
  assign unused = ^reg_read_data;

endmodule
