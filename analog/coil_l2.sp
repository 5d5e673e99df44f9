* ----------------------------------------------------------------------------
* coil_l2.sp : second-harmonic coil from m to ground
* ----------------------------------------------------------------------------
* Tank as in the double-harmonic-tuned GPS VCO thesis, sections 3.2.2.3
* and 3.2.3. Sized on the side capacitance that returns to m, Cm = 7.36 pF a side at
* coarse code 14 (1.6 GHz), with L2 || C2 open at 3 f0:
*   Leff(2 f0) = L2 / (1 - (2/3)^2) = 1.8 L2
*   L2 = 1 / ((4 pi f0)^2 x 2 Cm x 1.8) = 1 / (4.043e20 x 26.50p) = 93.3 pH
* The coil carries the second harmonic, so its Q of 10 is set at 3.2 GHz:
*   R = 2 pi 3.2G x 93.3p / 10 = 0.188 ohm

.subckt coil_l2 m vss

Lm      m       mid     93.3p
Rm      mid     vss     0.188

* winding to substrate
Cm      m       vss     10f

.ends coil_l2
