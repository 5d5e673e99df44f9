* ----------------------------------------------------------------------------
* buffer_dco_deck.sp : clk_buffer driven by the running DCO
* ----------------------------------------------------------------------------
* The dollar fields are filled in by buffer_bench.py.

.include ${header}
.include ${netlist}
.include ${root}/analog/dco.sp
.include ${root}/benches/dco_sim.inc
.options klu

* ============================================================================
* Supplies and reference current
* ============================================================================
vdd     vdd     0  ${vdd}
vddbuf  vddbuf  0  ${vdd}
vss     vss     0  0
iref    vdd     iref  20u
riref   vdd     iref  10meg
vpd     pd      0  0
vdiv_rst  div_rst  0  0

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
* DCO, buffer and its loads
* ============================================================================
xbias     vdd vss iref pd vbias_dco vbias_cml  bias
xdco      vdd vss xp xn vbias_dco bypass dco_en
${code_nodes}
+ dco
xbuffer   vddbuf vss xp xn vbias_cml clk clk_out  clk_buffer
xprescale vdd vss clk div_rst d2 d2_bar  div2_tspc
xdivider  vdd vss d2 div_rst div_p div_n div_clk div_q  div_static
cw_clk    clk    vss  8f
cw_d2     d2     vss  3f
cw_div_p  div_p  vss  6f
cw_div_n  div_n  vss  6f
* Clock spine, estimated as 1 pF of wire and clock pins
cspine    clk_out  0  1p

.save v(clk_out) v(clk) i(vddbuf) v(xbuffer.cml_p) v(xbuffer.cml_n)
+ v(xbuffer.gate_p) v(xbuffer.gate_n) v(vbias_cml)
.tran 1p ${stop} 0 {dco_tmax}

.control
op
let cml_offset = v(xbuffer.cml_p) - v(xbuffer.cml_n)
let self_bias_offset = v(xbuffer.gate_p) - v(xbuffer.gate_n)
let cml_bias = v(vbias_cml)
print cml_offset self_bias_offset cml_bias
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt v(clk_out) v(clk) i(vddbuf)
.endc
.end
