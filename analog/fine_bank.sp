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

.subckt fine_bank xp xn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vdd vss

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

* b7, 4 units
* input buffer, second stage near the mean of 1.26 and 55.44 um
XMib7_n     nb7 b7 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMib7_p     nb7 b7 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgb7_n     gb7 nb7 vss vss  sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 nf=1
+ ad=0.812 as=0.812 pd=6.18 ps=6.18
XMgb7_p     gb7 nb7 vdd vdd  sky130_fd_pr__pfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMdb7_n     sdb7 gb7 vss vss  sky130_fd_pr__nfet_01v8  w=53.76 l=0.15 nf=4
+ ad=15.59 as=15.59 pd=109.8 ps=109.8
XMdb7_p     sdb7 gb7 vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=4
+ ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XMvb7_p     sdb7 xp sdb7 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2
XMvb7_n     sdb7 xn sdb7 vss  sky130_fd_pr__nfet_01v8  w=53.92 l=0.26 nf=4
+ ad=15.64 as=15.64 pd=110.2 ps=110.2

* b8, 8 units
* input buffer, second stage near the mean of 1.26 and 110.9 um
XMib8_n     nb8 b8 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMib8_p     nb8 b8 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgb8_n     gb8 nb8 vss vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgb8_p     gb8 nb8 vdd vdd  sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdb8_n     sdb8 gb8 vss vss  sky130_fd_pr__nfet_01v8  w=107.52 l=0.15 nf=8
+ ad=31.18 as=31.18 pd=219.7 ps=219.7
XMdb8_p     sdb8 gb8 vdd vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 nf=8
+ ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XMvb8_p     sdb8 xp sdb8 vss  sky130_fd_pr__nfet_01v8  w=107.84 l=0.26 nf=8
+ ad=31.27 as=31.27 pd=220.3 ps=220.3
XMvb8_n     sdb8 xn sdb8 vss  sky130_fd_pr__nfet_01v8  w=107.84 l=0.26 nf=8
+ ad=31.27 as=31.27 pd=220.3 ps=220.3

* b9, 16 units
* input buffer, second stage near the mean of 1.26 and 221.8 um
XMib9_n     nb9 b9 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMib9_p     nb9 b9 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgb9_n     gb9 nb9 vss vss  sky130_fd_pr__nfet_01v8  w=5.6 l=0.15 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
XMgb9_p     gb9 nb9 vdd vdd  sky130_fd_pr__pfet_01v8  w=11.2 l=0.15 nf=1
+ ad=3.248 as=3.248 pd=22.98 ps=22.98
XMdb9_n     sdb9 gb9 vss vss  sky130_fd_pr__nfet_01v8  w=215.04 l=0.15 nf=16
+ ad=62.36 as=62.36 pd=439.4 ps=439.4
XMdb9_p     sdb9 gb9 vdd vdd  sky130_fd_pr__pfet_01v8  w=6.72 l=0.15 nf=16
+ ad=1.949 as=1.949 pd=22.72 ps=22.72
XMvb9_p     sdb9 xp sdb9 vss  sky130_fd_pr__nfet_01v8  w=215.68 l=0.26 nf=16
+ ad=62.55 as=62.55 pd=440.6 ps=440.6
XMvb9_n     sdb9 xn sdb9 vss  sky130_fd_pr__nfet_01v8  w=215.68 l=0.26 nf=16
+ ad=62.55 as=62.55 pd=440.6 ps=440.6

* b10, 32 units
* input buffer, second stage near the mean of 1.26 and 443.5 um
XMib10_n    nb10 b10 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMib10_p    nb10 b10 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgb10_n    gb10 nb10 vss vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMgb10_p    gb10 nb10 vdd vdd  sky130_fd_pr__pfet_01v8  w=16 l=0.15 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XMdb10_n    sdb10 gb10 vss vss  sky130_fd_pr__nfet_01v8  w=430.08 l=0.15 nf=32
+ ad=124.7 as=124.7 pd=878.7 ps=878.7
XMdb10_p    sdb10 gb10 vdd vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=0.15 nf=32
+ ad=3.898 as=3.898 pd=45.44 ps=45.44
XMvb10_p    sdb10 xp sdb10 vss  sky130_fd_pr__nfet_01v8  w=431.36 l=0.26 nf=32
+ ad=125.1 as=125.1 pd=881.3 ps=881.3
XMvb10_n    sdb10 xn sdb10 vss  sky130_fd_pr__nfet_01v8  w=431.36 l=0.26 nf=32
+ ad=125.1 as=125.1 pd=881.3 ps=881.3

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_xp    xp  vss  40f
Cwire_xn    xn  vss  40f

.ends fine_bank
