* ----------------------------------------------------------------------------
* bbpd.sp : StrongARM bang-bang phase detector with NAND SR latch
* ----------------------------------------------------------------------------

.subckt bbpd vdd vss ref_clk div_p div_n early

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail: common source below 0.2 V about 25 ps after ref_clk crosses mid-rail
Xtail    tail     ref_clk  vss      vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16

* input pair: w*l = 3.5 um2 gives 2.9 mV sigma of the pair offset (Pelgrom,
* kit matching constant with its small-geometry factor)
Xinp     xp       div_p    tail     vss  sky130_fd_pr__nfet_01v8 w=7   l=0.5  nf=2 ad=1.015 as=2.03  pd=7.58  ps=15.16
Xinn     xn       div_n    tail     vss  sky130_fd_pr__nfet_01v8 w=7   l=0.5  nf=2 ad=1.015 as=2.03  pd=7.58  ps=15.16

* Always-on link between the pair drains. When an input falls below threshold
* during evaluation its own leg can no longer pull down, so the side already
* ahead would stall for hundreds of ps. The link lends it the other input's
* current. Minimum size keeps the integration gain.
Xlink    xp       vdd      xn       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pair: l=0.3 to hold down the latch share of the offset
Xlnp     set_b    reset_b  xp       vss  sky130_fd_pr__nfet_01v8 w=2   l=0.3  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xlnn     reset_b  set_b    xn       vss  sky130_fd_pr__nfet_01v8 w=2   l=0.3  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xlpp     set_b    reset_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.3  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xlpn     reset_b  set_b    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.3  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* Only the outputs are precharged. Leaving xp and xn to sit one threshold
* below vdd removes their discharge from the integration window, which
* shortens the aperture delay.
Xpop     set_b    ref_clk  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78  ps=1.78
Xpon     reset_b  ref_clk  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78  ps=1.78

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------

* set_b and reset_b drive the bottom NMOS of each stack. That gate sees the
* same channel charge in either latch state, so the previous decision does
* not load one StrongARM output more than the other (hysteresis).
Xs1p     early    set_b    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
Xs2p     early    early_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
Xs1n     early    early_b  sm       vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xs2n     sm       set_b    vss      vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xr1p     early_b  reset_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
Xr2p     early_b  early    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
Xr1n     early_b  early    rm       vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xr2n     rm       reset_b  vss      vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire loads (estimates)
* ----------------------------------------------------------------------------

Cwset    set_b    vss      0.5f
Cwreset  reset_b  vss      0.5f
Cwxp     xp       vss      0.5f
Cwxn     xn       vss      0.5f

.ends bbpd
