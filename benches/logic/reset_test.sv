// ----------------------------------------------------------------------------
// reset_test.sv : unknown logic outputs after reset, in Icarus
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_test;

  logic        ref_clk        = 1'b0;
  logic        div_clk        = 1'b0;
  logic        rst_n          = 1'b1;
  logic        early          = 1'b0;
  logic        div_q          = 1'b0;
  logic [3:0]  reg_address    = 4'd0;
  logic [15:0] reg_write_data = 16'd0;
  logic        reg_write      = 1'b0;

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

  int unknown_outputs = 0;

  gondo_logic logic_top (
    .ref_clk        (ref_clk),
    .div_clk        (div_clk),
    .rst_n          (rst_n),
    .early          (early),
    .div_q          (div_q),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write),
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

  // Clocks
  // The divided clock is given an unrelated period so that no edge of the
  // two domains lines up with the other.
  always #5.0  ref_clk = ~ref_clk;
  always #5.15 div_clk = ~div_clk;

  // Bitwise check
  task automatic check(input string name, input logic [31:0] value, input int width);
    for (int bit_index = 0; bit_index < width; bit_index++) begin
      if ($isunknown(value[bit_index])) begin
        $display("unknown: %s[%0d] = %b", name, bit_index, value[bit_index]);
        unknown_outputs++;
      end
    end
  endtask

  task automatic check_outputs(input string moment);
    check({"power_down ", moment}, {31'd0, power_down}, 1);
    check({"dco_enable ", moment}, {31'd0, dco_enable}, 1);
    check({"bypass ", moment},     {31'd0, bypass}, 1);
    check({"div_reset ", moment},  {31'd0, div_reset}, 1);
    check({"coarse ", moment},     {27'd0, coarse}, 5);
    check({"fine ", moment},       {21'd0, fine}, 11);
    check({"fine_segments ", moment}, {17'd0, fine_segments}, 15);
    check({"dither ", moment},     dither, 32);
    check({"tracking ", moment},   {31'd0, tracking}, 1);
    check({"locked ", moment},     {31'd0, locked}, 1);
    check({"cal_failed ", moment}, {31'd0, cal_failed}, 1);
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge ref_clk);
    reg_write      = 1'b0;
  endtask

  // Reset, a few cycles, then every output and every readable register
  // The reset falls after time zero so that every asynchronous reset sees
  // an edge, whether or not its clock runs.
  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #2 rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);

    @(negedge ref_clk);
    check_outputs("after reset");

    for (int address = 0; address < 15; address++) begin
      reg_address = 4'(address);
      #1 check($sformatf("reg_read_data at address %0d", address), {16'd0, reg_read_data}, 16);
    end

    for (int select = 0; select < 16; select++) begin
      write_register(4'd0, 16'(select << 8));
      reg_address = 4'd15;
      #1 check($sformatf("reg_read_data at readback %0d", select), {16'd0, reg_read_data}, 16);
    end

    check_outputs("after the readback writes");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
