* ----------------------------------------------------------------------------
* clk_buffer.sp : tank to CMOS clock buffer with spine driver
* ----------------------------------------------------------------------------

.subckt clk_buffer vdd vss xp xn vbias_cml clk clk_out

* ----------------------------------------------------------------------------
* CML input stage
* ----------------------------------------------------------------------------

* AC coupling and re-bias
* The tank's common mode sits near 0.6 V (0.59 V at coarse 31 to 0.64 V at
* coarse 0, tt), which would leave the tail mirror in triode, so the pair
* gates are re-biased at 2/3 of vdd behind MIM coupling capacitors.
XCINP   xp        gate_inp  sky130_fd_pr__cap_mim_m3_1 w=10 l=10         ; 200 fF, 85% of the swing reaches the gate
XCINN   xn        gate_inn  sky130_fd_pr__cap_mim_m3_1 w=10 l=10         ; 200 fF, 85% of the swing reaches the gate
XRBP    gate_inp  vcm       vss sky130_fd_pr__res_xhigh_po_0p35 l=7      ; 51 k, 16 MHz high-pass with XCINP
XRBN    gate_inn  vcm       vss sky130_fd_pr__res_xhigh_po_0p35 l=7      ; 51 k, 16 MHz high-pass with XCINN
XRTOP   vdd       vcm       vss sky130_fd_pr__res_xhigh_po_0p35 l=7      ; one of three units, vcm = 2/3 vdd
XRBOT1  vcm       div       vss sky130_fd_pr__res_xhigh_po_0p35 l=7      ; 12 uA divider
XRBOT2  div       vss       vss sky130_fd_pr__res_xhigh_po_0p35 l=7
XCCM    vcm       vss       sky130_fd_pr__cap_mim_m3_1 w=10 l=10         ; holds vcm against the pair gate swing

* pair and tail
XMINP   cml_n     gate_inp  tail      vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74  ; switches fully at 0.3 V a side, 10 fF at the tank
XMINN   cml_p     gate_inn  tail      vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74  ; switches fully at 0.3 V a side, 10 fF at the tank
XMTAIL  tail      vbias_cml vss       vss  sky130_fd_pr__nfet_01v8 w=100 l=1    nf=20 ad=14.5  as=15.95 pd=105.8 ps=116.4  ; 20 fingers of the 50 uA diode, 1 mA
XRLP    vdd       cml_p     vss sky130_fd_pr__res_high_po_1p41 l=1.4     ; 600 ohm, 0.6 V swing at 1 mA
XRLN    vdd       cml_n     vss sky130_fd_pr__res_high_po_1p41 l=1.4     ; 600 ohm, 0.6 V swing at 1 mA

* ----------------------------------------------------------------------------
* CML to CMOS converter
* ----------------------------------------------------------------------------

* coupling and self-bias
* Each first inverter is biased at its own trip point through a feedback
* resistor, so the CML common mode and the inverter threshold never need to match.
XCCP    cml_p     gate_p    sky130_fd_pr__cap_mim_m3_1 w=7 l=7           ; 100 fF against about 20 fF of gate
XCCN    cml_n     gate_n    sky130_fd_pr__cap_mim_m3_1 w=7 l=7           ; 100 fF against about 20 fF of gate
XRFP    gate_p    out1_n    vss sky130_fd_pr__res_xhigh_po_0p35 l=7      ; 51 k self-bias
XRFN    gate_n    out1_p    vss sky130_fd_pr__res_xhigh_po_0p35 l=7      ; 51 k self-bias

* first inverters
XMN1P   out1_p    gate_n    vss       vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   ; 4x the keeper, at 1 um the keeper held it at ss and -40 C
XMP1P   out1_p    gate_n    vdd       vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  ; 2.5 to 1 puts the trip near vdd/2
XMN1N   out1_n    gate_p    vss       vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   ; mirror of XMN1P
XMP1N   out1_n    gate_p    vdd       vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  ; mirror of XMP1P

* first keepers
XMNK1P  out1_p    out1_n    vss       vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   ; quarter size, pulls the rails into antiphase
XMPK1P  out1_p    out1_n    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  ; quarter size, pulls the rails into antiphase
XMNK1N  out1_n    out1_p    vss       vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   ; mirror of XMNK1P
XMPK1N  out1_n    out1_p    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  ; mirror of XMPK1P

