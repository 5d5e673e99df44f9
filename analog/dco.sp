* ----------------------------------------------------------------------------
* dco.sp : LC DCO with double-harmonic-tuned tank
* ----------------------------------------------------------------------------

.subckt dco vdd vss xp xn vbias_dco bypass dco_en
+ co0 co1 co2 co3 co4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14
+ du0 du1 du2 du3 du4 du5 du6 du7 du8 du9 du10 du11 du12 du13 du14 du15
+ du16 du17 du18 du19 du20 du21 du22 du23 du24 du25 du26 du27 du28 du29 du30 du31

* core and tank
Xcore    vdd vss xp xn tail vbias_dco bypass dco_en  dco_core
Xl1      xp xn tail vss                              coil_l1
Xl2      m vss                                       coil_l2
Xc2      m vss                                       tank_c2
Xcfix    xp xn m                                     tank_cfix

* tuning banks
Xcoarse  xp xn m co0 co1 co2 co3 co4 vdd vss  coarse_bank
Xfine    xp xn fb0 fb1 fb2 fb3 fb4 fb5 fb6
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 vdd vss  fine_bank
Xdither  xp xn
+ du0 du1 du2 du3 du4 du5 du6 du7 du8 du9 du10 du11 du12 du13 du14 du15
+ du16 du17 du18 du19 du20 du21 du22 du23 du24 du25 du26 du27 du28 du29 du30 du31
+ vdd vss  dither_bank

.ends dco
