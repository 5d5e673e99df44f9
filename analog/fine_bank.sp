* ----------------------------------------------------------------------------
* fine_bank.sp : segmented MOS capacitor fine bank
* ----------------------------------------------------------------------------

* A unit is one nfet gate on each tank side with source and drain tied to one
* driver output. A high control bit pulls the channel low, so the channel
* inverts and adds capacitance. A low bit lifts it to vdd and leaves only the
* overlap and depletion capacitance.

* Bits b0 to b6 hold 1 to 64 LSB and each segment s0 to s14 holds 128 LSB,
* under the thermometer decode of the logic.

* The capacitor length of 0.26 sets the LSB at the running tank level of
* 0.61 V, about 0.34 fF a side or 29 kHz at 1.61 GHz (band 12 at tt).

* Every capacitor and every driver nfet is made of 0.42 um fingers, one
* finger an LSB, so that each bit is an exact multiple of b0 in the model
* (ngspice bins and evaluates each finger at w/nf). With the earlier single
* fingers of trimmed width the segment boundary missed 1 LSB by 0.47 at ss.
* The drawn bank places the units as separate cells.

* The driver nfet scales with the bit, so that each unit sees the same
* driver resistance per LSB for the second-harmonic common-mode current of
* its capacitors.

* A carry swaps up to 255 LSB between the binary bits and a segment, so
* every unit must move at one moment after its logic edge, whichever way it
* goes and whichever bit it belongs to. A unit that moves early or late
* leaves the capacitance wrong for that time and moves its charge at
* another tank phase, and both are left in the DCO's phase. Every input
* therefore passes the same four inverters into the same gate load: the
* first stage is an inv_1's load (0.42/1.26), the others step up at a
* fan-out of 2.7 with pfets 2.5 times the nfet, and a binary bit's scaled
* driver is made up to a segment's driver by a dummy gate pair whose drain
* and source sit on their rails. The pull-up pfet of each driver is 0.75 of
* its nfet (b0 has the minimum 0.42), which moves a unit's capacitance as
* long after a falling logic edge as after a rising one within 4 ps at tt,
* 20 ps sooner at ss and 13 ps later at ff. Bits b1 to s14 move within 7
* ps of each other and b0 within 16 ps (bank on a held tank).

* The first cut had minimum pull-ups, which turned a unit off 0.3 to 0.4 ns
* later than it turned on. Drivers of balanced strength behind chains of
* two stages for b2 to b5 and none for b0 and b1 left the binary bits 20 to
* 40 ps ahead of the segments and kicked the phase by 0.19 ps in a round
* trip across 1087/1088 at tt, at one tank phase.

.subckt fine_bank xp xn b0 b1 b2 b3 b4 b5 b6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 vdd vss

* ----------------------------------------------------------------------------
* Binary bits, 1 to 64 LSB
* ----------------------------------------------------------------------------

* b0, 1 LSB
* input chain
XMi1b0_n    g1b0 b0 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1b0_p    g1b0 b0 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2b0_n    g2b0 g1b0 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2b0_p    g2b0 g1b0 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3b0_n    g3b0 g2b0 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3b0_p    g3b0 g2b0 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4b0_n    g4b0 g3b0 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4b0_p    g4b0 g3b0 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
* dummy gate, the rest of a segment's driver
XMxb0_n     vss g4b0 vss vss  sky130_fd_pr__nfet_01v8  w=53.34 l=0.15 nf=11
+ ad=15.47 as=15.47 pd=113.1 ps=113.1
XMxb0_p     vdd g4b0 vdd vdd  sky130_fd_pr__pfet_01v8  w=39.9 l=0.15 nf=11
+ ad=11.57 as=11.57 pd=86.18 ps=86.18
* driver
XMdb0_n     sdb0 g4b0 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdb0_p     sdb0 g4b0 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* capacitors
XMvb0_p     sdb0 xp sdb0 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvb0_n     sdb0 xn sdb0 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b1, 2 LSB
XMi1b1_n    g1b1 b1 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1b1_p    g1b1 b1 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2b1_n    g2b1 g1b1 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2b1_p    g2b1 g1b1 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3b1_n    g3b1 g2b1 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3b1_p    g3b1 g2b1 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4b1_n    g4b1 g3b1 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4b1_p    g4b1 g3b1 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMxb1_n     vss g4b1 vss vss  sky130_fd_pr__nfet_01v8  w=52.92 l=0.15 nf=11
+ ad=15.35 as=15.35 pd=112.2 ps=112.2
XMxb1_p     vdd g4b1 vdd vdd  sky130_fd_pr__pfet_01v8  w=39.69 l=0.15 nf=11
+ ad=11.51 as=11.51 pd=85.76 ps=85.76
XMdb1_n     sdb1 g4b1 vss vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=2
+ ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XMdb1_p     sdb1 g4b1 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.63 l=0.15 nf=1
+ ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMvb1_p     sdb1 xp sdb1 vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.26 nf=2
+ ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XMvb1_n     sdb1 xn sdb1 vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.26 nf=2
+ ad=0.2436 as=0.2436 pd=2.84 ps=2.84

