* ----------------------------------------------------------------------------
* dither_bank.sp : 32 unary one-LSB MOS capacitor dither units
* ----------------------------------------------------------------------------

* Each unit repeats fine bank bit b0 exactly.

* A unit is one nfet gate on each tank side with source and drain tied to one
* inverter output. A high control bit pulls the channel low, so the channel
* inverts and adds capacitance. A low bit lifts it to vdd and leaves only the
* overlap and depletion capacitance.

.subckt dither_bank xp xn
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vss

* ----------------------------------------------------------------------------
* Units
* ----------------------------------------------------------------------------

* d0
XMdd0_n     sdd0 d0 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd0_p     sdd0 d0 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd0_p     sdd0 xp sdd0 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd0_n     sdd0 xn sdd0 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d1
XMdd1_n     sdd1 d1 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd1_p     sdd1 d1 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd1_p     sdd1 xp sdd1 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd1_n     sdd1 xn sdd1 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d2
XMdd2_n     sdd2 d2 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd2_p     sdd2 d2 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd2_p     sdd2 xp sdd2 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd2_n     sdd2 xn sdd2 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d3
XMdd3_n     sdd3 d3 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd3_p     sdd3 d3 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd3_p     sdd3 xp sdd3 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd3_n     sdd3 xn sdd3 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d4
XMdd4_n     sdd4 d4 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd4_p     sdd4 d4 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd4_p     sdd4 xp sdd4 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd4_n     sdd4 xn sdd4 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d5
XMdd5_n     sdd5 d5 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd5_p     sdd5 d5 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd5_p     sdd5 xp sdd5 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd5_n     sdd5 xn sdd5 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d6
XMdd6_n     sdd6 d6 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd6_p     sdd6 d6 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd6_p     sdd6 xp sdd6 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd6_n     sdd6 xn sdd6 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d7
XMdd7_n     sdd7 d7 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd7_p     sdd7 d7 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd7_p     sdd7 xp sdd7 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd7_n     sdd7 xn sdd7 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d8
XMdd8_n     sdd8 d8 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd8_p     sdd8 d8 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd8_p     sdd8 xp sdd8 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd8_n     sdd8 xn sdd8 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d9
XMdd9_n     sdd9 d9 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd9_p     sdd9 d9 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd9_p     sdd9 xp sdd9 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd9_n     sdd9 xn sdd9 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d10
XMdd10_n    sdd10 d10 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd10_p    sdd10 d10 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd10_p    sdd10 xp sdd10 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd10_n    sdd10 xn sdd10 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d11
XMdd11_n    sdd11 d11 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd11_p    sdd11 d11 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd11_p    sdd11 xp sdd11 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd11_n    sdd11 xn sdd11 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d12
XMdd12_n    sdd12 d12 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd12_p    sdd12 d12 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd12_p    sdd12 xp sdd12 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd12_n    sdd12 xn sdd12 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d13
XMdd13_n    sdd13 d13 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd13_p    sdd13 d13 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd13_p    sdd13 xp sdd13 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd13_n    sdd13 xn sdd13 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d14
XMdd14_n    sdd14 d14 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd14_p    sdd14 d14 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd14_p    sdd14 xp sdd14 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd14_n    sdd14 xn sdd14 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d15
XMdd15_n    sdd15 d15 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd15_p    sdd15 d15 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd15_p    sdd15 xp sdd15 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd15_n    sdd15 xn sdd15 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d16
XMdd16_n    sdd16 d16 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd16_p    sdd16 d16 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd16_p    sdd16 xp sdd16 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd16_n    sdd16 xn sdd16 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d17
XMdd17_n    sdd17 d17 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd17_p    sdd17 d17 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd17_p    sdd17 xp sdd17 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd17_n    sdd17 xn sdd17 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d18
XMdd18_n    sdd18 d18 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd18_p    sdd18 d18 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd18_p    sdd18 xp sdd18 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd18_n    sdd18 xn sdd18 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d19
XMdd19_n    sdd19 d19 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd19_p    sdd19 d19 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd19_p    sdd19 xp sdd19 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd19_n    sdd19 xn sdd19 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d20
XMdd20_n    sdd20 d20 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd20_p    sdd20 d20 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd20_p    sdd20 xp sdd20 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd20_n    sdd20 xn sdd20 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d21
XMdd21_n    sdd21 d21 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd21_p    sdd21 d21 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd21_p    sdd21 xp sdd21 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd21_n    sdd21 xn sdd21 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d22
XMdd22_n    sdd22 d22 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd22_p    sdd22 d22 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd22_p    sdd22 xp sdd22 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd22_n    sdd22 xn sdd22 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d23
XMdd23_n    sdd23 d23 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd23_p    sdd23 d23 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd23_p    sdd23 xp sdd23 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd23_n    sdd23 xn sdd23 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d24
XMdd24_n    sdd24 d24 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd24_p    sdd24 d24 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd24_p    sdd24 xp sdd24 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd24_n    sdd24 xn sdd24 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d25
XMdd25_n    sdd25 d25 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd25_p    sdd25 d25 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd25_p    sdd25 xp sdd25 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd25_n    sdd25 xn sdd25 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d26
XMdd26_n    sdd26 d26 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd26_p    sdd26 d26 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd26_p    sdd26 xp sdd26 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd26_n    sdd26 xn sdd26 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d27
XMdd27_n    sdd27 d27 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd27_p    sdd27 d27 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd27_p    sdd27 xp sdd27 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd27_n    sdd27 xn sdd27 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d28
XMdd28_n    sdd28 d28 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd28_p    sdd28 d28 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd28_p    sdd28 xp sdd28 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd28_n    sdd28 xn sdd28 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d29
XMdd29_n    sdd29 d29 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd29_p    sdd29 d29 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd29_p    sdd29 xp sdd29 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd29_n    sdd29 xn sdd29 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d30
XMdd30_n    sdd30 d30 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd30_p    sdd30 d30 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd30_p    sdd30 xp sdd30 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd30_n    sdd30 xn sdd30 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d31
XMdd31_n    sdd31 d31 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdd31_p    sdd31 d31 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd31_p    sdd31 xp sdd31 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvd31_n    sdd31 xn sdd31 vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.26 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_xp    xp  vss  15f
Cwire_xn    xn  vss  15f

.ends dither_bank
