* ----------------------------------------------------------------------------
* coarse_bank.sp : binary switched MIM coarse bank, five bits
* ----------------------------------------------------------------------------

* Each bit has a MIM from each tank side (top plate on the tank) to its own
* switch node and an nfet from that node to m. The return is m, not ground,
* because the common-mode second-harmonic short of the tank runs through m.
* While a bit is off, a divider of two equal kit resistors from the bit's
* first buffer stage holds each switch node at vdd/2. The node swings about
* 0.5 V either way with the tank, so a node held at vdd would rise above the
* rail and take the off switch beyond its 1.8 V operating range. While the
* bit is on, the first stage is low and the divider carries no current.

* Switches use 8 um fingers, so that w and w/nf fall in the same model bin
* (ngspice bins by total width and evaluates at w/nf).

* Each divider leg is 40 um of xhigh_po for bit 0 and halves with each bit.
* With the bank alone, driven 0.55 V a side at 1.6 GHz, every node settles
* within 10 mV of its bias 180 ns after its bit turns off at ss. A faster
* divider adds loss to the off bit and draws more current from the first
* stage, whose pfet is wider in bits 3 and 4 so that the bias there stays
* within 0.06 V of the other bits.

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
XRup_p0     cb0 sp0 vss  sky130_fd_pr__res_xhigh_po_0p35  l=40.0  ; 295 k, off-node bias
XRdn_p0     sp0 vss vss  sky130_fd_pr__res_xhigh_po_0p35  l=40.0  ; equal leg, vdd/2
* met3 bottom plate to substrate, estimate
Cbot_p0      sp0 vss  4.275f

* xn side
* MIM 171f, switch 72 um in 8 um fingers for Ron C omega near 1/55 at tt
XCn0         xn sn0  sky130_fd_pr__cap_mim_m3_1  w=9.097 l=9.097
XMsn0       sn0 g0 m vss  sky130_fd_pr__nfet_01v8  w=72 l=0.15 nf=9
+ ad=11.6 as=11.6 pd=82.9 ps=82.9
XRup_n0     cb0 sn0 vss  sky130_fd_pr__res_xhigh_po_0p35  l=40.0  ; 295 k, off-node bias
XRdn_n0     sn0 vss vss  sky130_fd_pr__res_xhigh_po_0p35  l=40.0  ; equal leg, vdd/2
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
XRup_p1     cb1 sp1 vss  sky130_fd_pr__res_xhigh_po_0p35  l=20.0  ; 148 k, off-node bias
XRdn_p1     sp1 vss vss  sky130_fd_pr__res_xhigh_po_0p35  l=20.0  ; equal leg, vdd/2
* met3 bottom plate to substrate, estimate
Cbot_p1      sp1 vss  8.55f

* xn side
* MIM 342f, switch 144 um in 8 um fingers for Ron C omega near 1/55 at tt
XCn1         xn sn1  sky130_fd_pr__cap_mim_m3_1  w=12.927 l=12.927
XMsn1       sn1 g1 m vss  sky130_fd_pr__nfet_01v8  w=144 l=0.15 nf=18
+ ad=20.88 as=23.2 pd=149.2 ps=165.8
XRup_n1     cb1 sn1 vss  sky130_fd_pr__res_xhigh_po_0p35  l=20.0  ; 148 k, off-node bias
XRdn_n1     sn1 vss vss  sky130_fd_pr__res_xhigh_po_0p35  l=20.0  ; equal leg, vdd/2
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
XRup_p2     cb2 sp2 vss  sky130_fd_pr__res_xhigh_po_0p35  l=10.0  ; 74 k, off-node bias
XRdn_p2     sp2 vss vss  sky130_fd_pr__res_xhigh_po_0p35  l=10.0  ; equal leg, vdd/2
* met3 bottom plate to substrate, estimate
Cbot_p2      sp2 vss  17.1f