* b2, 4 LSB
XMi1b2_n    g1b2 b2 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1b2_p    g1b2 b2 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2b2_n    g2b2 g1b2 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2b2_p    g2b2 g1b2 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3b2_n    g3b2 g2b2 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3b2_p    g3b2 g2b2 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4b2_n    g4b2 g3b2 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4b2_p    g4b2 g3b2 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMxb2_n     vss g4b2 vss vss  sky130_fd_pr__nfet_01v8  w=52.08 l=0.15 nf=11
+ ad=15.1 as=15.1 pd=110.5 ps=110.5
XMxb2_p     vdd g4b2 vdd vdd  sky130_fd_pr__pfet_01v8  w=39.06 l=0.15 nf=11
+ ad=11.33 as=11.33 pd=84.5 ps=84.5
XMdb2_n     sdb2 g4b2 vss vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMdb2_p     sdb2 g4b2 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=2
+ ad=0.3654 as=0.3654 pd=3.68 ps=3.68
XMvb2_p     sdb2 xp sdb2 vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.26 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvb2_n     sdb2 xn sdb2 vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.26 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68

* b3, 8 LSB
XMi1b3_n    g1b3 b3 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1b3_p    g1b3 b3 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2b3_n    g2b3 g1b3 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2b3_p    g2b3 g1b3 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3b3_n    g3b3 g2b3 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3b3_p    g3b3 g2b3 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4b3_n    g4b3 g3b3 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4b3_p    g4b3 g3b3 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMxb3_n     vss g4b3 vss vss  sky130_fd_pr__nfet_01v8  w=50.4 l=0.15 nf=11
+ ad=14.62 as=14.62 pd=107.2 ps=107.2
XMxb3_p     vdd g4b3 vdd vdd  sky130_fd_pr__pfet_01v8  w=37.8 l=0.15 nf=11
+ ad=10.96 as=10.96 pd=81.98 ps=81.98
XMdb3_n     sdb3 g4b3 vss vss  sky130_fd_pr__nfet_01v8  w=3.36 l=0.15 nf=8
+ ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XMdb3_p     sdb3 g4b3 vdd vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15 nf=3
+ ad=0.7308 as=0.7308 pd=6.78 ps=6.78
XMvb3_p     sdb3 xp sdb3 vss  sky130_fd_pr__nfet_01v8  w=3.36 l=0.26 nf=8
+ ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XMvb3_n     sdb3 xn sdb3 vss  sky130_fd_pr__nfet_01v8  w=3.36 l=0.26 nf=8
+ ad=0.9744 as=0.9744 pd=11.36 ps=11.36

* b4, 16 LSB
XMi1b4_n    g1b4 b4 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1b4_p    g1b4 b4 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2b4_n    g2b4 g1b4 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2b4_p    g2b4 g1b4 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3b4_n    g3b4 g2b4 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3b4_p    g3b4 g2b4 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4b4_n    g4b4 g3b4 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4b4_p    g4b4 g3b4 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMxb4_n     vss g4b4 vss vss  sky130_fd_pr__nfet_01v8  w=47.04 l=0.15 nf=10
+ ad=13.64 as=13.64 pd=99.88 ps=99.88
XMxb4_p     vdd g4b4 vdd vdd  sky130_fd_pr__pfet_01v8  w=35.28 l=0.15 nf=10
+ ad=10.23 as=10.23 pd=76.36 ps=76.36
XMdb4_n     sdb4 g4b4 vss vss  sky130_fd_pr__nfet_01v8  w=6.72 l=0.15 nf=16
+ ad=1.949 as=1.949 pd=22.72 ps=22.72
XMdb4_p     sdb4 g4b4 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.04 l=0.15 nf=6
+ ad=1.462 as=1.462 pd=13.56 ps=13.56
XMvb4_p     sdb4 xp sdb4 vss  sky130_fd_pr__nfet_01v8  w=6.72 l=0.26 nf=16
+ ad=1.949 as=1.949 pd=22.72 ps=22.72
XMvb4_n     sdb4 xn sdb4 vss  sky130_fd_pr__nfet_01v8  w=6.72 l=0.26 nf=16
+ ad=1.949 as=1.949 pd=22.72 ps=22.72

