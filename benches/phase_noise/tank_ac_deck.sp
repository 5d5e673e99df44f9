* ----------------------------------------------------------------------------
* tank_ac_deck.sp : port impedances of the tank without the core
* ----------------------------------------------------------------------------
* The dollar fields are filled in by dco_noise.py. A current source at each
* port is switched on in turn, at each harmonic of the running DCO.

.include ${header}
.include ${netlist}
.include tanks.sp

vdd    vdd    0  ${vdd}
vss    vss    0  0

${code_sources}

* The centre tap sits at the running tail level through 1 Gohm
vtail_level  tail_level  0  ${tail}
rtail_level  tail_level  tail  1g

* The core's own pins of the dco cell are unused in the tank and tied off
${tank_instance}

${port_sources}

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
${analyses}
.endc
.end
