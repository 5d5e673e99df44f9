* ----------------------------------------------------------------------------
* dco_deck.sp : DCO frequency over codes in settled segments
* ----------------------------------------------------------------------------
* The dollar fields are filled in by model_stage.py.

.include ${header}
.include ${netlist}
.include ${root}/analog/dco.sp
.include ${root}/analog/gondo_analog.sp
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
* bypass closed, so the tail conducts and has settled before the kick at any
* corner. Started from dco_en instead, the tail gate takes up to about 160 ns
* to slew from vdd while a kick rings down in about 2 ns.
vdco_en   dco_en  0  ${vdd}
vbypass   bypass_source  0  pwl(0 ${vdd} ${bypass_open} ${vdd} ${bypass_open_edge} 0)
rbypass   bypass_source  bypass  1k
vdiv_rst  div_rst_source 0  pwl(0 ${vdd} ${release} ${vdd} ${release_edge} 0)
rdiv_rst  div_rst_source div_rst 1k

* The simulator has no noise, so a 200 fC charge kick starts the DCO
ikick  0  ${kick_node}  pulse(0 1m ${kick_at} 20p 20p 200p 1)

* ============================================================================
* Bank codes
* ============================================================================
${code_sources}

* ============================================================================
* Oscillator and its loads
* ============================================================================
${cells}
* Clock spine, estimated as 1 pF of wire and clock pins
cspine  clk_out  0  1p

.save ${saves}
.tran 1p ${stop} 0 {dco_tmax}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt ${saves}
.endc
.end
