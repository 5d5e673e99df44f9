* ----------------------------------------------------------------------------
* analog_behavioural.sp : phase-domain stand-in for the analog top
* ----------------------------------------------------------------------------
* Same ports as gondo_analog. The DCO phase is kept as its deviation from
* f_nominal, so the node stays small and the tolerances act on the error.
* The divider is taken from that phase, and the sampler is a sample-and-hold
* pair whose window, the global node ref_window, is a source the bench times
* on each reference edge, so the edge is a breakpoint and the decision carries
* no time-step jitter.

.global ref_window

.subckt analog_behavioural
+ vdd vss ref_in iref pd dco_en bypass div_rst co0 co1 co2 co3
+ co4 fb0 fb1 fb2 fb3 fb4 fb5 fb6
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14
+ du0 du1 du2 du3 du4 du5 du6 du7 du8 du9 du10 du11
+ du12 du13 du14 du15 du16 du17 du18 du19 du20 du21 du22 du23
+ du24 du25 du26 du27 du28 du29 du30 du31 ref_clk early clk_out div_clk
+ div_q
+ f_nominal=1.6e9 f_top=1.85e9 band_step=0.007 f_lsb=25e3 divider_phase=0

* Codes in LSB
bcoarse coarse 0 v = (1*v(co0) + 2*v(co1) + 4*v(co2) + 8*v(co3) + 16*v(co4)) / v(vdd)
bfine fine 0 v = (1*v(fb0) + 2*v(fb1) + 4*v(fb2) + 8*v(fb3) + 16*v(fb4) + 32*v(fb5)
+ + 64*v(fb6) + 128*(v(fs0) + v(fs1) + v(fs2) + v(fs3) + v(fs4) + v(fs5) + v(fs6) + v(fs7)
+ + v(fs8) + v(fs9) + v(fs10) + v(fs11) + v(fs12) + v(fs13) + v(fs14))
+ + v(du0) + v(du1) + v(du2) + v(du3) + v(du4) + v(du5) + v(du6) + v(du7) + v(du8) + v(du9)
+ + v(du10) + v(du11) + v(du12) + v(du13) + v(du14) + v(du15) + v(du16) + v(du17) + v(du18) + v(du19)
+ + v(du20) + v(du21) + v(du22) + v(du23) + v(du24) + v(du25) + v(du26) + v(du27) + v(du28) + v(du29) + v(du30) + v(du31)) / v(vdd)

* Frequency and phase deviation (cycles)
bfrequency frequency 0 v = f_top * exp(-band_step * v(coarse)) - f_lsb * v(fine)
bdeviation 0 deviation i = v(dco_en) > v(vdd) / 2 ? (v(frequency) - f_nominal) * 1e-9 : 0
cdeviation deviation 0 1e-9
rdeviation deviation 0 1e15

* Output and divider
bclk clk_out 0 v = v(vdd) / 2 * (1 + tanh(4 * sin(2 * pi * (f_nominal * time + v(deviation)))))
bdivider divided 0 v = sin(2 * pi * ((f_nominal * time + v(deviation)) / 16 - divider_phase))
bdiv_p div_p 0 v = v(vdd) / 2 * (1 + tanh(200 * v(divided)))
bdiv_n div_n 0 v = v(vdd) / 2 * (1 - tanh(200 * v(divided)))
bdiv_clk div_clk 0 v = v(div_p)
bdiv_q div_q 0 v = v(vdd) / 2 * (1 + tanh(200 * cos(2 * pi * ((f_nominal * time + v(deviation)) / 16 - divider_phase))))

* Reference and sampler
rref ref_in ref_clk 1
sample_track div_p held_first ref_window 0 sampler
chold_first held_first 0 1f
bwindow_second window_second 0 v = 1 - v(ref_window)
sample_hold held_first held window_second 0 sampler
chold held 0 1f
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e12
bearly early 0 v = v(held) > v(vdd) / 2 ? v(vdd) : 0
.ends analog_behavioural
