* ----------------------------------------------------------------------------
* div2_tspc.sp : TSPC divide-by-two with reset
* ----------------------------------------------------------------------------

.subckt div2_tspc vdd vss clk rst q qb

* Reset holds dyn low, so state is high and q is low. After rst falls, q rises on the
* first clk rising edge that comes at least 180 ps later (ss), because dyn must first
* precharge through p4 and p5 while clk is low.

* reset buffer
Xrn1  rst_n   rst     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, reset is static
Xrp1  rst_n   rst     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos for a centred threshold
Xrn2  rst_i   rst_n   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives two gates
Xrp2  rst_i   rst_n   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos

* p latch, open while clk is low
Xp1   lp_s    state   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ stacked pull-up must settle latch_p within clk low
Xp2   latch_p clk     lp_s    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as p1, one clk gate of four
Xn3   latch_p state   vss     vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ single device, about half the stacked pmos

* precharged n stage, evaluates while clk is high
Xp4   dyn_r   rst_i   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ reset cut-off, on the supply side so dyn_r stays at vdd
Xp5   dyn     clk     dyn_r   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ precharge through two pmos within half a cycle
Xn6   dyn     latch_p dyn_s   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ evaluate stack, 4.5 GHz toggle at ss
Xn7   dyn_s   clk     vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ same as n6
Xn8   dyn     rst_i   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds dyn low with p4 off

* n latch, output fed back as data
Xp9   state   dyn     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ also sets state high in reset
Xn10  state   clk     state_s vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ matches the evaluate stack
Xn11  state_s dyn     vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ same as n10

* output inverters
Xn12  q       state   vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives about 5 fF of first static stage
Xp12  q       state   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ 2x nmos for equal edges
Xn13  qb      q       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, qb is lightly loaded
Xp13  qb      q       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos

.ends div2_tspc
