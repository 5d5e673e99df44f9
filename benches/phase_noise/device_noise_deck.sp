* ----------------------------------------------------------------------------
* device_noise_deck.sp : core devices held at points of the cycle
* ----------------------------------------------------------------------------
* The dollar fields are filled in by dco_noise.py. Each copy of a device
* has its terminals held by sources at the node voltages of one phase of the
* running DCO, and its drain current mirrored into a noiseless 1 ohm load, so
* the load's noise voltage is the device's own drain noise current.

.include ${header}

vdd    vdd    0  ${vdd}
* input of every noise run, which only needs one with an AC value
vin    in     0  0  ac 1
rin    in     0  1  noisy=0

${devices}

.control
${analyses}
.endc
.end
