* ----------------------------------------------------------------------------
* bias.sp : reference current mirrors for the DCO and CML
* ----------------------------------------------------------------------------

.subckt bias vdd vss iref pd vbias_dco vbias_cml

* ----------------------------------------------------------------------------
* NMOS mirror from iref
* ----------------------------------------------------------------------------
* One finger is 4/2 at 10 uA. L = 2 for matching and output resistance.
XMref     iref iref vss vss       sky130_fd_pr__nfet_01v8  w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* 25 fingers, 250 uA from the DCO tail diode
XMsink_dco  vbias_dco iref vss vss  sky130_fd_pr__nfet_01v8  w=100 l=2 nf=25
+ ad=15.08 as=15.08 pd=111.54 ps=111.54

* 5 fingers, 50 uA from the PMOS diode
XMsink_cml  pgate iref vss vss      sky130_fd_pr__nfet_01v8  w=20 l=2 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74

* ----------------------------------------------------------------------------
* PMOS 1:1 into the CML reference diode
* ----------------------------------------------------------------------------
XMpdiode  pgate pgate vdd vdd       sky130_fd_pr__pfet_01v8  w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
XMpsource vbias_cml pgate vdd vdd   sky130_fd_pr__pfet_01v8  w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* The CML tail mirrors this device exactly, so keep it at 5/1, one finger.
XMcml     vbias_cml vbias_cml vss vss  sky130_fd_pr__nfet_01v8  w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* The reference is shunted to vss and the PMOS gate is held at vdd, so every
* mirror is off. The 20 uA from outside then flows through the shunt.
XMpd_ref  iref pd_on vss vss        sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd_pg   pgate pd_off vdd vdd      sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

XMi1n  pd_off pd vss vss     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p  pd_off pd vdd vdd     sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2n  pd_on pd_off vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p  pd_on pd_off vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_dco  vbias_dco  vss  20f
Cwire_cml  vbias_cml  vss  20f

.ends bias
