* ----------------------------------------------------------------------------
* sampler_deck.sp : sampler decisions behind the divider and refbuf
* ----------------------------------------------------------------------------
* The dollar fields are filled in by model_stage.py.

.include ${header}
.include ${netlist}
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 klu

* ============================================================================
* Supplies
* ============================================================================
vdd    vdd    0  ${vdd}
vss    vss    0  0

* ============================================================================
* 1.6 GHz clock through 50 ohm and two inverters, as from the buffer
* ============================================================================
vclk   clk_source  0  pulse(0 ${vdd} 0 30p 30p 282.5p 625p)
rclk   clk_source  clk_in  50
xclk_a_n clk_b  clk_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk_a_p clk_b  clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_b_n clk    clk_b  vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclk_b_p clk    clk_b  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ============================================================================
* Divider, reference buffer and sampler, loaded as in the analog top
* ============================================================================
vdiv_rst  div_rst_source  0  pwl(0 ${vdd} 5n ${vdd} 5.1n 0)
rdiv_rst  div_rst_source  div_rst  1k
xprescale vdd vss clk div_rst d2 d2_bar                    div2_tspc
xdivider  vdd vss d2 div_rst div_p div_n div_clk div_q     div_static
vref      ref_source  0  pwl(${ref_points})
rref      ref_source  ref_in  50
xrefbuf   vdd vss ref_in ref_clk                           refbuf
xbbpd     vdd vss ref_clk div_p div_n early                bbpd
cw_clk      clk      vss  8f
cw_d2       d2       vss  3f
cw_div_p    div_p    vss  6f
cw_div_n    div_n    vss  6f
cw_ref_clk  ref_clk  vss  10f
cw_early    early    vss  4f

* Logic pin loads, as in the loop deck
cpin_ref_clk  ref_clk  vss  7.4f
cpin_div_clk  div_clk  vss  2.1f
cpin_div_q    div_q    vss  2.0f
cpin_early    early    vss  2.0f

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
