* ----------------------------------------------------------------------------
* fine_bank.sp : segmented MOS capacitor fine bank
* ----------------------------------------------------------------------------

* A unit is one nfet gate on each tank side with source and drain tied to one
* inverter output. A high control bit pulls the channel low, so the channel
* inverts and adds capacitance. A low bit lifts it to vdd and leaves only the
* overlap and depletion capacitance.

* Bits b0 to b4 are single fingers scaled by w, because a narrow finger in a
* device with nf above 1 can be binned on the total width and leave its bin.
* Bits b5 to b10 are 1 to 32 units of 32 LSB, a unit being the b4 pair
* doubled. Each of these bits is one device with one finger a unit, and the
* drawn bank places the units as separate cells in parallel.

* The capacitor length of 0.26 sets the LSB at the running tank level of
* 0.61 V, where l=0.2 gave only 18.9 kHz.

* The inverter nfet is scaled with the unit, so that each unit sees the same
* driver resistance per LSB for the second-harmonic common-mode current of its
* capacitors. The pfet only lifts the channel while off and stays minimum.

* Inputs b3 to b10 pass two inverters before their drivers, so that each is
* one standard cell's load (1.26 um of gate) instead of up to 444 um at b10.
* The second stage sits near the geometric mean of the two. Drivers b0 to b2
* are 0.84 to 2.1 um of gate, one cell's load already, and take the input
* directly.

.subckt fine_bank xp xn b0 b1 b2 b3 b4 b5 b6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 vdd vss

* ----------------------------------------------------------------------------
* Binary bits, 1 to 16 LSB
* ----------------------------------------------------------------------------

* b0, 1 LSB
* l=0.26 gives about 0.29 fF a side at 0.61 V, about 24 kHz at 1.6 GHz
XMdb0_n     sdb0 b0 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdb0_p     sdb0 b0 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvb0_p     sdb0 xp sdb0 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvb0_n     sdb0 xn sdb0 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b1, 2 LSB, w trimmed from 0.84 to the LSB ratio
XMdb1_n     sdb1 b1 vss vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdb1_p     sdb1 b1 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvb1_p     sdb1 xp sdb1 vss  sky130_fd_pr__nfet_01v8  w=0.88 l=0.26 nf=1
+ ad=0.2552 as=0.2552 pd=2.34 ps=2.34
XMvb1_n     sdb1 xn sdb1 vss  sky130_fd_pr__nfet_01v8  w=0.88 l=0.26 nf=1
+ ad=0.2552 as=0.2552 pd=2.34 ps=2.34

* b2, 4 LSB, w trimmed from 1.68 to the LSB ratio
XMdb2_n     sdb2 b2 vss vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMdb2_p     sdb2 b2 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvb2_p     sdb2 xp sdb2 vss  sky130_fd_pr__nfet_01v8  w=1.755 l=0.26 nf=1
+ ad=0.5089 as=0.5089 pd=4.09 ps=4.09
XMvb2_n     sdb2 xn sdb2 vss  sky130_fd_pr__nfet_01v8  w=1.755 l=0.26 nf=1
+ ad=0.5089 as=0.5089 pd=4.09 ps=4.09

* b3, 8 LSB, w trimmed from 3.36 to the LSB ratio
* input buffer, second stage near the mean of 1.26 and 3.78 um
XMib3_n     nb3 b3 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMib3_p     nb3 b3 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgb3_n     gb3 nb3 vss vss  sky130_fd_pr__nfet_01v8  w=0.72 l=0.15 nf=1
+ ad=0.2088 as=0.2088 pd=2.02 ps=2.02
XMgb3_p     gb3 nb3 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.44 l=0.15 nf=1
+ ad=0.4176 as=0.4176 pd=3.46 ps=3.46
XMdb3_n     sdb3 gb3 vss vss  sky130_fd_pr__nfet_01v8  w=3.36 l=0.15 nf=1
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMdb3_p     sdb3 gb3 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvb3_p     sdb3 xp sdb3 vss  sky130_fd_pr__nfet_01v8  w=3.44 l=0.26 nf=1
+ ad=0.9976 as=0.9976 pd=7.46 ps=7.46
XMvb3_n     sdb3 xn sdb3 vss  sky130_fd_pr__nfet_01v8  w=3.44 l=0.26 nf=1
+ ad=0.9976 as=0.9976 pd=7.46 ps=7.46