* xn side
* MIM 684f, switch 288 um in 8 um fingers for Ron C omega near 1/55 at tt
XCn2         xn sn2  sky130_fd_pr__cap_mim_m3_1  w=18.343 l=18.343
XMsn2       sn2 g2 m vss  sky130_fd_pr__nfet_01v8  w=288 l=0.15 nf=36
+ ad=41.76 as=44.08 pd=298.4 ps=315
XRup_n2     cb2 sn2 vss  sky130_fd_pr__res_xhigh_po_0p35  l=10.0  ; 74 k, off-node bias
XRdn_n2     sn2 vss vss  sky130_fd_pr__res_xhigh_po_0p35  l=10.0  ; equal leg, vdd/2
* met3 bottom plate to substrate, estimate
Cbot_n2      sn2 vss  17.1f

* ----------------------------------------------------------------------------
* Bit 3, 8 LSB
* ----------------------------------------------------------------------------

* control buffer
* second stage scaled with the bit, 576 um of switch gate to drive
* first-stage pfet 1.26 um, it feeds the 37 k dividers
XMb3a_n     cb3 c3 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb3a_p     cb3 c3 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMb3b_n     g3 cb3 vss vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb3b_p     g3 cb3 vdd vdd  sky130_fd_pr__pfet_01v8  w=16 l=0.15 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* xp side
* MIM 1368f, switch 576 um in 8 um fingers for Ron C omega near 1/55 at tt
XCp3         xp sp3  sky130_fd_pr__cap_mim_m3_1  w=26.003 l=26.003
XMsp3       sp3 g3 m vss  sky130_fd_pr__nfet_01v8  w=576 l=0.15 nf=72
+ ad=83.52 as=85.84 pd=596.9 ps=613.5
XRup_p3     cb3 sp3 vss  sky130_fd_pr__res_xhigh_po_0p35  l=5.0   ; 37 k, off-node bias
XRdn_p3     sp3 vss vss  sky130_fd_pr__res_xhigh_po_0p35  l=5.0   ; equal leg, vdd/2
* met3 bottom plate to substrate, estimate
Cbot_p3      sp3 vss  34.2f

* xn side
* MIM 1368f, switch 576 um in 8 um fingers for Ron C omega near 1/55 at tt
XCn3         xn sn3  sky130_fd_pr__cap_mim_m3_1  w=26.003 l=26.003
XMsn3       sn3 g3 m vss  sky130_fd_pr__nfet_01v8  w=576 l=0.15 nf=72
+ ad=83.52 as=85.84 pd=596.9 ps=613.5
XRup_n3     cb3 sn3 vss  sky130_fd_pr__res_xhigh_po_0p35  l=5.0   ; 37 k, off-node bias
XRdn_n3     sn3 vss vss  sky130_fd_pr__res_xhigh_po_0p35  l=5.0   ; equal leg, vdd/2
* met3 bottom plate to substrate, estimate
Cbot_n3      sn3 vss  34.2f

* ----------------------------------------------------------------------------
* Bit 4, 16 LSB
* ----------------------------------------------------------------------------

* control buffer
* second stage scaled with the bit, 1152 um of switch gate to drive
* first-stage pfet 2.52 um, it feeds the 18 k dividers
XMb4a_n     cb4 c4 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb4a_p     cb4 c4 vdd vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15 nf=1
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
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
XRup_p4     cb4 sp4 vss  sky130_fd_pr__res_xhigh_po_0p35  l=2.5   ; 18 k, off-node bias
XRdn_p4     sp4 vss vss  sky130_fd_pr__res_xhigh_po_0p35  l=2.5   ; equal leg, vdd/2
* met3 bottom plate to substrate, estimate
Cbot_p4      sp4 vss  68.4f

* xn side
* MIM 2736f, switch 1152 um in 8 um fingers for Ron C omega near 1/55 at tt
XCn4         xn sn4  sky130_fd_pr__cap_mim_m3_1  w=36.836 l=36.836
XMsn4a      sn4 g4 m vss  sky130_fd_pr__nfet_01v8  w=576 l=0.15 nf=72
+ ad=83.52 as=85.84 pd=596.9 ps=613.5
XMsn4b      sn4 g4 m vss  sky130_fd_pr__nfet_01v8  w=576 l=0.15 nf=72
+ ad=83.52 as=85.84 pd=596.9 ps=613.5
XRup_n4     cb4 sn4 vss  sky130_fd_pr__res_xhigh_po_0p35  l=2.5   ; 18 k, off-node bias
XRdn_n4     sn4 vss vss  sky130_fd_pr__res_xhigh_po_0p35  l=2.5   ; equal leg, vdd/2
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
