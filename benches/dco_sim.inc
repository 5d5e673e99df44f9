* ----------------------------------------------------------------------------
* dco_sim.inc : integration settings shared by every DCO deck
* ----------------------------------------------------------------------------
* Every deck that runs the DCO takes its method, step and tolerances from here.
* Trapezoidal integration at a fixed step runs the tank slightly slow, and the
* error moves with the step profile, so all such decks must share one profile.

.options method=trap maxord=2
* A reltol of 1e-4 cut the step to 88 a cycle in the analog top, against 55
* at 1e-3, and doubled the CPU time
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 trtol=7
.options itl4=40
* XSPICE devices would otherwise cut trtol to 1 and halve the mean step
.options xtrtol=7

* 50 steps in a 1.6 GHz cycle
.param dco_tmax = 12.5p
