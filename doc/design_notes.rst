.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==================
GONDO design notes
==================

Each note below records one failure met while the loop was built, with its
cause and the fix that was kept. The figures in sections 2 and 3 come from
block testbenches run while each block was designed. Those testbenches are
not in the repository yet, and the tuning, buffer and phase_noise benches
will take their place.

1 Loop bench and co-simulation
==============================

1.1 Logic outputs above bit 31 were lost
----------------------------------------

The logic first left d_cosim in two 55-bit vectors, and the upper bank codes
never changed. The Verilator shim of d_cosim reads each port bit as
``1 << i`` on a 32-bit integer, and it takes the most significant bit first.
Every port of ``benches/loop_cosim.sv`` is now 28 bits or less, and the bench
reads the port order from the header that vlnggen writes, because vlnggen
orders ports by width class.

1.2 Verilog file tasks crashed ngspice
--------------------------------------

``$fopen`` and ``$fwrite`` in the wrapper ended ngspice with a double free
before the first time step, and ``$readmemh`` left the registers at their
reset values. Register writes now come from an XSPICE ``d_source`` file timed
between reference edges, and the logic state leaves on two trace vectors that
``eprvcd`` writes to a VCD file.

1.3 vlnggen wrote a library named ``.so``
-----------------------------------------

vlnggen names its library after the first source ending in ``.v``, and the
logic is all ``.sv``. The Makefile renames the library after the build.

1.4 XSPICE devices halved the time step
---------------------------------------

ngspice cuts trtol to 1 when XSPICE devices are present, which made the mean
step of a DCO deck about half that of a deck without them. The shared include
``benches/dco_sim.inc`` sets ``xtrtol=7`` so every DCO deck keeps one step
profile.

1.5 Behavioural DCO phase followed the reference
------------------------------------------------

In the first behavioural loop the closed run started 1.39 ns off the
predicted error instead of 10 ps. The phase-domain DCO integrated its
frequency from time zero, so register writes, which move with the shifted
reference, changed its phase before the loop closed. Its phase now integrates
only while dco_en is high, and the transistor deck starts the DCO and releases
the divider from the bench, apart from the reference.

1.6 The start error ignored the sampler's aperture
--------------------------------------------------

The first transistor loop deck placed the divided edge 10 ps after the
reference edge at closure, but the StrongARM decides about 39 ps after its
clock crosses mid-rail at tt, so the real start error was about 29 ps on the
other side. The loop bench now runs the divider, reference buffer and sampler
alone beside the preset runs, sweeps the reference edge to find where the
decision flips, and starts the closed loop 10 ps from that point.

1.7 The DCO started before its band was written
-----------------------------------------------

A behavioural closed run started 75 ps from the sampler's flip point instead of
10 ps. Its reference was shifted by 9.9 ns, which moved the register writes of
the band and start code past the DCO's start at 45 ns, so the DCO ran a few
nanoseconds in the reset band and its phase moved. The DCO now starts at
55 ns, after the last of those writes at the largest shift.

1.8 The start phase did not follow the prediction
-------------------------------------------------

The first two transistor closed runs at tt started 381 ps and 219 ps from the
time error predicted by the preset runs, although the only difference before
closure was the reference shift. A stronger start kick (200 fC instead of
10 fC) did not help: two open-loop runs whose references differed by 3.3 ns
from time zero still disagreed by 320 ps at 280 ns. The reference's edges are
breakpoints, so a shift from time zero changes the solver's step sequence
while the DCO grows from its kick, and the phase that grows out of it moves.
The closed run now follows the preset runs exactly until one cycle into the
hold, and the reference then takes a phase step of the computed shift.

An open-loop check of the phase step (a 3.3 ns step at 270 ns, against no
step) moved the divided edges by 17 ps more than the step. The sampler's input
capacitance is about 9 fF while it precharges and 24 fF while it evaluates, so
a divided edge that falls before the reference edge is about 17 ps earlier
than one that falls after it. The preset runs see the divided edge well after
the reference edge, and the closed run starts with it 49 ps after, so the
start error can differ from 10 ps by part of that amount. The loop bench
reports the start error it measured. Stronger divider outputs, or a buffer in
front of the sampler, would remove the effect and are not built yet.

