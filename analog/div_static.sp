* ----------------------------------------------------------------------------
* div_static.sp : three static toggle stages dividing by eight
* ----------------------------------------------------------------------------

.subckt div_static vdd vss d2 rst div_p div_n div_clk div_q

* reset and clock inverters
Xrn    rst_n   rst     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, reset is static
Xrp    rst_n   rst     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos
Xckn   d2b     d2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ complement of the 800 MHz clock, one fanout
Xckp   d2b     d2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos

* Each stage toggles on the rising edge of its clock. Masters need no reset because
* every clock is low while rst is high, so each master copies its own stage output.
* Stages 2 and 3 take the previous nand output as ck complement, which leads ck by one
* inverter. The race path through both pass gates is three gates long, so this is safe.

* stage 1, 400 MHz
Xmtn1  m1      d2b     q1      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, master input gate
Xmtp1  m1      d2      q1      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xmin1  mb1     m1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives slave gate and feedback
Xmip1  mb1     m1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos
Xmfp1  m1_fp   mb1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper, master holds while ck is high
Xmfq1  m1      d2b     m1_fp   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xmfm1  m1      d2      m1_fn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xmfn1  m1_fn   mb1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xstn1  s1      d2      mb1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, slave input gate
Xstp1  s1      d2b     mb1     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xsgn1  sb1     s1      s1_nd   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, 2x minimum
Xsgm1  s1_nd   rst_n   vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset input of the nand, same as sgn
Xsgp1  sb1     s1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pull-up, equal edges with the stack
Xsgq1  sb1     rst_n   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ forces sb high in reset
Xsfp1  s1_fp   sb1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper, slave holds while ck is low
Xsfq1  s1      d2      s1_fp   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xsfm1  s1      d2b     s1_fn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xsfn1  s1_fn   sb1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xson1  q1      sb1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the next stage clock
Xsop1  q1      sb1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos

* stage 2, 200 MHz
Xmtn2  m2      sb1     q2      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xmtp2  m2      q1      q2      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xmin2  mb2     m2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xmip2  mb2     m2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos
Xmfp2  m2_fp   mb2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xmfq2  m2      sb1     m2_fp   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xmfm2  m2      q1      m2_fn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xmfn2  m2_fn   mb2     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xstn2  s2      q1      mb2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xstp2  s2      sb1     mb2     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xsgn2  sb2     s2      s2_nd   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x minimum, stacked
Xsgm2  s2_nd   rst_n   vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as sgn
Xsgp2  sb2     s2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ equal edges with the stack
Xsgq2  sb2     rst_n   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ forces sb high in reset
Xsfp2  s2_fp   sb2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xsfq2  s2      q1      s2_fp   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xsfm2  s2      sb1     s2_fn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xsfn2  s2_fn   sb2     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xson2  q2      sb2     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the next stage clock
Xsop2  q2      sb2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos

* stage 3, 100 MHz
Xmtn3  m3      sb2     q3      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xmtp3  m3      q2      q3      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xmin3  mb3     m3      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xmip3  mb3     m3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos
Xmfp3  m3_fp   mb3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xmfq3  m3      sb2     m3_fp   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xmfm3  m3      q2      m3_fn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xmfn3  m3_fn   mb3     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xstn3  s3      q2      mb3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xstp3  s3      sb2     mb3     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xsgn3  sb3     s3      s3_nd   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x minimum, stacked
Xsgm3  s3_nd   rst_n   vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as sgn
Xsgp3  sb3     s3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ equal edges with the stack
Xsgq3  sb3     rst_n   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ forces sb high in reset
Xsfp3  s3_fp   sb3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xsfq3  s3      q2      s3_fp   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xsfm3  s3      sb2     s3_fn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xsfn3  s3_fn   sb3     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
Xson3  q3      sb3     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the splitter and the master input
Xsop3  q3      sb3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos

* phase splitter
Xp1n   p_pre   q3      vss     vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98 ps=2.98  $ predriver, fanout about 3
Xp1p   p_pre   q3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38 ps=5.38  $ 2x nmos
Xp2n   div_p   p_pre   vss     vss  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58  $ 10 fF sampler gate, 6 fF wire and the cross pair
Xp2p   div_p   p_pre   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.5  l=0.15 nf=1 ad=1.305  as=1.305  pd=9.58 ps=9.58  $ 1.8x nmos puts the p/n crossing at mid-rail
Xtgn   n_pre   vdd     q3      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ always-on pass gate, delay equal to the p_pre inverter
Xtgp   n_pre   vss     q3      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ 2x nmos so both edges match that inverter
Xn2n   div_n   n_pre   vss     vss  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58  $ same as p2n
Xn2p   div_n   n_pre   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.5  l=0.15 nf=1 ad=1.305  as=1.305  pd=9.58 ps=9.58  $ same as p2p

* The weak cross pair pulls the div_p and div_n crossings together at every corner.
Xxan   div_n   div_p   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, about a sixth of the driver
Xxap   div_n   div_p   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos
Xxbn   div_p   div_n   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as xan
Xxbp   div_p   div_n   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xap

* logic clock and quadrature outputs
Xcn    div_clk sb3     vss     vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98 ps=2.98  $ 10 fF logic clock input plus wire
Xcp    div_clk sb3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38 ps=5.38  $ 2x nmos
Xqn    div_q   mb3     vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ 5 fF slip detector input plus wire
Xqp    div_q   mb3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  $ 2x nmos

.ends div_static
