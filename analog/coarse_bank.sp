* ----------------------------------------------------------------------------
* coarse_bank.sp : binary switched MIM coarse bank, five bits
* ----------------------------------------------------------------------------

* Each bit has a MIM from each tank side (top plate on the tank) to its own
* switch node and an nfet from that node to m. The return is m, not ground,
* because the common-mode second-harmonic short of the tank runs through m.
* While a bit is off, a long pfet holds its switch nodes at vdd, which keeps
* the switch off over the whole swing and its drain junction small.

* Switches use 8 um fingers, so that w and w/nf fall in the same model bin
* (ngspice bins by total width and evaluates at w/nf).

* Pull-ups are 0.42/4 for bit 0 and scale in width with the bit, so every
* switch node is back at vdd within about 200 ns after its bit turns off. A
* longer pull-up adds loss through its distributed channel.

.subckt coarse_bank xp xn m c0 c1 c2 c3 c4 vdd vss

* ----------------------------------------------------------------------------
* Bit 0, 1 LSB
* ----------------------------------------------------------------------------

* control buffer
* second stage scaled with the bit, 72 um of switch gate to drive
XMb0a_n     cb0 c0 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb0a_p     cb0 c0 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb0b_n     g0 cb0 vss vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb0b_p     g0 cb0 vdd vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* xp side
* MIM 171f, switch 72 um in 8 um fingers for Ron C omega near 1/55 at tt
XCp0         xp sp0  sky130_fd_pr__cap_mim_m3_1  w=9.097 l=9.097
XMsp0       sp0 g0 m vss  sky130_fd_pr__nfet_01v8  w=72 l=0.15 nf=9
+ ad=11.6 as=11.6 pd=82.9 ps=82.9
XMup0       sp0 g0 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* met3 bottom plate to substrate, estimate
Cbot_p0      sp0 vss  4.275f

* xn side
* MIM 171f, switch 72 um in 8 um fingers for Ron C omega near 1/55 at tt
XCn0         xn sn0  sky130_fd_pr__cap_mim_m3_1  w=9.097 l=9.097
XMsn0       sn0 g0 m vss  sky130_fd_pr__nfet_01v8  w=72 l=0.15 nf=9
+ ad=11.6 as=11.6 pd=82.9 ps=82.9
XMun0       sn0 g0 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* met3 bottom plate to substrate, estimate
Cbot_n0      sn0 vss  4.275f

* ----------------------------------------------------------------------------
* Bit 1, 2 LSB
* ----------------------------------------------------------------------------

* control buffer
* second stage scaled with the bit, 144 um of switch gate to drive
XMb1a_n     cb1 c1 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1a_p     cb1 c1 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb1b_n     g1 cb1 vss vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1b_p     g1 cb1 vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* xp side
* MIM 342f, switch 144 um in 8 um fingers for Ron C omega near 1/55 at tt
XCp1         xp sp1  sky130_fd_pr__cap_mim_m3_1  w=12.927 l=12.927
XMsp1       sp1 g1 m vss  sky130_fd_pr__nfet_01v8  w=144 l=0.15 nf=18
+ ad=20.88 as=23.2 pd=149.2 ps=165.8
XMup1       sp1 g1 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=4 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* met3 bottom plate to substrate, estimate
Cbot_p1      sp1 vss  8.55f

* xn side
* MIM 342f, switch 144 um in 8 um fingers for Ron C omega near 1/55 at tt
XCn1         xn sn1  sky130_fd_pr__cap_mim_m3_1  w=12.927 l=12.927
XMsn1       sn1 g1 m vss  sky130_fd_pr__nfet_01v8  w=144 l=0.15 nf=18
+ ad=20.88 as=23.2 pd=149.2 ps=165.8
XMun1       sn1 g1 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=4 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* met3 bottom plate to substrate, estimate
Cbot_n1      sn1 vss  8.55f

* ----------------------------------------------------------------------------
* Bit 2, 4 LSB
* ----------------------------------------------------------------------------

* control buffer
* second stage scaled with the bit, 288 um of switch gate to drive
XMb2a_n     cb2 c2 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb2a_p     cb2 c2 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2b_n     g2 cb2 vss vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2b_p     g2 cb2 vdd vdd  sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* xp side
* MIM 684f, switch 288 um in 8 um fingers for Ron C omega near 1/55 at tt
XCp2         xp sp2  sky130_fd_pr__cap_mim_m3_1  w=18.343 l=18.343
XMsp2       sp2 g2 m vss  sky130_fd_pr__nfet_01v8  w=288 l=0.15 nf=36
+ ad=41.76 as=44.08 pd=298.4 ps=315
XMup2       sp2 g2 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=4 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* met3 bottom plate to substrate, estimate
Cbot_p2      sp2 vss  17.1f

