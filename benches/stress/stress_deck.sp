* ----------------------------------------------------------------------------
* stress_deck.sp : DCO alone for bank device voltages
* ----------------------------------------------------------------------------
* The dollar fields are filled in by stress_bench.py.

${header}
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
* Start-up controls through 1 kohm with 100 ps edges
* ============================================================================
vdco_en   dco_en_source  0  pwl(0 0 ${enable} 0 ${enable_edge} ${vdd})
rdco_en   dco_en_source  dco_en  1k
vbypass   bypass_source  0  pwl(0 ${vdd} ${bypass_open} ${vdd} ${bypass_open_edge} 0)
rbypass   bypass_source  bypass  1k

${kick}

* ============================================================================
* Bank codes, static, through 1 kohm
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
.tran 1p ${stop} ${save_from} ${max_step}

.control
${saves}
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ${waves} ${vectors}
.endc
.end
