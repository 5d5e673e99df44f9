* ----------------------------------------------------------------------------
* common_mode_deck.sp : common-mode impedance of the DCO at its codes
* ----------------------------------------------------------------------------
* The dollar fields are filled in by dco_noise.py. Equal currents into xp
* and xn of the DCO at its operating point, with the bias.

.include ${header}
.include ${netlist}
.include ${root}/analog/dco.sp
.include tanks.sp

vdd    vdd    0  ${vdd}
vss    vss    0  0
vpd    pd     0  0
vdco_en   dco_en  0  ${vdd}
vbypass   bypass_source  0  ${vdd}
rbypass   bypass_source  bypass  1k

${code_sources}

${copies}

icm_p  0  xp_0  dc 0  ac 0.5
icm_n  0  xn_0  dc 0  ac 0.5

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
ac lin ${points} ${start} ${stop}
let zcm = abs(v(xp_0) + v(xn_0)) / 2
wrdata common_mode.txt zcm
.endc
.end
