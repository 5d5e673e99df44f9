* ----------------------------------------------------------------------------
* tank_deck.sp : running DCO at one band, tank waves only
* ----------------------------------------------------------------------------
* The dollar fields are filled in by tank_bench.py.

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
* bypass closed, so the tail has settled before the kick.
vdco_en   dco_en  0  ${vdd}
vbypass   bypass  0  ${vdd}

* The simulator has no noise, so a 200 fC charge kick starts the DCO
ikick  0  xp  pulse(0 1m ${kick_at} 20p 20p 200p 1)

* ============================================================================
* Bank codes
* ============================================================================
${code_sources}

* ============================================================================
* Bias and DCO
* ============================================================================
xbias  vdd vss iref pd vbias_dco vbias_cml  bias
xdco   vdd vss xp xn vbias_dco bypass dco_en
${code_nodes}
+ dco

.save v(xp) v(xn)
.tran 1p ${stop} 0 {dco_tmax}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt v(xp) v(xn)
.endc
.end
