* ----------------------------------------------------------------------------
* tank_ac_deck.sp : differential impedance of the tank and banks, no pair
* ----------------------------------------------------------------------------
* The dollar fields are filled in by tank_bench.py.

.include ${header}
.include ${netlist}

* ============================================================================
* Supplies and bias
* ============================================================================
vdd    vdd    0  ${vdd}
vss    vss    0  0
* The centre tap holds both sides at the running tank's level
vtap   tap    0  ${level}

* One ampere across the tank, so v(xp) - v(xn) reads in ohms
idrive xn  xp  dc 0 ac 1

* ============================================================================
* Bank codes
* ============================================================================
${code_sources}

* ============================================================================
* Tank and banks
* ============================================================================
xl1      xp xn tap vss  coil_l1
xl2      m vss          coil_l2
xc2      m vss          tank_c2
xcfix    xp xn m        tank_cfix
xcoarse  xp xn m co0 co1 co2 co3 co4 vdd vss  coarse_bank
xfine    xp xn fb0 fb1 fb2 fb3 fb4 fb5 fb6
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 vdd vss  fine_bank
xdither  xp xn
+ du0 du1 du2 du3 du4 du5 du6 du7 du8 du9 du10 du11 du12 du13 du14 du15
+ du16 du17 du18 du19 du20 du21 du22 du23 du24 du25 du26 du27 du28 du29 du30 du31
+ vdd vss  dither_bank

.ac lin ${points} ${f_low} ${f_high}

.control
run
let z = v(xp) - v(xn)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata impedance.txt real(z) imag(z)
.endc
.end
