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
* Reference through 50 ohm with 100 ps edges, with a phase step in the
* closed run
* ============================================================================
vref   ref_source  0  pwl(${ref_points})
rref   ref_source  ref_in  50

* ============================================================================
* Start-up controls from the bench
* ============================================================================
* The DCO is started and the divider released at fixed times, so that the
* DCO phase does not follow the reference and a shift of the reference
* source alone sets the start phase error.
vdco_en   dco_en_source  0  pwl(0 0 ${dco_start} 0 ${dco_start_edge} ${vdd})
rdco_en   dco_en_source  dco_en  1k
vbypass   bypass_source  0  pwl(0 ${vdd} ${bypass_open} ${vdd} ${bypass_open_edge} 0)
rbypass   bypass_source  bypass  1k
vdiv_rst  div_rst_source 0  pwl(0 ${vdd} ${release} ${vdd} ${release_edge} 0)
rdiv_rst  div_rst_source div_rst 1k
vpd       pd  0  0

${kick}
vrst      rst_source  0  pwl(0 0 15n 0 15.1n ${vdd})

* ============================================================================
* Analog top and spine load
* ============================================================================
xanalog vdd vss ref_in iref pd dco_en bypass div_rst
${code_nodes}
+ ref_clk early clk_out div_clk div_q ${top}
* Clock spine, estimated as 1 pF of wire and clock pins
cspine  clk_out  0  1p

* ============================================================================
* Logic
* ============================================================================
ato_logic [ref_clk rst_source early] [ref_d rst_d early_d] to_logic
.model to_logic adc_bridge in_low=${half} in_high=${half} rise_delay=1p fall_delay=1p
* Register writes, timed between reference edges
aregisters [${register_nodes}] register_source
.model register_source d_source input_file="registers.txt"
alogic [${logic_inputs}] [${logic_outputs}] logic_model
.model logic_model d_cosim simulation="${cosim}"
afrom_logic [${bridged_digital}] [${bridged_analog}] from_logic
.model from_logic dac_bridge out_low=0 out_high=${vdd} t_rise=60p t_fall=60p

* ============================================================================
* Run
* ============================================================================
.save v(ref_clk) v(xanalog.div_p) v(xanalog.div_n) v(clk_out) i(vdd) v(early)
.tran 1p ${stop} 0 {dco_tmax}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt v(ref_clk) v(xanalog.div_p) v(xanalog.div_n) v(clk_out) i(vdd)
eprvcd ${trace_nodes} > trace.vcd
.endc
.end