* b5, 32 LSB
XMi1b5_n    g1b5 b5 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1b5_p    g1b5 b5 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2b5_n    g2b5 g1b5 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2b5_p    g2b5 g1b5 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3b5_n    g3b5 g2b5 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3b5_p    g3b5 g2b5 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4b5_n    g4b5 g3b5 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4b5_p    g4b5 g3b5 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMxb5_n     vss g4b5 vss vss  sky130_fd_pr__nfet_01v8  w=40.32 l=0.15 nf=9
+ ad=11.69 as=11.69 pd=85.86 ps=85.86
XMxb5_p     vdd g4b5 vdd vdd  sky130_fd_pr__pfet_01v8  w=30.24 l=0.15 nf=9
+ ad=8.77 as=8.77 pd=65.7 ps=65.7
XMdb5_n     sdb5 g4b5 vss vss  sky130_fd_pr__nfet_01v8  w=13.44 l=0.15 nf=32
+ ad=3.898 as=3.898 pd=45.44 ps=45.44
XMdb5_p     sdb5 g4b5 vdd vdd  sky130_fd_pr__pfet_01v8  w=10.08 l=0.15 nf=12
+ ad=2.923 as=2.923 pd=27.12 ps=27.12
XMvb5_p     sdb5 xp sdb5 vss  sky130_fd_pr__nfet_01v8  w=13.44 l=0.26 nf=32
+ ad=3.898 as=3.898 pd=45.44 ps=45.44
XMvb5_n     sdb5 xn sdb5 vss  sky130_fd_pr__nfet_01v8  w=13.44 l=0.26 nf=32
+ ad=3.898 as=3.898 pd=45.44 ps=45.44

* b6, 64 LSB
XMi1b6_n    g1b6 b6 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1b6_p    g1b6 b6 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2b6_n    g2b6 g1b6 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2b6_p    g2b6 g1b6 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3b6_n    g3b6 g2b6 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3b6_p    g3b6 g2b6 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4b6_n    g4b6 g3b6 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4b6_p    g4b6 g3b6 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMxb6_n     vss g4b6 vss vss  sky130_fd_pr__nfet_01v8  w=26.88 l=0.15 nf=6
+ ad=7.795 as=7.795 pd=57.24 ps=57.24
XMxb6_p     vdd g4b6 vdd vdd  sky130_fd_pr__pfet_01v8  w=20.16 l=0.15 nf=6
+ ad=5.846 as=5.846 pd=43.8 ps=43.8
XMdb6_n     sdb6 g4b6 vss vss  sky130_fd_pr__nfet_01v8  w=26.88 l=0.15 nf=64
+ ad=7.795 as=7.795 pd=90.88 ps=90.88
XMdb6_p     sdb6 g4b6 vdd vdd  sky130_fd_pr__pfet_01v8  w=20.16 l=0.15 nf=24
+ ad=5.846 as=5.846 pd=54.24 ps=54.24
XMvb6_p     sdb6 xp sdb6 vss  sky130_fd_pr__nfet_01v8  w=26.88 l=0.26 nf=64
+ ad=7.795 as=7.795 pd=90.88 ps=90.88
XMvb6_n     sdb6 xn sdb6 vss  sky130_fd_pr__nfet_01v8  w=26.88 l=0.26 nf=64
+ ad=7.795 as=7.795 pd=90.88 ps=90.88

* ----------------------------------------------------------------------------
* Segments, 128 LSB each
* ----------------------------------------------------------------------------

