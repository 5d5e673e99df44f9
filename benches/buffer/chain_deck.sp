* ----------------------------------------------------------------------------
* chain_deck.sp : buffer and divider chain from an ideal tank
* ----------------------------------------------------------------------------
* The dollar fields are filled in by chain_edges.py.

.include ${header}
.include ${root}/analog/bias.sp
.include ${root}/analog/clk_buffer.sp
.include ${root}/analog/div2_tspc.sp
.include ${root}/analog/div_static.sp
.include ${root}/analog/bbpd.sp
.include ${root}/benches/dco_sim.inc
.options klu

* ============================================================================
* Supplies, reset and tank
* ============================================================================
vdd     vdd     0  ${vdd}
vss     vss     0  0
iref    vdd     iref  20u
riref   vdd     iref  10meg
vpd     pd      0  0
vdiv_rst  div_rst_source  0  pwl(0 ${vdd} 8e-9 ${vdd} 8.1e-9 0)
rdiv_rst  div_rst_source  div_rst  1k
vxp     xp      0  sin(${level} ${amplitude} ${freq} 0 0 0)
vxn     xn      0  sin(${level} ${amplitude} ${freq} 0 0 180)
* The reference stays low, so the sampler loads the divider in precharge
vref    ref_clk 0  0

* ============================================================================
* Chain and loads, as in the analog top
* ============================================================================
xbias     vdd vss iref pd vbias_dco vbias_cml              bias
xbuffer   vdd vss xp xn vbias_cml clk clk_out             clk_buffer
xprescale vdd vss clk div_rst d2 d2_bar                    div2_tspc
xdivider  vdd vss d2 div_rst div_p div_n div_clk div_q     div_static
xbbpd     vdd vss ref_clk div_p div_n early                bbpd
cw_clk      clk      vss  8f
cw_d2       d2       vss  3f
cw_div_p    div_p    vss  6f
cw_div_n    div_n    vss  6f
cw_early    early    vss  4f
cpin_div_clk  div_clk  0  2.1f
cpin_div_q    div_q    0  2.0f
cpin_early    early    0  2.0f
cspine      clk_out  0  1p

.tran 1p ${stop} 0 {dco_tmax}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt ${saves}
.endc
.end
