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
* GPS VCO thesis, section 3.4.3. 36 kohm with about 21 pF (10 pF MIM and the
* tail's own gate) settles with 0.76 us at tt, so the corner is 210 kHz.
* Below it the tail passes the resistor's 4kTR, 24 nV/rtHz at the gate, which
* the kit's resistor model leaves out of .noise, and the bias mirrors' noise,
* mostly flicker at 92 nV/rtHz at 10 kHz and 34 nV/rtHz at 100 kHz in .noise
* at tt. At 1 MHz they are 5 and 4 nV/rtHz.
* xhigh_po at 0.35 um: 2000 ohm/sq over an effective 0.271 um width.
XRfilter  filter_in hold vss  sky130_fd_pr__res_xhigh_po_0p35  l=4.9
XCfilter  hold vdd            sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

* The tail's drain couples about 1 mV of ripple at twice the DCO frequency
* into its gate. A switch that opens while that ripple drives current through
* it leaves up to 2 uV on the node, set by the phase at which it opens, so
* 500 ohm keeps the ripple on the tail's side and the switch on the MIM's.
XRgate    hold gate vss  sky130_fd_pr__res_high_po_1p41  l=1.0

* Nothing on the filter node may leak, because a microvolt there moves the
* DCO by about a hundredth of a fine LSB. The switches sit in an isolated
* p-well (deep n-well) tied to filter_in, so their junctions on the node have
* no bias once the tail has settled. The p-well's own junction is on
* filter_in, which the mirror diode holds.

* start-up bypass across the resistor
* One nfet serves: once dco_en rises the bias sink pulls filter_in low while
* the filter node is still near vdd, so the switch conducts over the whole
* slew. The tank reaches 90% of its swing 264 ns after dco_en at ss (274 ns
* at coarse 31), inside the 320 ns of START. The dummy turns on after the
* switch turns off and takes back the charge that the switch leaves on the
* node. It is 0.54 of the switch, not half, because more than half of the
* channel charge goes to the large capacitance: a half-size dummy leaves 7 to
* 10 uV on the gate, this one 1 uV at most.
XMbyp     filter_in bypass_on hold filter_in  sky130_fd_pr__nfet_01v8  w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMbyp_dummy  hold bypass_late hold filter_in  sky130_fd_pr__nfet_01v8  w=1.63 l=0.15 nf=1
+ ad=0.4727 as=0.4727 pd=3.84 ps=3.84

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* With dco_en low the filter is cut from vbias_in and filter_in is held at
* vdd, so the pull-up has no path into the mirror diode and no leakage into
* the gate node. The tail gate follows through the closed bypass, or through
* the resistor in about 3 us when the bypass is open.
XMen_n    vbias_in en_on filter_in vss   sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XMen_p    vbias_in en_off filter_in vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpullup  filter_in en_on vdd vdd        sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1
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

* dummy gate, one stage after the switch turns off
XMi5n  bypass_late bypass_on vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi5p  bypass_late bypass_on vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_xp    xp    vss  10f
Cwire_xn    xn    vss  10f
Cwire_tail  tail  vss  20f

.ends dco_core
