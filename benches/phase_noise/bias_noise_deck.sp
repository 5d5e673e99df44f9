* ----------------------------------------------------------------------------
* bias_noise_deck.sp : bias noise at the tail gate through the filter
* ----------------------------------------------------------------------------
* The dollar fields are filled in by dco_noise.py. The core is a copy of
* dco_core with the filter nodes brought out. Its tank nodes and tail are
* held at their mean levels, so only the bias path reaches the gate. The
* bypass is open, as it is while the loop tracks.

.include ${header}
.include ${netlist}
.include core_probe.sp

* ============================================================================
* Supplies and controls
* ============================================================================
vdd    vdd    0  ${vdd}
vss    vss    0  0
vpd    pd     0  0
vdco_en   dco_en  0  ${vdd}
vbypass   bypass_source  0  0
rbypass   bypass_source  bypass  1k
iref   vdd    iref  20u
riref  vdd    iref  10meg

vxp    xp     0  ${xp}
vxn    xn     0  ${xn}
vtail  tail   0  ${tail}

* ============================================================================
* Bias and core
* ============================================================================
xbias  vdd vss iref pd vbias_dco vbias_cml  bias
xcore  vdd vss xp xn tail vbias_dco bypass dco_en filter_in hold gate  dco_core_probe

* The kit's resistors are silent in .noise, so each gets a probe across it
* whose transfer to the gate carries its 4kT/R by hand
iprobe_filter  filter_in  hold  dc 0  ac 1
iprobe_gate    hold       gate  dc 0  ac 1

* ============================================================================
* Resistor values at this corner
* ============================================================================
vfilter_value  filter_a  0  0.1
${filter_copy}
vgate_value    gate_a    0  0.1
${gate_copy}

.control
op
set wr_vecnames
set wr_singlescale
set numdgt=10
wrdata resistors.txt i(vfilter_value) i(vgate_value)
noise v(gate) iprobe_filter dec 10 1e3 1e8
setplot noise1
wrdata noise_filter.txt onoise_spectrum inoise_spectrum
destroy all
noise v(gate) iprobe_gate dec 10 1e3 1e8
setplot noise1
wrdata noise_gate.txt onoise_spectrum inoise_spectrum
destroy all
noise v(filter_in) iprobe_gate dec 10 1e3 1e8
setplot noise1
wrdata noise_input.txt onoise_spectrum
.endc
.end