* b4, 16 LSB, w trimmed from 6.72 to the LSB ratio
* input buffer, second stage near the mean of 1.26 and 7.14 um
XMib4_n     nb4 b4 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMib4_p     nb4 b4 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgb4_n     gb4 nb4 vss vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgb4_p     gb4 nb4 vdd vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdb4_n     sdb4 gb4 vss vss  sky130_fd_pr__nfet_01v8  w=6.72 l=0.15 nf=1
+ ad=1.949 as=1.949 pd=14.02 ps=14.02
XMdb4_p     sdb4 gb4 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvb4_p     sdb4 xp sdb4 vss  sky130_fd_pr__nfet_01v8  w=6.74 l=0.26 nf=1
+ ad=1.955 as=1.955 pd=14.06 ps=14.06
XMvb4_n     sdb4 xn sdb4 vss  sky130_fd_pr__nfet_01v8  w=6.74 l=0.26 nf=1
+ ad=1.955 as=1.955 pd=14.06 ps=14.06

* ----------------------------------------------------------------------------
* Unit bits, 32 LSB a unit
* ----------------------------------------------------------------------------

* capacitor w trimmed from 13.44 to the LSB ratio

* b5, 1 unit
* input buffer, second stage near the mean of 1.26 and 13.86 um
XMib5_n     nb5 b5 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMib5_p     nb5 b5 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgb5_n     gb5 nb5 vss vss  sky130_fd_pr__nfet_01v8  w=1.4 l=0.15 nf=1
+ ad=0.406 as=0.406 pd=3.38 ps=3.38
XMgb5_p     gb5 nb5 vdd vdd  sky130_fd_pr__pfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMdb5_n     sdb5 gb5 vss vss  sky130_fd_pr__nfet_01v8  w=13.44 l=0.15 nf=1
+ ad=3.898 as=3.898 pd=27.46 ps=27.46
XMdb5_p     sdb5 gb5 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvb5_p     sdb5 xp sdb5 vss  sky130_fd_pr__nfet_01v8  w=13.48 l=0.26 nf=1
+ ad=3.909 as=3.909 pd=27.54 ps=27.54
XMvb5_n     sdb5 xn sdb5 vss  sky130_fd_pr__nfet_01v8  w=13.48 l=0.26 nf=1
+ ad=3.909 as=3.909 pd=27.54 ps=27.54

* b6, 2 units
* input buffer, second stage near the mean of 1.26 and 27.72 um
XMib6_n     nb6 b6 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMib6_p     nb6 b6 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgb6_n     gb6 nb6 vss vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgb6_p     gb6 nb6 vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdb6_n     sdb6 gb6 vss vss  sky130_fd_pr__nfet_01v8  w=26.88 l=0.15 nf=2
+ ad=7.795 as=7.795 pd=54.92 ps=54.92
XMdb6_p     sdb6 gb6 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=2
+ ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XMvb6_p     sdb6 xp sdb6 vss  sky130_fd_pr__nfet_01v8  w=26.96 l=0.26 nf=2
+ ad=7.818 as=7.818 pd=55.08 ps=55.08
XMvb6_n     sdb6 xn sdb6 vss  sky130_fd_pr__nfet_01v8  w=26.96 l=0.26 nf=2
+ ad=7.818 as=7.818 pd=55.08 ps=55.08

* ----------------------------------------------------------------------------
* Unary segments, 128 LSB (4 units) a segment
* ----------------------------------------------------------------------------

