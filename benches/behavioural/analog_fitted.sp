* ----------------------------------------------------------------------------
* analog_fitted.sp : analog top with fitted DCO and divider
* ----------------------------------------------------------------------------
* The dollar fields are filled in by fitted.py from a model-stage fit.

.subckt analog_fitted vdd vss ref_in iref pd dco_en bypass div_rst
+ co0 co1 co2 co3 co4
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14
+ du0 du1 du2 du3 du4 du5 du6 du7 du8 du9 du10 du11 du12 du13 du14 du15
+ du16 du17 du18 du19 du20 du21 du22 du23 du24 du25 du26 du27 du28 du29 du30 du31
+ ref_clk early clk_out div_clk div_q
+ f_nominal=${f_nominal}  ratio=${ratio}  divider_delay=${divider_delay}
+ dither_unit=${dither_unit}  fine_delay=${fine_delay}  dither_delay=${dither_delay}
+ edge=${edge}  driver=${driver}  lag=${lag}  release=${release}

.param edge_gain = {ratio / (2 * 3.14159265358979 * f_nominal * edge)}

* ============================================================================
* Reference and detector
* ============================================================================
xrefbuf   vdd vss ref_in ref_clk                           refbuf
xbbpd     vdd vss ref_clk div_p div_n early                bbpd

* Wire loads (estimates), as in the analog top
cw_div_p    div_p    vss  6f
cw_div_n    div_n    vss  6f
cw_ref_clk  ref_clk  vss  10f
cw_early    early    vss  4f

* ============================================================================
* Bank codes in LSB
* ============================================================================
* The pins carry no load here, so their mid-rail crossing stands for the
* logic edge. One RC a bank moves the code half-way at the mean of the fit's
* on and off delays.
bcoarse       coarse       0  v = (${coarse_sum}) / v(vdd)
bfine_pins    fine_pins    0  v = (${fine_sum}) / v(vdd)
bdither_pins  dither_pins  0  v = (${dither_sum}) / v(vdd)
rfine         fine_pins    fine    1k
cfine         fine         0       {fine_delay / (1k * ln(2))}
rdither       dither_pins  dither  1k
cdither       dither       0       {dither_delay / (1k * ln(2))}

* ============================================================================
* DCO, band ${band} of the ${corner} fit
* ============================================================================
* Offset from f_nominal in Hz, linear in the code between the grid points
boffset  offset  0  v = pwl(v(fine) + (v(dither) - ${dither_centre}) * dither_unit,
+ ${curve}) - f_nominal

* A stopped DCO is taken as a divider in reset
brunning  running  0  v = (v(dco_en) > v(vdd) / 2 && v(pd) < v(vdd) / 2
+ && v(div_rst) < v(vdd) / 2 && time > 0) ? 1 : 0

* Phase in DCO cycles since the release, as a nominal ramp and the deviation
* from it. In reset the ramp waits at minus the release latency and the
* deviation at zero, each with a 100 ps time constant.
belapsed    0  elapsed    i = v(running) > 0.5 ? f_nominal * 1e-12
+ : -(v(elapsed) + f_nominal * release) * 1e-2
celapsed    elapsed    0  1p
relapsed    elapsed    0  1e15
bdeviation  0  deviation  i = v(running) > 0.5 ? v(offset) * 1e-12 : -v(deviation) * 1e-2
cdeviation  deviation  0  1p
rdeviation  deviation  0  1e15

* ============================================================================
* Divider
* ============================================================================
* Divided phase at the sampler input, one divider delay behind the DCO. The
* DCO phase that delay ago is taken at the present frequency, which holds
* because the codes change mid-cycle, several delays away from a divided edge.
bdivided  divided  0  v = (v(elapsed) + v(deviation) - (f_nominal + v(offset)) * divider_delay)
+ / ratio

* The outputs leave their reset levels once the divided phase passes -0.2,
* where every one of them is still low (div_n high), so they start without a
* step. The first rising edge follows at phase 0.
bopen  open  0  v = (v(running) > 0.5 && v(divided) > -0.2) ? 1 : 0

* The sampler input is driven through a resistor, so that the sampler's
* kickback bends the edge as it does on the transistor divider. The source
* leads by the lag, which brings the crossing at the sampler input back to
* the divider delay.
bsource_p  source_p  vss  v = v(open) > 0.5
+ ? v(vdd) / 2 * (1 + tanh(edge_gain * sin(2 * pi * (v(divided) + lag * f_nominal / ratio)))) : 0
bsource_n  source_n  vss  v = v(vdd) - v(source_p)
rdriver_p  source_p  div_p  {driver}
rdriver_n  source_n  div_n  {driver}
bdiv_clk   div_clk   vss  v = v(source_p)
* Quadrature output, a quarter of a divided cycle behind div_clk
bdiv_q     div_q     vss  v = v(open) > 0.5
+ ? v(vdd) / 2 * (1 - tanh(edge_gain * cos(2 * pi * (v(divided) + lag * f_nominal / ratio)))) : 0

* ============================================================================
* Outputs and inputs without a block
* ============================================================================
* clk_out is held low. A 1.6 GHz output would hold the time step near 10 ps
* through the whole run, and the settling run judges the time error at the
* sampler input alone.
rclk_out  clk_out  vss  1k
* The bias diode, about 0.6 V at the 20 uA reference
riref     iref     vss  30k
.ends analog_fitted
