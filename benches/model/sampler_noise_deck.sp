* ----------------------------------------------------------------------------
* sampler_noise_deck.sp : sampler noise at one bias point of its decision
* ----------------------------------------------------------------------------
* The dollar fields are filled in by model_stage.py. KLU breaks .noise, so
* this deck keeps the default sparse solver.

.include ${header}
.include ${netlist}

* ============================================================================
* Supplies
* ============================================================================
vdd    vdd    0  ${vdd}
vss    vss    0  0

* ============================================================================
* Sampler frozen at one moment of its integration
* ============================================================================
* Both inputs sit at the divided crossing level and the reference at its
* level of that moment, each from 50 ohm. The pair drains and the outputs are
* held at their transient voltages, so the noise current into the drains is
* what the drain capacitance integrates. hdrain turns the difference of the
* two drain currents into a voltage (1 V a mA) for .noise.
vref      ref_source  0  ${ref_level}
rref      ref_source  ref_clk  50
vdiv_p    div_p_source  0  dc ${common} ac 1
vdiv_n    div_n_source  0  dc ${common}
rdiv_p    div_p_source  div_p  50
rdiv_n    div_n_source  div_n  50
xbbpd     vdd vss ref_clk div_p div_n early                bbpd
cw_div_p    div_p    vss  6f
cw_div_n    div_n    vss  6f
cw_early    early    vss  4f
cpin_early  early    vss  2.0f

vhold_xp       hold_xp       0  ${xp}
vhold_xn       hold_xn       0  ${xn}
vhold_set_b    xbbpd.set_b   0  ${set_b}
vhold_reset_b  xbbpd.reset_b 0  ${reset_b}
vsense_xp      xbbpd.xp  hold_xp  0
vsense_xn      xbbpd.xn  hold_xn  0
hdrain_p  drain_mid  0          vsense_xp  1k
hdrain_n  drain      drain_mid  vsense_xn  -1k

.control
op
wrdata bias.txt v(xbbpd.tail) i(vsense_xp) i(vsense_xn) v(drain)
noise v(drain) vdiv_p dec ${points} ${start} ${stop}
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
