* ----------------------------------------------------------------------------
* code_deck.sp : DCO frequency at a few codes, for the code search
* ----------------------------------------------------------------------------
* The dollar fields are filled in by dco_noise.py.

.include ${header}
.include ${netlist}
.include ${root}/analog/dco.sp
.include ${root}/benches/dco_sim.inc
.include tanks.sp
.options klu

* ============================================================================
* Supplies and controls
* ============================================================================
vdd    vdd    0  ${vdd}
vss    vss    0  0
vpd    pd     0  0
vdco_en   dco_en  0  ${vdd}
vbypass   bypass_source  0  ${vdd}
rbypass   bypass_source  bypass  1k

* ============================================================================
* Bank codes, stepped through 1 kohm
* ============================================================================
${code_sources}

* ============================================================================
* Bias and DCO
* ============================================================================
${copies}

ikstart  0  xp_0  pulse(0 1m ${kick_at} 20p 20p 200p 1)

.save v(xp_0) v(xn_0)
.tran 1p ${stop} 0 {dco_tmax}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt v(xp_0) v(xn_0)
.endc
.end
