* ----------------------------------------------------------------------------
* dco_core.sp : cross-coupled NMOS pair with filtered PMOS tail
* ----------------------------------------------------------------------------

.subckt dco_core vdd vss xp xn tail vbias_in bypass dco_en

* ----------------------------------------------------------------------------
* Cross-coupled pair
* ----------------------------------------------------------------------------
* Sizing follows the double-harmonic-tuned GPS VCO thesis, section 3.3.2.
* The coil alone limits the differential tank Rp to (wL)^2/R, 201 ohm at
* 1.6 GHz. An AC run of the tank and banks without the pair gives 137 ohm
* at coarse 31 and fine full scale to 242 ohm at coarse 0 and fine 0 at tt,
* and 157 to 263 ohm at ss, at resonances of 1.38 to 1.82 GHz and 1.46 to
* 1.90 GHz that the pair's capacitance lowers.
* Loop gain is gm/2 / (1/Rp + gds/2). At ss, coarse 31, the DCO runs at
* 1.34 GHz, where the coil alone gives 142 ohm, so Rp = 135 ohm is taken,
* and 240/0.15 at 4 mA gives gm = 42 mS and gds = 1.4 mS, so the gain is 2.6.
* A pair this wide holds the tank near 0.6 V while it runs.
XMpair_p  xp xn vss vss  sky130_fd_pr__nfet_01v8  w=240 l=0.15 nf=48
+ ad=34.8 as=36.25 pd=253.92 ps=264.5
XMpair_n  xn xp vss vss  sky130_fd_pr__nfet_01v8  w=240 l=0.15 nf=48
+ ad=34.8 as=36.25 pd=253.92 ps=264.5

* ----------------------------------------------------------------------------
* Tail mirror, 1:32 from 250 uA
* ----------------------------------------------------------------------------
* Same 15 um finger in both devices: 8 fingers for 250 uA, 256 for 8 mA.
* L = 0.5 for output resistance, and Vsg is about 1.15 V, so vbias_in
* sits near 0.66 V and leaves the bias sink in saturation.
XMdiode   vbias_in vbias_in vdd vdd  sky130_fd_pr__pfet_01v8  w=120 l=0.5 nf=8
+ ad=17.4 as=21.75 pd=122.32 ps=152.9
XMtail    tail gate vdd vdd          sky130_fd_pr__pfet_01v8  w=3840 l=0.5 nf=256
+ ad=556.8 as=561.15 pd=3914.24 ps=3944.82

* ----------------------------------------------------------------------------
* Bias noise filter
* ----------------------------------------------------------------------------
* Filtered mirror with a start-up switch, as in the double-harmonic-tuned
* GPS VCO thesis, section 3.4.3. 1 Mohm with 20 pF on the tail gate (10 pF
* MIM and 9.9 pF of tail gate) puts the corner at 8 kHz.
* xhigh_po at 0.35 um: 2000 ohm/sq over an effective 0.271 um width.
XRfilter  filter_in gate vss  sky130_fd_pr__res_xhigh_po_0p35  l=135.6
XCfilter  gate vdd            sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

* start-up bypass across the resistor
* The pfet is off near 0.7 V, so the nfet sets the settling: about 300 ohm
* with the 20 pF is 6 ns. From dco_en the gate first slews down from vdd on
* the 250 uA of the bias sink, which takes about 90 ns.
XMbyp_n   filter_in bypass_on gate vss  sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XMbyp_p   filter_in bypass_off gate vdd sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* With dco_en low the filter is cut from vbias_in and the tail gate is held
* at vdd, so the pull-up has no path into the mirror diode.
XMen_n    vbias_in en_on filter_in vss   sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XMen_p    vbias_in en_off filter_in vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpullup  gate en_on vdd vdd             sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Control buffers
* ----------------------------------------------------------------------------
XMi1n  en_off dco_en vss vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p  en_off dco_en vdd vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2n  en_on en_off vss vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p  en_on en_off vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XMi3n  bypass_off bypass vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3p  bypass_off bypass vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi4n  bypass_on bypass_off vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi4p  bypass_on bypass_off vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_xp    xp    vss  10f
Cwire_xn    xn    vss  10f
Cwire_tail  tail  vss  20f

.ends dco_core