* second inverters
XMN2P   out2_p    out1_n    vss       vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   ; same as the first inverter, drives the taper
XMP2P   out2_p    out1_n    vdd       vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  ; same as the first inverter, drives the taper
XMN2N   out2_n    out1_p    vss       vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   ; mirror of XMN2P
XMP2N   out2_n    out1_p    vdd       vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  ; mirror of XMP2P

* second keepers
XMNK2P  out2_p    out2_n    vss       vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   ; half size, evens out the unequal branch delays
XMPK2P  out2_p    out2_n    vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58   ; half size, evens out the unequal branch delays
XMNK2N  out2_n    out2_p    vss       vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   ; mirror of XMNK2P
XMPK2N  out2_n    out2_p    vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58   ; mirror of XMPK2P

* ----------------------------------------------------------------------------
* Spine driver
* ----------------------------------------------------------------------------

* XMN3S and XMN3C stay single 6 um fingers because 3 um fingers fail the BSIM4
* parameter check at ff when ngspice bins on total width instead of per finger.
XMN3S   s3        out2_n    vss       vss  sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  ; taper of three
XMP3S   s3        out2_n    vdd       vdd  sky130_fd_pr__pfet_01v8 w=15  l=0.15 nf=3  ad=2.9   as=2.9   pd=21.16 ps=21.16  ; taper of three
XMN4S   s4        s3        vss       vss  sky130_fd_pr__nfet_01v8 w=18  l=0.15 nf=4  ad=2.61  as=3.915 pd=19.16 ps=28.74  ; taper of three
XMP4S   s4        s3        vdd       vdd  sky130_fd_pr__pfet_01v8 w=45  l=0.15 nf=9  ad=7.25  as=7.25  pd=52.9  ps=52.9   ; sets clk_out duty, 5 um moves it about 1%
XMN5S   clk_out   s4        vss       vss  sky130_fd_pr__nfet_01v8 w=50  l=0.15 nf=10 ad=7.25  as=8.7   pd=52.9  ps=63.48  ; 83 ps fall into 1 pF at tt
XMP5S   clk_out   s4        vdd       vdd  sky130_fd_pr__pfet_01v8 w=125 l=0.15 nf=25 ad=18.85 as=18.85 pd=137.5 ps=137.5  ; 105 ps rise into 1 pF at tt

* ----------------------------------------------------------------------------
* Divider clock
* ----------------------------------------------------------------------------

* The first stage copies XMN3S and XMP3S so that out2_p and out2_n carry the
* same load and keep their crossings aligned.
XMN3C   c3        out2_p    vss       vss  sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58  ; copy of XMN3S
XMP3C   c3        out2_p    vdd       vdd  sky130_fd_pr__pfet_01v8 w=15  l=0.15 nf=3  ad=2.9   as=2.9   pd=21.16 ps=21.16  ; copy of XMP3S
XMN4C   clk       c3        vss       vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58   ; 20 ps edges into the 15 fF TSPC clock
XMP4C   clk       c3        vdd       vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74  ; 20 ps edges into the 15 fF TSPC clock, sets clk duty

* ----------------------------------------------------------------------------
* Wire loads (estimates)
* ----------------------------------------------------------------------------

CWXP    xp        vss       3f    ; estimate, route from the tank
CWXN    xn        vss       3f    ; estimate, route from the tank
CWGIP   gate_inp  vss       2f    ; estimate, MIM bottom plate and route
CWGIN   gate_inn  vss       2f    ; estimate, MIM bottom plate and route
CWCP    cml_p     vss       3f    ; estimate
CWCN    cml_n     vss       3f    ; estimate
CWGP    gate_p    vss       1f    ; estimate
CWGN    gate_n    vss       1f    ; estimate
CWO1P   out1_p    vss       1f    ; estimate
CWO1N   out1_n    vss       1f    ; estimate
CWO2P   out2_p    vss       2f    ; estimate
CWO2N   out2_n    vss       2f    ; estimate
CWS3    s3        vss       4f    ; estimate
CWS4    s4        vss       10f   ; estimate
CWC3    c3        vss       3f    ; estimate

.ends clk_buffer
