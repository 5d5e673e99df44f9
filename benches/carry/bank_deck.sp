* ----------------------------------------------------------------------------
* bank_deck.sp : fine bank alone on a held sinusoidal tank
* ----------------------------------------------------------------------------
* The dollar fields are filled in by carry_sim.py.

.include ${header}
.include ${netlist}
.options method=trap reltol=${reltol} abstol=1e-13 vntol=1e-6 chgtol=1e-17 klu

* ============================================================================
* Supplies and tank
* ============================================================================
vdd   vdd  0  ${vdd}
vss   vss  0  0
* The common mode carries the running tank's second harmonic
vcm   cm   0   sin(${level} ${second} ${second_freq} 0 0 ${second_phase})
vxp   xp   cm  sin(0 ${amplitude} ${freq} 0 0 0)
vxn   xn   cm  sin(0 ${amplitude} ${freq} 0 0 180)

* ============================================================================
* Logic edges through the driver cell
* ============================================================================
${driver_cell}
${drives}

* ============================================================================
* Bank
* ============================================================================
xfine xp xn
${pins}
+ vdd vss fine_bank

.save ${saves}
.tran 1p ${stop} 0 ${max_step}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt ${saves}
.endc
.end
