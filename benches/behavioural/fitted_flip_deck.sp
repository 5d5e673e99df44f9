* ----------------------------------------------------------------------------
* fitted_flip_deck.sp : sampler decisions on the fitted analog top
* ----------------------------------------------------------------------------
* The dollar fields are filled in by fitted.py.

.include ${header}
.include ${netlist}
.include ${top}
.include ${root}/benches/dco_sim.inc
.options klu
.temp ${temp}

* ============================================================================
* Supplies, reference current and controls
* ============================================================================
vdd      vdd     0     ${vdd}
vss      vss     0     0
iref     vdd     iref  20u
riref    vdd     iref  10meg
vpd      pd      0     0
vdco_en  dco_en  0     ${vdd}
vbypass  bypass  0     0
vdiv_rst div_rst 0     pwl(0 ${vdd} ${release} ${vdd} ${release_end} 0)

* ============================================================================
* Codes held at band ${band}, fine ${fine}, dither centre
* ============================================================================
${code_sources}

* ============================================================================
* Reference through 50 ohm with 100 ps edges
* ============================================================================
vref     ref_source  0       pwl(${ref_points})
rref     ref_source  ref_in  50

* ============================================================================
* Fitted top and loads, as in the loop deck
* ============================================================================
xanalog vdd vss ref_in iref pd dco_en bypass div_rst
+ ${code_pins}
+ ref_clk early clk_out div_clk div_q analog_fitted
cspine        clk_out  0  1p
cpin_ref_clk  ref_clk  0  7.4f
cpin_div_clk  div_clk  0  2.1f
cpin_div_q    div_q    0  2.0f
cpin_early    early    0  2.0f

.save v(ref_clk) v(xanalog.div_p) v(xanalog.div_n) v(early)
.tran 1p ${stop} 0 {dco_tmax}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt v(ref_clk) v(xanalog.div_p) v(xanalog.div_n) v(early)
.endc
.end
