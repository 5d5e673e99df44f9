* ----------------------------------------------------------------------------
* dco_deck.sp : DCO alone through fine code steps
* ----------------------------------------------------------------------------
* The dollar fields are filled in by carry_sim.py.

.include ${header}
.include ${netlist}
.include ${root}/analog/dco.sp
.include ${root}/benches/dco_sim.inc
.options klu

* ============================================================================
* Supplies and reference current
* ============================================================================
vdd    vdd    0  ${vdd}
vss    vss    0  0
iref   vdd    iref  20u
riref  vdd    iref  10meg
vpd    pd     0  0

* ============================================================================
* Start-up controls
* ============================================================================
* The run starts from the operating point with the DCO enabled and the
* bypass closed, so the tail has settled before the kick at any corner. The
* bypass stays closed, so no filter settling moves the frequency.
vdco_en   dco_en  0  ${vdd}
vbypass   bypass  0  ${vdd}

* The simulator has no noise, so a 200 fC charge kick starts the DCO
ikick  0  xp  pulse(0 1m ${kick_at} 20p 20p 200p 1)

* ============================================================================
* Bank codes
* ============================================================================
${driver_cell}
${code_sources}

* ============================================================================
* Bias and DCO
* ============================================================================
xbias  vdd vss iref pd vbias_dco vbias_cml  bias
xdco   vdd vss xp xn vbias_dco bypass dco_en
${code_nodes}
+ dco

.save ${saves}
* A quarter of the shared step. Trapezoidal integration runs the tank slow
* by an amount that moves with the step profile, and the steps shorten
* around every code change, so at the shared step a round trip leaves about
* -0.4 ps of integration error. At this step it leaves under 0.01 ps, and
* at half of it a round trip's kick still moves by up to 0.05 ps.
.tran 1p ${stop} 0 ${max_step}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt ${saves}
.endc
.end
