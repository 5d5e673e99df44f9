* ----------------------------------------------------------------------------
* loop_deck.sp : whole loop around the logic in d_cosim
* ----------------------------------------------------------------------------
* The dollar fields are filled in by loop_bench.py.

${header}
${cells}
.include ${root}/benches/dco_sim.inc
.options klu

* ============================================================================
* Supplies and reference current
* ============================================================================
vdd    vdd    0  ${vdd}
vss    vss    0  0
iref   vdd    iref  20u
riref  vdd    iref  10meg

* ============================================================================
* Reference through 50 ohm with 100 ps edges. In the loop run the bench
* drives it as an external source and moves its phase between halts.
* ============================================================================
${ref_source}
rref   ref_source  ref_in  50
vrst   rst_source  0  pwl(0 0 15n 0 15.1n ${vdd})

* ============================================================================
* Analog top and spine load
* ============================================================================
xanalog vdd vss ref_in iref pd dco_en bypass div_rst
${code_nodes}
+ ref_clk early clk_out div_clk div_q ${top}
* Clock spine, estimated as 1 pF of wire and clock pins
cspine  clk_out  0  1p

* Logic pin loads, estimated from the sky130_fd_sc_hd Liberty at tt
* Reference clock tree root, clkbuf_16
cpin_ref_clk  ref_clk  0  7.4f
* Band counter clock root, clkbuf_4
cpin_div_clk  div_clk  0  2.1f
* Slip synchroniser, dfrtp_1 D
cpin_div_q    div_q    0  2.0f
* Falling-edge capture, dfrtn_1 D
cpin_early    early    0  2.0f

* ============================================================================
* Start kick
* ============================================================================
${kick}

* ============================================================================
* Logic
* ============================================================================
ato_logic [ref_clk rst_source early div_clk div_q] [ref_d rst_d early_d div_clk_d div_q_d] to_logic
.model to_logic adc_bridge in_low=${half} in_high=${half} rise_delay=1p fall_delay=1p
* Register writes, timed between reference edges
${register_source}
alogic [${logic_inputs}] [${logic_outputs}] logic_model
.model logic_model d_cosim simulation="${cosim}"

* Bank codes and controls through buf_2 drivers. The bridge gives the
* unloaded edge, and the resistor the output resistance.
afrom_logic [${bridged_digital}] [${bridged_drive}] from_logic
.model from_logic dac_bridge out_low=0 out_high=${vdd} t_rise=${driver_edge} t_fall=${driver_edge}
${driver_resistors}

* ============================================================================
* Run
* ============================================================================
.save ${saves}
.tran 1p ${stop} 0 {dco_tmax}
${control}
.end
