* ----------------------------------------------------------------------------
* tuning_deck.sp : DCO frequency over stepped bank codes
* ----------------------------------------------------------------------------
* The dollar fields are filled in by tuning_bench.py.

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
* The run starts from the operating point with the DCO enabled and the bypass
* closed, so the tail conducts and has settled before the kick at any corner.
* The bypass stays closed for the whole run, as in the band search.
vdco_en  dco_en  0  ${vdd}
vbypass  bypass  0  ${vdd}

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

* ============================================================================
* Run
* ============================================================================
.save ${saves}
.tran 1p ${stop} 0 ${max_step}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt ${saves}
.endc
.end