1.9 The preset straddled a carry of the fine bank
-------------------------------------------------

The first preset pairs were 16 codes apart (1533 and 1549, then 1537 and
1553) and spanned the carry from 1535 to 1536, where bits b0 to b9 change
together. Linear interpolation put the preset at 1536.4 and 1535.6. The first
closed run drifted by 0.12 ps a cycle more than its proportional step of
0.06 ps a cycle could hold, and pairs one dither unit wide later found the
zero drift near 1538.6. The preset pair now holds fine code n with the dither
bank at its centre, and one dither unit above it. The preset's fraction is
delivered by the same unit that was measured, and no carry lies between the
two runs. If the zero falls outside the pair, one more pair is run at the code
it points to, and its estimate stands.

1.10 The whole loop did not fit its CPU budget
----------------------------------------------

The first analog top had 652 kit devices, 400 of them in the fine and dither
banks, and ran at about 3 s of CPU a simulated nanosecond with reltol at 1e-4
(88 steps a DCO cycle, 3.4 iterations a step). The 63 unary units of the fine
bank are now six bit devices with one finger a unit (R6), reltol is 1e-3 in the
shared include, which gave 55 steps a cycle in the same 60 ns deck, and the
loop decks use KLU. The whole loop still takes about 80 steps a DCO cycle over
a run, and the loop bench at tt takes about 75 minutes of CPU against its
budget of 30 (see the README).

2 Oscillator and banks
======================

2.1 Start-up gain at ss
-----------------------

A 60 um pair gave a loop gain of about 1.5 at ss in band 31, where the banks
load the tank to 135 ohm. The pair is 240 um, which gives 2.6 at every band at
ss.

2.2 Tank level below the blocks' design point
---------------------------------------------

The wider pair holds the running tank at 0.61 V instead of 0.8 V. The fine LSB
fell to 18.9 kHz, under the 20 to 40 kHz window, so the MOS capacitors are
0.26 um long instead of 0.2 um. The buffer couples the tank in through MIM
capacitors and biases its own inputs, so it does not depend on the tank level.

2.3 Slow tail gate
------------------

2 um bypass and enable switches gave a 50 ns settling constant on the 20 pF
tail gate. They are 10 um. Start-up is now set by the gate slewing from vdd on
the 250 uA bias sink, about 110 ns at tt.

2.4 Symmetric start-up
----------------------

A noiseless simulation of the symmetric pair never leaves its balance point.
Every DCO deck injects one 50 uA, 200 ps current kick into xp when the DCO is
enabled.

2.5 Model bins of multi-finger devices
--------------------------------------

A narrow device with nf above 1 was binned on its total width in plain ngspice
and then evaluated per finger, which stopped runs at ss and ff (pclm and u0
below zero). Every deck sets ``ngbehavior=hsa`` as the kit's own init file
does, narrow bank devices are single fingers scaled by w, and coarse switches
use 8 um fingers.

2.6 Slow coarse turn-off
------------------------

With one fixed weak pull-up, the largest coarse bit drifted by 0.6 of a band
step over 1.5 us after turn-off. The pull-up is scaled with the bit, which
settles it within 200 ns at ss.

3 Buffer, divider and sampler
=============================

3.1 Buffer tail headroom
------------------------

With the tank level on the CML gates, the tail sat at 0.25 V with its mirror
near triode. The inputs are coupled through 200 fF MIM capacitors and biased
at two thirds of vdd.

3.2 Divider output skew
-----------------------

div_p and div_n from one node through an inverter and a pass gate were 12 ps
apart and crossed at up to 0.61 vdd. A weak cross-coupled pair across the
outputs and a 1.8 ratio in the drivers bring the skew under 4 ps at every
corner.

3.3 Sampler hysteresis
----------------------

With the sampler outputs on the top NMOS of the NAND stacks, the previous
decision loaded one output more and gave 6.5 mV of hysteresis. The outputs
drive the bottom NMOS, and an always-on link between the pair drains stops a
side from stalling once its input falls below threshold.
