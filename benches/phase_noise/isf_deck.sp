* ----------------------------------------------------------------------------
* isf_deck.sp : DCO copies with charge kicks against an unkicked copy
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

* The run starts from the operating point with the DCO enabled and the
* bypass closed, so the tail has settled before the start kick
vdco_en   dco_en  0  ${vdd}
vbypass   bypass_source  0  ${vdd}
rbypass   bypass_source  bypass  1k

* ============================================================================
* Bank codes, one source a pin and 1 kohm into each copy
* ============================================================================
${code_sources}

* ============================================================================
* DCO copies, each with its own bias
* ============================================================================
${copies}

* ============================================================================
* Kicks
* ============================================================================
* Every copy gets the same 200 fC start kick
${kicks}

.save ${saves}
.tran 1p ${stop} ${save_from} ${max_step}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt ${saves}
.endc
.end