* s0, 128 LSB
* input chain
XMi1s0_n    g1s0 s0 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s0_p    g1s0 s0 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s0_n    g2s0 g1s0 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s0_p    g2s0 g1s0 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s0_n    g3s0 g2s0 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s0_p    g3s0 g2s0 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s0_n    g4s0 g3s0 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s0_p    g4s0 g3s0 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
* driver
XMds0_n     sds0 g4s0 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds0_p     sds0 g4s0 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
* capacitors
XMvs0_p     sds0 xp sds0 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs0_n     sds0 xn sds0 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s1
XMi1s1_n    g1s1 s1 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s1_p    g1s1 s1 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s1_n    g2s1 g1s1 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s1_p    g2s1 g1s1 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s1_n    g3s1 g2s1 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s1_p    g3s1 g2s1 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s1_n    g4s1 g3s1 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s1_p    g4s1 g3s1 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds1_n     sds1 g4s1 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds1_p     sds1 g4s1 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs1_p     sds1 xp sds1 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs1_n     sds1 xn sds1 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s2
XMi1s2_n    g1s2 s2 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s2_p    g1s2 s2 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s2_n    g2s2 g1s2 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s2_p    g2s2 g1s2 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s2_n    g3s2 g2s2 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s2_p    g3s2 g2s2 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s2_n    g4s2 g3s2 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s2_p    g4s2 g3s2 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds2_n     sds2 g4s2 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds2_p     sds2 g4s2 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs2_p     sds2 xp sds2 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs2_n     sds2 xn sds2 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s3
XMi1s3_n    g1s3 s3 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s3_p    g1s3 s3 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s3_n    g2s3 g1s3 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s3_p    g2s3 g1s3 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s3_n    g3s3 g2s3 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s3_p    g3s3 g2s3 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s3_n    g4s3 g3s3 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s3_p    g4s3 g3s3 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds3_n     sds3 g4s3 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds3_p     sds3 g4s3 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs3_p     sds3 xp sds3 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs3_n     sds3 xn sds3 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s4
XMi1s4_n    g1s4 s4 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s4_p    g1s4 s4 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s4_n    g2s4 g1s4 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s4_p    g2s4 g1s4 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s4_n    g3s4 g2s4 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s4_p    g3s4 g2s4 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s4_n    g4s4 g3s4 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s4_p    g4s4 g3s4 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds4_n     sds4 g4s4 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds4_p     sds4 g4s4 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs4_p     sds4 xp sds4 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs4_n     sds4 xn sds4 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s5
XMi1s5_n    g1s5 s5 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s5_p    g1s5 s5 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s5_n    g2s5 g1s5 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s5_p    g2s5 g1s5 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s5_n    g3s5 g2s5 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s5_p    g3s5 g2s5 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s5_n    g4s5 g3s5 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s5_p    g4s5 g3s5 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds5_n     sds5 g4s5 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds5_p     sds5 g4s5 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs5_p     sds5 xp sds5 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs5_n     sds5 xn sds5 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s6
XMi1s6_n    g1s6 s6 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s6_p    g1s6 s6 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s6_n    g2s6 g1s6 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s6_p    g2s6 g1s6 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s6_n    g3s6 g2s6 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s6_p    g3s6 g2s6 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s6_n    g4s6 g3s6 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s6_p    g4s6 g3s6 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds6_n     sds6 g4s6 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds6_p     sds6 g4s6 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs6_p     sds6 xp sds6 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs6_n     sds6 xn sds6 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s7
XMi1s7_n    g1s7 s7 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s7_p    g1s7 s7 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s7_n    g2s7 g1s7 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s7_p    g2s7 g1s7 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s7_n    g3s7 g2s7 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s7_p    g3s7 g2s7 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s7_n    g4s7 g3s7 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s7_p    g4s7 g3s7 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds7_n     sds7 g4s7 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds7_p     sds7 g4s7 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs7_p     sds7 xp sds7 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs7_n     sds7 xn sds7 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s8
XMi1s8_n    g1s8 s8 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s8_p    g1s8 s8 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s8_n    g2s8 g1s8 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s8_p    g2s8 g1s8 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s8_n    g3s8 g2s8 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s8_p    g3s8 g2s8 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s8_n    g4s8 g3s8 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s8_p    g4s8 g3s8 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds8_n     sds8 g4s8 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds8_p     sds8 g4s8 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs8_p     sds8 xp sds8 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs8_n     sds8 xn sds8 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s9
XMi1s9_n    g1s9 s9 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s9_p    g1s9 s9 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s9_n    g2s9 g1s9 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s9_p    g2s9 g1s9 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s9_n    g3s9 g2s9 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s9_p    g3s9 g2s9 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s9_n    g4s9 g3s9 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s9_p    g4s9 g3s9 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds9_n     sds9 g4s9 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds9_p     sds9 g4s9 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs9_p     sds9 xp sds9 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs9_n     sds9 xn sds9 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s10
XMi1s10_n   g1s10 s10 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s10_p   g1s10 s10 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s10_n   g2s10 g1s10 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s10_p   g2s10 g1s10 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s10_n   g3s10 g2s10 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s10_p   g3s10 g2s10 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s10_n   g4s10 g3s10 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s10_p   g4s10 g3s10 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds10_n    sds10 g4s10 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds10_p    sds10 g4s10 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs10_p    sds10 xp sds10 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs10_n    sds10 xn sds10 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s11
XMi1s11_n   g1s11 s11 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s11_p   g1s11 s11 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s11_n   g2s11 g1s11 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s11_p   g2s11 g1s11 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s11_n   g3s11 g2s11 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s11_p   g3s11 g2s11 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s11_n   g4s11 g3s11 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s11_p   g4s11 g3s11 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds11_n    sds11 g4s11 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds11_p    sds11 g4s11 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs11_p    sds11 xp sds11 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs11_n    sds11 xn sds11 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s12
XMi1s12_n   g1s12 s12 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s12_p   g1s12 s12 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s12_n   g2s12 g1s12 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s12_p   g2s12 g1s12 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s12_n   g3s12 g2s12 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s12_p   g3s12 g2s12 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s12_n   g4s12 g3s12 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s12_p   g4s12 g3s12 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds12_n    sds12 g4s12 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds12_p    sds12 g4s12 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs12_p    sds12 xp sds12 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs12_n    sds12 xn sds12 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s13
XMi1s13_n   g1s13 s13 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s13_p   g1s13 s13 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s13_n   g2s13 g1s13 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s13_p   g2s13 g1s13 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s13_n   g3s13 g2s13 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s13_p   g3s13 g2s13 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s13_n   g4s13 g3s13 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s13_p   g4s13 g3s13 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds13_n    sds13 g4s13 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds13_p    sds13 g4s13 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs13_p    sds13 xp sds13 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs13_n    sds13 xn sds13 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* s14
XMi1s14_n   g1s14 s14 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1s14_p   g1s14 s14 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMi2s14_n   g2s14 g1s14 vss vss  sky130_fd_pr__nfet_01v8  w=1.31 l=0.15 nf=1
+ ad=0.3799 as=0.3799 pd=3.2 ps=3.2
XMi2s14_p   g2s14 g1s14 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.28 l=0.15 nf=1
+ ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XMi3s14_n   g3s14 g2s14 vss vss  sky130_fd_pr__nfet_01v8  w=3.59 l=0.15 nf=2
+ ad=1.041 as=1.041 pd=8.34 ps=8.34
XMi3s14_p   g3s14 g2s14 vdd vdd  sky130_fd_pr__pfet_01v8  w=8.98 l=0.15 nf=2
+ ad=2.604 as=2.604 pd=19.12 ps=19.12
XMi4s14_n   g4s14 g3s14 vss vss  sky130_fd_pr__nfet_01v8  w=9.83 l=0.15 nf=5
+ ad=2.851 as=2.851 pd=22.56 ps=22.56
XMi4s14_p   g4s14 g3s14 vdd vdd  sky130_fd_pr__pfet_01v8  w=24.57 l=0.15 nf=5
+ ad=7.125 as=7.125 pd=52.04 ps=52.04
XMds14_n    sds14 g4s14 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMds14_p    sds14 g4s14 vdd vdd  sky130_fd_pr__pfet_01v8  w=40.32 l=0.15 nf=48
+ ad=11.69 as=11.69 pd=108.5 ps=108.5
XMvs14_p    sds14 xp sds14 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8
XMvs14_n    sds14 xn sds14 vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.26 nf=128
+ ad=15.59 as=15.59 pd=181.8 ps=181.8

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cwire_xp    xp  vss  40f
Cwire_xn    xn  vss  40f

.ends fine_bank