* xn side
* MIM 684f, switch 288 um in 8 um fingers for Ron C omega near 1/55 at tt
XCn2         xn sn2  sky130_fd_pr__cap_mim_m3_1  w=18.343 l=18.343
XMsn2       sn2 g2 m vss  sky130_fd_pr__nfet_01v8  w=288 l=0.15 nf=36
+ ad=41.76 as=44.08 pd=298.4 ps=315
XMun2       sn2 g2 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=4 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* met3 bottom plate to substrate, estimate
Cbot_n2      sn2 vss  17.1f

* ----------------------------------------------------------------------------
* Bit 3, 8 LSB
* ----------------------------------------------------------------------------

* control buffer
* second stage scaled with the bit, 576 um of switch gate to drive
XMb3a_n     cb3 c3 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb3a_p     cb3 c3 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb3b_n     g3 cb3 vss vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb3b_p     g3 cb3 vdd vdd  sky130_fd_pr__pfet_01v8  w=16 l=0.15 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* xp side
* MIM 1368f, switch 576 um in 8 um fingers for Ron C omega near 1/55 at tt
XCp3         xp sp3  sky130_fd_pr__cap_mim_m3_1  w=26.003 l=26.003
XMsp3       sp3 g3 m vss  sky130_fd_pr__nfet_01v8  w=576 l=0.15 nf=72
+ ad=83.52 as=85.84 pd=596.9 ps=613.5
XMup3       sp3 g3 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=4 nf=1
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* met3 bottom plate to substrate, estimate
Cbot_p3      sp3 vss  34.2f

* xn side
* MIM 1368f, switch 576 um in 8 um fingers for Ron C omega near 1/55 at tt
XCn3         xn sn3  sky130_fd_pr__cap_mim_m3_1  w=26.003 l=26.003
XMsn3       sn3 g3 m vss  sky130_fd_pr__nfet_01v8  w=576 l=0.15 nf=72
+ ad=83.52 as=85.84 pd=596.9 ps=613.5
XMun3       sn3 g3 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=4 nf=1
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* met3 bottom plate to substrate, estimate
Cbot_n3      sn3 vss  34.2f

* ----------------------------------------------------------------------------
* Bit 4, 16 LSB
* ----------------------------------------------------------------------------

* control buffer
* second stage scaled with the bit, 1152 um of switch gate to drive
XMb4a_n     cb4 c4 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb4a_p     cb4 c4 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb4b_n     g4 cb4 vss vss  sky130_fd_pr__nfet_01v8  w=16 l=0.15 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XMb4b_p     g4 cb4 vdd vdd  sky130_fd_pr__pfet_01v8  w=32 l=0.15 nf=1
+ ad=9.28 as=9.28 pd=64.58 ps=64.58

* xp side
* MIM 2736f, switch 1152 um in 8 um fingers for Ron C omega near 1/55 at tt
XCp4         xp sp4  sky130_fd_pr__cap_mim_m3_1  w=36.836 l=36.836
XMsp4a      sp4 g4 m vss  sky130_fd_pr__nfet_01v8  w=576 l=0.15 nf=72
+ ad=83.52 as=85.84 pd=596.9 ps=613.5
XMsp4b      sp4 g4 m vss  sky130_fd_pr__nfet_01v8  w=576 l=0.15 nf=72
+ ad=83.52 as=85.84 pd=596.9 ps=613.5
XMup4       sp4 g4 vdd vdd  sky130_fd_pr__pfet_01v8  w=6.72 l=4 nf=1
+ ad=1.949 as=1.949 pd=14.02 ps=14.02
* met3 bottom plate to substrate, estimate
Cbot_p4      sp4 vss  68.4f

* xn side
* MIM 2736f, switch 1152 um in 8 um fingers for Ron C omega near 1/55 at tt
XCn4         xn sn4  sky130_fd_pr__cap_mim_m3_1  w=36.836 l=36.836
XMsn4a      sn4 g4 m vss  sky130_fd_pr__nfet_01v8  w=576 l=0.15 nf=72
+ ad=83.52 as=85.84 pd=596.9 ps=613.5
XMsn4b      sn4 g4 m vss  sky130_fd_pr__nfet_01v8  w=576 l=0.15 nf=72
+ ad=83.52 as=85.84 pd=596.9 ps=613.5
XMun4       sn4 g4 vdd vdd  sky130_fd_pr__pfet_01v8  w=6.72 l=4 nf=1
+ ad=1.949 as=1.949 pd=14.02 ps=14.02
* met3 bottom plate to substrate, estimate
Cbot_n4      sn4 vss  68.4f

* The switch is split into 2 devices because the nfet_01v8 model bins
* stop at 1010 um of total width.

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_xp    xp  vss  30f
Cwire_xn    xn  vss  30f

.ends coarse_bank