* s0
* input buffer, second stage near the mean of 1.26 and 55.44 um
XMis0_n     ns0 s0 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis0_p     ns0 s0 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs0_n     gs0 ns0 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs0_p     gs0 ns0 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds0_n     sds0 gs0 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds0_p     sds0 gs0 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs0_p     sds0 xp sds0 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs0_n     sds0 xn sds0 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s1
XMis1_n     ns1 s1 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis1_p     ns1 s1 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs1_n     gs1 ns1 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs1_p     gs1 ns1 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds1_n     sds1 gs1 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds1_p     sds1 gs1 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs1_p     sds1 xp sds1 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs1_n     sds1 xn sds1 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s2
XMis2_n     ns2 s2 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis2_p     ns2 s2 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs2_n     gs2 ns2 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs2_p     gs2 ns2 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds2_n     sds2 gs2 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds2_p     sds2 gs2 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs2_p     sds2 xp sds2 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs2_n     sds2 xn sds2 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s3
XMis3_n     ns3 s3 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis3_p     ns3 s3 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs3_n     gs3 ns3 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs3_p     gs3 ns3 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds3_n     sds3 gs3 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds3_p     sds3 gs3 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs3_p     sds3 xp sds3 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs3_n     sds3 xn sds3 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s4
XMis4_n     ns4 s4 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis4_p     ns4 s4 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs4_n     gs4 ns4 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs4_p     gs4 ns4 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds4_n     sds4 gs4 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds4_p     sds4 gs4 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs4_p     sds4 xp sds4 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs4_n     sds4 xn sds4 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s5
XMis5_n     ns5 s5 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis5_p     ns5 s5 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs5_n     gs5 ns5 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs5_p     gs5 ns5 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds5_n     sds5 gs5 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds5_p     sds5 gs5 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs5_p     sds5 xp sds5 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs5_n     sds5 xn sds5 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s6
XMis6_n     ns6 s6 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis6_p     ns6 s6 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs6_n     gs6 ns6 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs6_p     gs6 ns6 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds6_n     sds6 gs6 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds6_p     sds6 gs6 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs6_p     sds6 xp sds6 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs6_n     sds6 xn sds6 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s7
XMis7_n     ns7 s7 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis7_p     ns7 s7 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs7_n     gs7 ns7 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs7_p     gs7 ns7 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds7_n     sds7 gs7 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds7_p     sds7 gs7 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs7_p     sds7 xp sds7 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs7_n     sds7 xn sds7 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s8
XMis8_n     ns8 s8 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis8_p     ns8 s8 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs8_n     gs8 ns8 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs8_p     gs8 ns8 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds8_n     sds8 gs8 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds8_p     sds8 gs8 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs8_p     sds8 xp sds8 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs8_n     sds8 xn sds8 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s9
XMis9_n     ns9 s9 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis9_p     ns9 s9 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs9_n     gs9 ns9 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs9_p     gs9 ns9 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds9_n     sds9 gs9 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds9_p     sds9 gs9 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs9_p     sds9 xp sds9 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs9_n     sds9 xn sds9 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s10
XMis10_n     ns10 s10 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis10_p     ns10 s10 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs10_n     gs10 ns10 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs10_p     gs10 ns10 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds10_n     sds10 gs10 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds10_p     sds10 gs10 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs10_p     sds10 xp sds10 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs10_n     sds10 xn sds10 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s11
XMis11_n     ns11 s11 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis11_p     ns11 s11 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs11_n     gs11 ns11 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs11_p     gs11 ns11 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds11_n     sds11 gs11 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds11_p     sds11 gs11 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs11_p     sds11 xp sds11 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs11_n     sds11 xn sds11 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s12
XMis12_n     ns12 s12 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis12_p     ns12 s12 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs12_n     gs12 ns12 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs12_p     gs12 ns12 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds12_n     sds12 gs12 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds12_p     sds12 gs12 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs12_p     sds12 xp sds12 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs12_n     sds12 xn sds12 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s13
XMis13_n     ns13 s13 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis13_p     ns13 s13 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs13_n     gs13 ns13 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs13_p     gs13 ns13 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds13_n     sds13 gs13 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds13_p     sds13 gs13 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs13_p     sds13 xp sds13 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs13_n     sds13 xn sds13 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* s14
XMis14_n     ns14 s14 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMis14_p     ns14 s14 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgs14_n     gs14 ns14 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgs14_p     gs14 ns14 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMds14_n     sds14 gs14 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMds14_p     sds14 gs14 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvs14_p     sds14 xp sds14 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvs14_n     sds14 xn sds14 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_xp    xp  vss  40f
Cwire_xn    xn  vss  40f

.ends fine_bank
