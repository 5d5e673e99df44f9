* ----------------------------------------------------------------------------
* refbuf.sp : two-inverter reference clock sharpener
* ----------------------------------------------------------------------------

.subckt refbuf vdd vss ref_in ref_clk

* input inverter
Xan   ref_b   ref_in  vss     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ fanout about 5 into the driver, 50 ohm input sees under 10 fF
Xap   ref_b   ref_in  vdd     vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ 2.5x nmos, the slow input edge favours a mid-rail threshold

* output driver
Xbn   ref_clk ref_b   vss     vss  sky130_fd_pr__nfet_01v8 w=10   l=0.15 nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16  $ 65 fF load, 35 ps edges at tt
Xbp   ref_clk ref_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.15 nf=4 ad=3.48   as=5.22   pd=25.16 ps=37.74  $ 2.4x nmos for equal output edges

.ends refbuf
