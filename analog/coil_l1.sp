* ----------------------------------------------------------------------------
* coil_l1.sp : centre-tapped tank coil, pi model
* ----------------------------------------------------------------------------
* Halves are uncoupled, so 1.0 nH a half gives 2.0 nH across xp-xn.
* Series R is wL/Q at 1.6 GHz with Q = 10: 2 pi 1.6G 1.0n / 10 = 1.005 ohm.

.subckt coil_l1 xp xn ct vss

* p half
Lp      xp      p_mid   1.0n
Rp      p_mid   ct      1.005

* n half
Ln      xn      n_mid   1.0n
Rn      n_mid   ct      1.005

* winding to substrate, split over the ends
Cxp     xp      vss     75f
Cxn     xn      vss     75f
Cct     ct      vss     30f

.ends coil_l1
