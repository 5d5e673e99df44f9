* ----------------------------------------------------------------------------
* ngspice_signals.cir : wrdata test input for gondo_meas
* ----------------------------------------------------------------------------
* Generates ngspice_signals.txt (run from this folder: ngspice -b ngspice_signals.cir).
*   v(osc)            1.6 GHz sine, 0.45 V +- 0.4 V
*   v(ref)            1 GHz pulses, 40 ps edges, mid-level 0.45 V at 20 ps + k ns
*   v(divp), v(divn)  a differential divided clock whose rising edge is 3 ps late
*   i(vdd)            0.9 V supply into 1 kOhm: 0.9 mA delivered, 0.81 mW
vosc osc 0 sin(0.45 0.4 1.6g)
vref ref 0 pulse(0 0.9 0 40p 40p 460p 1n)
vdivp divp 0 pulse(0 0.9 3p 40p 40p 210p 1n)
vdivn divn 0 pulse(0.9 0 3p 40p 40p 210p 1n)
vdd sup 0 0.9
rload sup 0 1k
.tran 20p 10n
.control
set wr_singlescale
set wr_vecnames
run
wrdata ngspice_signals.txt v(osc) v(ref) v(divp) v(divn) i(vdd)
.endc
.end
