* ----------------------------------------------------------------------------
* tank_c2.sp : third-harmonic trap capacitor across L2
* ----------------------------------------------------------------------------
* L2 needs 1 / ((2 pi 4.8G)^2 x 93.3p) = 11.78 pF on m to open at 3 f0.
* The coarse bank's switch junctions put 4.45 pF from m to ground at code
* 14 and the coil 10 fF, so the MIM is 7.32 pF:
*   4 plates x 2 fF/um2 x 30.25^2 = 7.32 pF

.subckt tank_c2 m vss

XC2a  m vss  sky130_fd_pr__cap_mim_m3_1  w=30.10 l=30.10
XC2b  m vss  sky130_fd_pr__cap_mim_m3_1  w=30.10 l=30.10
XC2c  m vss  sky130_fd_pr__cap_mim_m3_1  w=30.10 l=30.10
XC2d  m vss  sky130_fd_pr__cap_mim_m3_1  w=30.10 l=30.10

.ends tank_c2
