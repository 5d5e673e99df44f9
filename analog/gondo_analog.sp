* ----------------------------------------------------------------------------
* gondo_analog.sp : analog top of the PLL
* ----------------------------------------------------------------------------

.subckt gondo_analog vdd vss ref_in iref pd dco_en bypass div_rst
+ co0 co1 co2 co3 co4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14
+ du0 du1 du2 du3 du4 du5 du6 du7 du8 du9 du10 du11 du12 du13 du14 du15
+ du16 du17 du18 du19 du20 du21 du22 du23 du24 du25 du26 du27 du28 du29 du30 du31
+ ref_clk early clk_out div_clk div_q

* Bias
xbias     vdd vss iref pd vbias_dco vbias_cml              bias

* Oscillator
xdco      vdd vss xp xn vbias_dco bypass dco_en
+ co0 co1 co2 co3 co4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14
+ du0 du1 du2 du3 du4 du5 du6 du7 du8 du9 du10 du11 du12 du13 du14 du15
+ du16 du17 du18 du19 du20 du21 du22 du23 du24 du25 du26 du27 du28 du29 du30 du31
+ dco

* Output buffer and divider
xbuffer   vdd vss xp xn vbias_cml clk clk_out             clk_buffer
xprescale vdd vss clk div_rst d2 d2_bar                    div2_tspc
xdivider  vdd vss d2 div_rst div_p div_n div_clk div_q     div_static

* Reference and detector
xrefbuf   vdd vss ref_in ref_clk                           refbuf
xbbpd     vdd vss ref_clk div_p div_n early                bbpd

* Wire loads (estimates)
cw_clk      clk      vss  8f
cw_d2       d2       vss  3f
cw_div_p    div_p    vss  6f
cw_div_n    div_n    vss  6f
cw_ref_clk  ref_clk  vss  10f
cw_early    early    vss  4f
.ends gondo_analog
