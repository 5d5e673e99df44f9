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
closure was the reference shift. Two open-loop runs whose references differed
by 3.3 ns from time zero still disagreed by 320 ps at 280 ns, with a start
kick of either 10 fC or 200 fC. The kick fired 100 ps after dco_en, while the
tail gate was still slewing from vdd, and the tank rang it down in about 2 ns,
long before the pair had gain. The DCO therefore grew from numerical residue,
whose phase follows the solver's step sequence, and the reference's edges are
breakpoints that set that sequence. The kick now fires once the tail has
come up (note 2.4). The closed run also follows the preset runs exactly until
one cycle into the hold, and the reference then takes a phase step of the
computed shift.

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
The loop bench injects one current pulse of 1 mA for 200 ps (200 fC) into xp
as the tail current comes up. The pulse is armed when the tail gate comes
within 150 mV of the mirror diode, shortly before the pair reaches its
start-up gain, and it fires on the next tick of a 1 ns grid (note 8.1). A
kick at dco_en is rung down by the tank in about 2 ns, while the tail gate
takes about 80 ns to slew.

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

4 Logic
=======

4.1 Preset moved the fine code the wrong way
--------------------------------------------

The preset was first written as 1024 + (1024 - count) x PRESET_GAIN, with
the count taken as divided-clock edges in 1024 reference cycles. A fast DCO
gives a count above 1024, and it needs a higher fine code, because a raised
fine code adds capacitance and lowers the frequency. The logic computes
1024 + (count - 1024) x PRESET_GAIN.

4.2 Enumerated states were refused by Icarus
--------------------------------------------

Icarus 13 stopped at every assignment of a conditional expression to an
enumerated state variable and asked for a cast, while Verilator accepted
them. The state and phase codes are plain 4-bit and 3-bit constants, which
also keeps the state code that testbenches read hierarchically explicit.

4.3 The divided-clock counter stayed unknown
--------------------------------------------

In the first Icarus run of the whole sequence the band counts read unknown
and the search climbed to band 31. Reset was low from time zero, so the
counter's asynchronous reset saw no falling edge, and its clock, div_clk, was
stopped while the divider was held in reset. The reset test drops rst_n after
time zero, so every asynchronous reset sees an edge whether or not its clock
runs.

4.4 The logic is larger than planned
------------------------------------

The logic maps to 2,854 sky130_fd_sc_hd cells, 419 of them flip-flops,
against about 2,500 in the GONDO architecture, section 6 (yosys synth, then
dfflibmap and abc on the tt Liberty). The sequencer with its calibration arithmetic is about 1,200
cells, the register block about 590 and the loop filter about 430. The
multiplication of the preset was made a repeated addition on the state timer
and the integral word uses one adder for both directions, which saved about
55 cells. The layout flow has not been run on it.

5 Model
=======

The figures in this section come from ``gondo_model`` and the logic bench
built from the working tree, with the provisional fit
``tests/cases/model/tt.fit``, which was written by hand and not by the block
benches.

5.1 The jitter transfer was buried in oscillator noise
------------------------------------------------------

With the stated 0.8 ps of reference jitter and the DCO at -115 dBc/Hz, the
coherence between the reference jitter and the divided edge was about 0.1
below 2 MHz, because the DCO's own noise dominates the divided edge there.
A run of 1M cycles gave 1.8 dB of peaking, because the largest of many noisy
bins was taken, and runs of 4.2M cycles with the smoothing below still
spread from 0.68 to 1.22 dB over four seeds. The transfer run now records 8.4M
cycles in tracking, uses 4096-cycle segments and averages Sxy and Sxx over
+-20% in frequency before the peak and the -3 dB point are taken. It also
prints the standard error of the peak from its coherence. On the known
type-II loop of the ctest, 1024-cycle segments read the peak 0.11 dB low,
against 0.01 dB with 4096.

5.2 The lock flag comes late at the stated input jitter
-------------------------------------------------------

In tracking the proportional step (0.06 ps a cycle) is far below the 0.9 ps
rms time error at the sampler, so the decisions are close to random and a
128-decision half of the lock window seldom sums within +-8. Over 100 starts
with the stored gain, the flag came a median of 8 lock windows (20 us) after
TRACK was entered, and 34 windows (87 us) at the 99th percentile. The lock
time row is taken from the true time error and is met (23.4 us worst over
the sweep), but two of the 51 runs of ``gondo_model lock`` ended after 80 us
without the flag. A wider balance limit for the lock window, still far
inside the 128 of a slipping loop, would bring the flag near the settling
time. This is not changed yet.

5.3 Register writes cleared the count timing
--------------------------------------------

COARSE and FINE also hold SETTLE_CYCLES and NORM_SELECT in their upper bits.
The first model runs wrote the band and the fine preset alone, which set the
settling to one cycle and the normalisation count to 2048 cycles. The model
and the bench now read each of these registers and change only the field
they mean to set.

5.4 One decision was invisible in the bank codes
------------------------------------------------

The bench measures the latency from a sampler decision by running two loops
from the same seed that differ in one decision. The first version compared
the fine and dither codes, which first differed five cycles later, because a
change of twice Kp (0.76 LSB) need not move the sigma-delta's carry at once.
The integral word differs on the next rising edge in every run, so the bench
compares that word (fine code and READBACK fraction) and finds one cycle.

6 Block benches
===============

The model stage (``benches/model/model_stage.py``) measures the blocks at one
corner and writes the fit file that the loop model reads. The figures below
come from bench model at tt (``signoff sim signoff/gondo.toml model --corner
tt``) on the working tree with the bank changes of R13 and R16 in progress.

6.1 A start from dco_en cost most of the budget
-----------------------------------------------

A first trial deck of the analog top, not kept, enabled the DCO at 20 ns and
kicked the tank every 20 ns until the tail conducted. It had used 500 s of CPU
before it reached its first band, because the tail gate slews for about 100 ns at tt and the tank
is run at the full DCO step throughout. The deck now starts from the
operating point with dco_en high and the bypass closed, so the tail conducts
at time zero at any corner. The tank is kicked at 1 ns and is at full swing
by about 6 ns. The bypass opens at 7 ns, after a check that the tail gate
moved less than 5 mV in the 2 ns before, and the divider is released at 8 ns.

6.2 The frequency creeps after a code step
------------------------------------------

After fine code 2047 to 0 in band 1 the period took about 5 ns to settle and
moved by about 2 MHz on the way, because the tank level follows the change of
loss with a time constant of about 1.5 ns. Every segment therefore settles for
5 ns before its frequency is measured. The worst change between the first and
last two thirds of a measuring window was 143 kHz at tt.

6.3 The divider and sampler pull the DCO
----------------------------------------

In a 40 ns trial deck of the analog top, not kept, releasing the divider
moved the DCO by about 130 kHz. The
band runs leave out the static divider, the reference buffer and the sampler,
which saves about a third of their CPU, and keep the prescaler as the buffer's
load. Every band point is then scaled by the ratio of the whole analog top to
these runs at the target band's two fine ends, which was -243 kHz at 1.6 GHz.

6.4 One fine-bank curve does not fit every band
-----------------------------------------------

With C = C_band + C_fine(code) and one C_fine for all bands, the two ends of a
band were missed by up to 1.79 MHz. In units of 1/f^2 the fine range differs
from that of the target band by -1.2% to +4.6% over the bands, because the
capacitance of the MOS units depends on the tank level. The fit scales C_fine
by one factor a band, so every band's two ends are met. The checks that the
fit does not use (fine 1024 in bands 0 and 31, and code 1023 in the target
band) were met within 548 kHz, about 20 LSB, with the worst in band 0.

6.5 Large bank bits switch slowly
---------------------------------

A code takes effect when half of the bit's charge has moved, timed from the
logic edge at the input of the sky130_fd_sc_hd__buf_2 that drives the bank
pin. Fine bit 0 and a dither unit took 85 ps on and 130 ps off, but fine
bit 10 took 524 ps on and 1.38 ns off, and coarse bit 4 took 0.95 ns on.
When coarse bit 4 turned off, its bank first drew charge from the tank and
then returned it at a steady rate for longer than the 6 ns window, so its
turn-off time is not measured. The fit file takes the worst fine or dither
bit as the code delay, 1.38 ns, so the model sees more than a tenth of a
reference cycle of extra latency whenever bit 10 moves.

6.6 The sampler hardly loads the divided edge at the flip point
---------------------------------------------------------------

Note 1.8 puts a divided edge that falls after the reference edge about 17 ps
later than one that falls before it. In the sampler sweeps, edges at the
flip point came 0.3 ps earlier than edges 60 to 80 ps before the reference
edge, and edges 60 to 100 ps after it came 0.8 to 4.4 ps later. The first
edge of a sweep, which no evaluation precedes, came 1.7 ps early, so the
sampler's history moves the divided edge as well. At tt the edges at the
flip point came 0.30 ps earlier than those in precharge. The divider delay
at lock is the delay measured with the sampler in precharge (1.038 ns from
the tank's rising zero crossing, of which 298 ps are the buffer and 100 ps
the prescaler) plus the move at the flip point. The first edge of each sweep
is left out of that move.

6.7 The benches run four times slower than planned
--------------------------------------------------

From the operating point, the analog top ran at 1.3 s of CPU a DCO cycle
(75 steps a cycle, 4.6 iterations a step), and the DCO with its buffer and
prescaler at 0.9 s, against the 0.3 s assumed for the plan's 8 minutes of
CPU. The stage at tt took 15.5 minutes of CPU and 8.7 minutes of wall time on
two cores. Its largest parts are the two band runs (about 260 ns each, 3.9
minutes of wall time side by side), the fine curve on the whole analog top
and the sampler sweeps.

8 Loop bench
============

8.1 The start kick came after the pair had started
--------------------------------------------------

In an open-loop run of the analog top at tt (band 12, fine 1538, dco_en at
50 ns), the tail gate came within 10 mV of the mirror diode at 157 ns. The
tank had already started at 130 ns, from a residue of about 2.5 uV, while the
gate was still 55 mV above the diode, and it ran at full amplitude by 150 ns.
A kick 20 ns after the tail had settled therefore met a running oscillator.
A kick armed by an adc_bridge at 150 mV came before the start, at 112 ns, but
the bridge sees its threshold up to one time step late. Two runs that
differed only by two extra breakpoints before dco_en then disagreed by 4.8 ps
in phase from the kick on, against 1.4 ps with the late kick.

The kick is now armed at 150 mV and fires on the next tick of a 1 ns grid
from a digital source, whose events do not depend on the step sequence. The
same two runs then agree within 0.05 ps just after the kick and within 0.5 ps
140 ns later, which is the phase drift of the step profile itself.

8.2 Start-up timing from the sequencer
--------------------------------------

Notes 1.5 and 1.7 started the DCO, opened the bypass and released the divider
at fixed times from bench sources. The logic now drives pd, dco_en, bypass and
div_rst through the same driver model as the bank codes, with its own
START_CYCLES of 50, so the bypass stays closed for 500 ns after dco_en. The
closed run still follows the preset runs exactly until one cycle into the
hold, so the DCO phase at closure is still predicted from them.

7 Circuits
==========

7.1 Off coarse switch nodes above the rail
------------------------------------------

While a coarse bit was off, a long pfet held its switch nodes at vdd. Each
node follows its tank side through the MIM at about 0.75 of the swing, so
the off switch saw up to 2.24 V from drain to source at tt and 2.32 V at ff,
beyond the 1.95 V up to which the kit's 1.8 V models are valid, and the
pull-up's drain was forward biased against its well by 0.44 V. Each switch
node is now held at vdd/2 by a divider of two equal xhigh_po resistors from
the bit's first buffer stage, which is low while the bit is on, so the
divider carries no current then. At ff and coarse 0 the nodes swing between
0.38 and 1.46 V.

The stress bench runs the DCO alone and takes the worst terminal voltages of
every bank MOSFET over the last three cycles of a settled run at coarse 0
with fine 0, coarse 12 with fine 1024 and coarse 31 with fine full scale.
The table below gives its figures with the previous coarse bank and with the
new one, each with the coarse bank device and the code that set it. The ff
row of the previous bank lacks coarse 12, which set neither figure at tt or
ss.

.. table:: Bank device stress (stress bench)

   ======  =================  ===============================  ===============================
   Corner  Coarse bank        bank_v_max (limit 1.95 V)        bank_forward_v (limit 0.3 V)
   ======  =================  ===============================  ===============================
   tt      Pull-ups to vdd    2.241 V, xmsp1 Vds, coarse 0     0.441 V, xmup1 drain, coarse 0
   ss      Pull-ups to vdd    2.150 V, xmsp1 Vds, coarse 0     0.438 V, xmun1 drain, coarse 0
   ff      Pull-ups to vdd    2.320 V, xmsn1 Vds, coarse 0     0.433 V, xmun1 drain, coarse 0
   tt      Dividers to vdd/2  1.817 V, xmb4b_n Vds, coarse 31  0.032 V, xmsn2 drain, coarse 12
   ss      Dividers to vdd/2  1.724 V, xmb4b_n Vds, coarse 31  0.032 V, xmsn2 drain, coarse 12
   ff      Dividers to vdd/2  1.911 V, xmb4b_n Vds, coarse 31  0.030 V, xmsp4a drain, coarse 31
   ======  =================  ===============================  ===============================

The new figures are from ``signoff sim signoff/gondo.toml stress`` at each
corner on the working tree with this change, and the previous ones from the
same bench on the previous coarse bank. After the change the worst voltage
is set by the bit 4 second-stage nfet, whose drain (the gate line of 1152 um
of switch) is lifted about 20 mV above vdd by the switch overlap while every
bit is on. At ff the fine bank's b10 capacitors come within 2 mV of it at
coarse 0 with every unit off, where the tank side dips below ground against
a channel held at vdd. The forward bias left is the swing of m below ground,
which the on switches follow. Each corner takes 3.5 to 5 minutes of CPU.

The change moved the DCO little. The table below compares DCO-alone runs of
the stress bench at tt with the old and the new coarse bank.

.. table:: DCO alone at tt, old and new coarse bank

   =========================================  ===============  ===============
   Figure                                     Pull-ups to vdd  Dividers
   =========================================  ===============  ===============
   Frequency, coarse 0 at fine 0              1808.43 MHz      1809.54 MHz
   Frequency, coarse 31 at fine 2047          1413.95 MHz      1414.04 MHz
   Band step, coarse 12 to 13 at fine 1024    11.088 MHz       11.089 MHz
   Peak differential swing, coarse 0          1.292 V          1.288 V
   Peak differential swing, coarse 12         1.162 V          1.160 V
   Supply current at coarse 0, tank still     8.275 mA         8.453 mA
   =========================================  ===============  ===============

The dividers draw up to 0.18 mA at tt while every bit is off, and nothing
while every bit is on. The on-state Q of every coarse bit at 1.6 GHz, from
an AC run of the bank alone with m grounded, is at least 55.7 at tt, 33.4 at
ss and 112 at ff. At tt and ss it is the same as before to three digits,
because the switch and its gate drive did not change.

7.2 A pull-up from mid-rail did not conduct
-------------------------------------------

The first attempt kept the long pull-up pfets and moved their sources to a
mid-rail node. With its gate at 0, its source at vdd/2 and its well at vdd,
a pfet 1 um wide and 4 um long charged 1 pF by only 6 mV in 20 us at tt, so
vdd/2 of gate drive barely turns it on. Resistors replaced the pfets.

7.3 The dividers loaded the first buffer stage
----------------------------------------------

Bit 4's dividers (18 k a leg) pulled its minimum first stage down to 1.31 V
at ss, which put that bit's nodes at 0.66 V against 0.84 V for bit 0. The
first-stage pfet is 1.26 um in bit 3 and 2.52 um in bit 4, which holds bit
4's stage at 1.58 V and its nodes at 0.79 V at ss. With the bank alone
driven 0.55 V a side at 1.6 GHz, every switch node is within 10 mV of its
bias 180 ns after its bit turns off at ss, inside the 300 ns that
SETTLE_CYCLES gives at reset.

7.4 Fine bank inputs
--------------------

The inputs of fine bits b5 to b10 were the gates of their drivers, up to
444 um of gate (0.7 pF) at b10. Bits b3 to b10 now pass two inverters
first: a 0.42/0.84 um stage, so that an input is one standard cell's load,
and a second stage near the geometric mean between it and the driver. Bits
b0 to b2 drive 0.84 to 2.1 um of gate and take their inputs directly. This
adds 32 devices, and the dividers of 6.1 add 10, so the analog top has 467
kit devices instead of 425 (counted as ``make timing`` counts them).

A deck of kit ``sky130_fd_sc_hd__buf_2`` cells driving every fine input (tt,
1.8 V, 25 C, each input edge shaped by one more buf_2) gives the figures
below for a bridge model of the logic's output.

.. table:: buf_2 driving one fine bank input at tt

   ==========================================  ===============
   Figure                                      Value
   ==========================================  ===============
   10-90% rise into the b10 input              29.8 ps
   90-10% fall into the b10 input              26.1 ps
   Output resistance, high (10 uA drawn)       2.11 kohm
   Output resistance, low (10 uA sunk)         0.70 kohm
   Input to channel node, b10 turning on       454 ps
   Input to channel node, b10 turning off      1421 ps
   Input to channel node, b0 turning on        20 ps
   Input to channel node, b0 turning off       43 ps
   ==========================================  ===============

The delays run from the input crossing vdd/2 to the channel node crossing
vdd/2. A unit turns off much more slowly than it turns on, because its
driver pfet only lifts the channel and stays minimum (b5 takes 1.0 ns and
b10 1.4 ns). The drivers did not change, so that skew was there before the
buffers. At a carry, units turning off lag units turning on by up to about
1.4 ns.

7.5 The stress bench's start run oscillated
-------------------------------------------

The bench first finds when the tail conducts from a run without a kick. In
that run the symmetric pair left its balance point from numerical residue
about 420 ns after the enable at tt, and the oscillating remainder cost most
of the run. A 1 ohm resistor across the tank in that run keeps it still
without changing the tail's DC current.

6.8 Decisions cross near the flip point at ss
---------------------------------------------

At ss, the last sweep across the flip point in steps of 0.1 ps gave a late
decision at 54.36 ps and early ones at 54.38 and 54.58 ps, so the decisions
of the two sides cross by 0.22 ps, and a decision tends to differ from the
one before it. At tt they did not cross. The bench puts the flip point in the
middle of the crossing, prints its width, and fits the regeneration only to
edges farther from the flip point than that width. In the same ss run the
divider delay moved by 5.0 ps with the tank level over the fine curve, which
the first version of the bench took for a wrong edge, and the figures at ss
were taken again from that run's waveforms once the limit was widened.

8.3 The loop did not lock within 230 tracking cycles
----------------------------------------------------

A closed run at tt of 230 tracking cycles, from the preset of the signoff
run of the loop bench (band 12, preset 1550.13, Kp of 1498 counts), met every
lock clause except the drift. Over the last 100 cycles the mean time error lay
0.05 ps from the sampler's flip point of 39.59 ps, it stayed within 0.74 ps
of that mean, and the integral word moved by 0.02 LSB, but the fitted drift
was 0.0024 ps a cycle against 0.002. The time error first reached the flip
point near cycle 100 and the integral was still taking up the preset's 0.13
LSB error. The closed run began 7.2 ps early of its final mean instead of
10 ps late, which is the sampler load effect of note 1.8. The phase-domain
stand-in settles in 115 cycles from a 10 ps start with the same logic, so 170
tracking cycles leave no settled window of 100 cycles. The bench now tracks for
230 cycles, and ``make loop-long`` runs 300.

8.4 Supply current in tracking
------------------------------

The same run gave a supply drift of 8.1 uA over the last 100 cycles, against
2 uA. The mean supply current of single reference cycles varies by about
10 uA from cycle to cycle with the bank codes, and it fell by about 30 uA over
the 230 cycles after the bypass opened. A copy whose decisions alternate gave
0.05 uA over its last 100 cycles, so the figure from a 100-cycle fit is near
its own noise of about 3 uA.

8.5 The loop bench does not fit its time budget
-----------------------------------------------

The loop deck costs about 1.2 s of CPU a simulated nanosecond at tt with the
machine shared by up to 18 runs, whether the DCO runs or not, because the
12.5 ps maximum step sets the step count. Every run spends 750 ns before the
hold (register writes, 130 ns of BIAS and the 500 ns of START), so each preset
round takes about 20 minutes. The signoff run of the loop bench at tt took
8.9 minutes for the model stage, 20.6 and 18.2 minutes for two preset rounds,
and was stopped by its 110-minute limit in the closed run. The 230-cycle
closed run alone took 106 minutes, against the 30 minutes planned for the
whole bench.

Sharing the machine explains little of the rate. In a ``make`` run of
commit 17b971f with no other work on the machine (eight cores, one thread a
run), two preset runs of 940 ns side by side took 16.5 minutes of wall time
each, about 1.05 s a simulated nanosecond, and three of 950 ns took 18.7 to
19.0 minutes. The CPU time of those runs was not read; with one thread a run
on an idle machine it cannot exceed the wall time. The bench was stopped by
its 60-minute limit in the closed run, which at that rate needs about 54
minutes for its 3092 ns. Cutting the whole bench to its planned time needs
fewer simulated nanoseconds, not more cores: the 750 ns start that each of
the bench's six runs repeats, and the second preset round that the model's
fine start costs (pending model_fine_start), are the largest parts.

8.6 One live run in place of six
--------------------------------

Each of the bench's six ngspice runs (three and two preset runs, then the
closed run) repeated the same 750 ns from reset to HOLD, and the closed run
could not begin before the second preset round had ended. The bench now runs
ngspice as a library (libngspice, through ctypes) and makes one transient of
the whole loop: it halts the run to read the waves, to alter the register
port's sources at each write, and to move the edges of the reference, which
is an external source with a time point at each corner. A small change to the
sequencer makes this possible: in HOLD with the fine override the integral
word follows each FINE and FRACTION write (logic bench case hold_follows), so
the preset pairs are segments of 8 fitted cycles in the same run. The
reference step that starts the closed loop is now measured on the edges that
follow it and trimmed, so the sampler load effect of note 1.8 no longer moves
the start error away from the intended one. START is written as 32 cycles, in
place of the reset value of 50.

8.7 ngspice as a library ran on four threads
--------------------------------------------

The first live runs of the transistor loop used about 3.5 cores each, and two
of them with the model stages beside them loaded the machine sixteen-fold:
the model stage took 11.7 minutes in place of 5.3, and neither run had reached
HOLD after 16 minutes. The library's OpenMP device loading took its thread
count from the machine, and ``set num_threads=1``, which the batch decks read
from ``.spiceinit`` at start-up, comes too late once the library is loaded.
The bench sets OMP_NUM_THREADS=1 before it loads the library.

8.8 A band step after the bypass opened drifted for microseconds
----------------------------------------------------------------

The first live bench started the DCO at the reset band (16) while the model
stage ran, and moved to the searched band (12) in HOLD. Its preset segments
then disagreed: the unit pair at fine 1549 put the zero-drift code at 1550.28,
and the pair at 1550, about 300 ns later, at 1551.34, so the preset did not
converge in three rounds. Once the bypass has opened, the tail gate sits behind
1 Mohm and 20 pF (20 us), and a band step changes the tank's level and with
it the tail's operating point, which then settles over microseconds. The bench
now halts with the logic idle until the model stage gives the band and fine
code, writes them, and only then sets RUN, so that BIAS loads the fine code
and the DCO starts at its preset codes with the bypass closed, as the batch
runs did. The sequencer's own band search also steps bands with the bypass
open; that stands in signoff/pending as band_step_tail_settling.

8.9 The loop holds its phase but drifts in longer runs
------------------------------------------------------

A run of the live bench at tt with 300 tracking cycles (start error 4.70 ps
against the final mean, preset 1550.115, Kp of 1652 counts) pulled the time
error to the sampler's flip point in 42 cycles and held it within 0.96 ps of
its mean to cycle 180. Between cycles 180 and 200 it moved about 0.9 ps early,
and it came back over the next 100 cycles. Over the whole run the integral
word rose from 1550.085 to 1550.261 while 58% to 94% of the decisions in each
window came out early: the DCO's frequency at a fixed code drifts by about
0.2 LSB a microsecond after the bypass opens, the tail settling behind its
20 us filter (note 8.4 saw the supply current fall by 30 uA over 230 cycles),
and the integral, at Kp / 64 a decision, follows it with the proportional
step leaning one way. Windows of 100 cycles ending at cycles 160 to 183 meet
every lock clause (drift at most 0.0017 ps a cycle, peak at most 0.96 ps,
preset error at most 0.26 LSB); windows ending at 190 to 300 miss the drift
clause (up to 0.0085 ps a cycle), and the last one also the preset clause
(0.53 LSB). The bench tracks for 170 cycles, the length that the settling
from 4 ps and the 100 judged cycles need; the longer run's failure stands in
signoff/pending as lock_long_drift until the tail settling is mended or
taken into the preset.

9 Tail filter, fine bank and tuning
===================================

9.1 Band settling needed longer dwells
--------------------------------------

The first tuning bench dwelt 60 ns after each band step and could not show the
band settling. When a coarse bit turns off, its switch nodes rise to vdd/2
through the off-node dividers with a time constant of about 26 ns at tt and
41 ns at ss, so the frequency keeps rising for over 100 ns. The bench now
dwells 250 ns on five band steps, waits 20 ns more for each bit index after a
coarse bit turns off in its sweep, and stops with an error when the last
50 ns of a dwell are not within 100 kHz of the final value. With the bypass
closed, band steps settle in 136 ns at tt, 166 ns at ss and 111 ns at ff, set
by the step from band 16 to 8, inside the 300 ns of SETTLE_CYCLES. The model
stage's DCO table still measures 5 ns after each band step, so bands entered
by turning a coarse bit off read low by up to a few MHz there.

9.2 The band search drops a band whose zero-drift code is just above 1024
-------------------------------------------------------------------------

A band keeps its search bit only while its 128-cycle count at fine 1024
exceeds 128. A band whose zero-drift code is 1024.2 counts exactly 128, so the
search takes the next band and the loop locks near fine 1416 there. The
model's carry starts and the logic-bench case carry_zero_drift therefore write
the band with the band override, and skip the search.

9.3 The model is sensitive to the fine bank's off delay
-------------------------------------------------------

With the fine on delay at 0.52 ns, the model's lock_us at tt was 23.8 us with
an off delay of 1.6 ns, but 68.9 us at 1.8 ns and 55.7 us at 2.2 ns, with
many runs left without the lock flag, because every carry then holds the code
127 or 128 LSB away for the difference. The first-cut segments took 264 ps to
turn on and 1050 ps to turn off. The loop figures hold only while the bank's
two directions stay close, which the carry bench's kick row guards.

9.4 The tail filter leaked and settled for tens of microseconds
---------------------------------------------------------------

The tail gate sat behind 1 Mohm and about 20 pF (20 us). The enable pull-up
and the bypass switches' junctions on the gate leaked through the resistor,
so with the bypass open the gate stood 12.4 mV above the filter input at tt
and 125 C and 43 mV at ff and 125 C, where the supply fell by 32%, and
whatever moved the gate at the opening settled over tens of microseconds. The
drift bench gives 0.143 LSB a microsecond at tt on that filter. The filter is
now 36 kohm with 21 pF (0.76 us, 210 kHz). The pull-up drives the filter
input, and the bypass is one nfet with a 0.54 dummy, both in an isolated
p-well tied to the filter input, so no biased junction sits on the gate node
and the offset is below 1 pV at every corner and crossing. A switch opening
while the tail gate's ripple at twice the DCO frequency flowed through it
left up to 2 uV, depending on the phase of the opening, so 500 ohm now
separates the tail gate from the switch node.

9.5 The drift deck holds its step
---------------------------------

With the shared step control, 1 us fits of the crossing times wandered by up
to 0.025 LSB a microsecond at tt from the step profile alone. The drift deck
adds ``trtol=1000``, which holds every step at the 12.5 ps maximum, and cuts
that wander about five times at no CPU cost. Its absolute frequency moves by
about 0.1 MHz, which no drift figure sees. A tight-tolerance run at tt gave
+0.0024 against -0.0027 LSB a microsecond, so the bench resolves about
0.003 LSB a microsecond.

9.6 Fine carries kicked the phase
---------------------------------

In the earlier bank a unit turned on in about 0.5 ns and off in up to 1.4 ns,
because the channel driver's pull-up stayed minimum, and the 1023 to 1024
carry swapped 31 units for 32. The bank now has seven binary bits and 15
thermometer segments of 128 LSB, and each pull-up is sized against its nfet
(0.75 of its width) so that a unit's capacitance moves as long after a
falling logic edge as after a rising one. Balanced drivers were not enough,
because bits behind chains of different depth moved 20 to 40 ps apart and
their charge landed at different tank phases, which kicked a round trip by up
to 0.19 ps at tt. Every input now passes the same four inverters into the
same gate load, the binary bits topped up by dummy gate pairs, and the round
trip across the worst carry leaves at most 0.156 ps at any corner. With the
pull-ups back at minimum width it leaves 1.92 ps at tt. Single fingers of trimmed width
missed 1 LSB by 0.4 at a segment boundary at ss, because the model bins and
evaluates each finger at its own width, so every capacitor and driver nfet
is now made of 0.42 um fingers, one finger an LSB. The model stage's code deck gives
296 ps on and 337 ps off for a segment at tt (first cut of this bank).

9.7 The segmented bank misses the carry row with mismatch
---------------------------------------------------------

Over 20 mismatch samples at tt the bank alone misses 0.3 LSB in 16, worst
0.956 LSB. The tank's common mode (0.61 V) sits at the nfet_01v8 capacitor's
threshold (about 0.64 V), so its capacitance moves 1.7% for 10 mV of
threshold, and the kit's threshold mismatch gives about 0.24 LSB of sigma at
each segment boundary. Finer segmentation would not mend it: 63 units of
32 LSB would still leave about 0.13 LSB. A native nfet_03v3_nvt capacitor
(w=0.42, l=0.5) moves only 0.1% for 10 mV and gave a worst carry of
0.056 LSB in one scratch sample, but the dither bank and the stress bench's
device table must follow it, so the row stands in the pending list.

A second attempt moved every fine and dither capacitor to nfet_03v3_nvt at
w=0.42 l=0.5, the kit's smallest native bin, on a scratch copy. Over the same
20 samples the worst carry was 0.069 LSB, but one finger is then 0.44 fF a
side, so the LSB rose to 37.7 kHz at tt, and the round-trip kick rose to
0.72, 0.36 and 0.50 ps at tt, ss and ff, because a native unit moves more
channel charge and its units turned off about 78 ps after they turned on at
ss. Pull-ups at twice their nfet brought the kick to 0.225, 0.056 and
0.202 ps. The stress bench then saw 1 to 4 mV of forward bias on native
junctions, against the kit's 0 V for that device, and no row judges it, so
the scratch bank was not taken over (bench `fine_mismatch` and `carry` runs
of that copy, about 150 s of CPU a sample and 550 s a corner).

9.8 A code step leaves an integration error at the shared step
--------------------------------------------------------------

At the shared 12.5 ps maximum step a round trip across a carry showed
-0.33 ps of pure integration error, because the trapezoidal error moves when
the steps shorten at a code change. At 3.125 ps the same trip gave 0.084 ps
and at 1.5625 ps 0.079 ps, so the carry deck runs at 3.125 ps. The loop deck
still runs at 12.5 ps, where each code change may carry 0.1 to 0.2 ps of
this error.

9.9 The carry bench stopped where its fault should fail a row
-------------------------------------------------------------

CI's fault run of the copy with minimum-width pull-ups stopped at ss with
"code 128 still moves by 0.223 LSB over its read": the held-tank read of the
bank alone ended the whole bench, so carry_kick had no value at ss and the
fault was not caught, since a crash is no catch. A code that has not settled
within the read's three periods is now written on stderr, counted in
`bank_unsettled_reads`, and leaves `carry_step_error_lsb` unprinted, so that
row has no value and fails; the kick comes from the running DCO and is
printed either way. The patched copy then gave `carry_kick_ps` = 2.92 at ss
(`signoff run signoff/gondo.toml --only faults`, stopped by hand after that
corner). The bench no longer prints the moments of the steps up and down:
one LSB moves the phase by under 0.02 fs a picosecond, so a femtosecond of
intercept in the dwell's line moved them by tens of nanoseconds.

9.10 The loop on the segmented bank settles late
------------------------------------------------

In a 300-cycle run at tt (`LOOP_TRACK_CYCLES=300 signoff sim signoff/gondo.toml
loop --corner tt`, commit 76f1a7b, 88 minutes) the last window met every
clause, but from its 4 ps start the loop took about 160 cycles to settle. The
windows ending at cycles 170 to 179 met every clause in 6 of 10, so a verdict
on the last window of CI's 170-cycle run could go either way. From cycle 190
on, 105 of 112 windows met every clause, and the rest missed the drift clause
by at most 0.0005 ps a cycle. `locked` now asks that every window ending in
the run's last 30 cycles meets every clause. Judged that way the same run
gives 1 at cycle 300 and 0 at cycle 170, where 23 of the 30 windows miss.

The pull-in is slow for two reasons. The preset's unit pair is two 8-cycle
segments one LSB apart (0.17 ps a cycle), and the divided edges of an
open-loop segment scatter by about 0.25 ps about their line, so the unit read
20.5 kHz in this run and 51.1 kHz in an earlier one, against 28 kHz. Kp is
set from that reading. The loop's own zero also lies about 0.2 LSB from the
open-loop preset (preset error 0.18 to 0.23 LSB in every settled window),
which uses up that much of Kp while the loop pulls in. The cause of that
offset was not separated; the codes switch every cycle in tracking and hold
still in the preset segments (note 9.8). An estimator that takes the unit from
the 32-LSB pair and the zero from the mean of the unit pair, over 16-cycle
segments, was tried; its 300-cycle run reached the bench's 90-minute limit
at cycle 250 on a loaded machine and left no figures.

The supply current of a tracking cycle scatters by 10 uA rms with the code
activity, so the slope over 100 cycles scatters by about 3.5 uA against the
2 uA row: windows of the same run gave 0.07 to 6.25 uA. The figure is now the
worst of the same end windows (5.34 uA at cycle 300).

10 Loop at every corner
-----------------------

10.1 The one-unit preset pair could not read the unit
-----------------------------------------------------

The preset took Kp from two 8-cycle segments one dither unit apart, where a
unit moves the time error by only 0.17 ps a cycle against about 0.25 ps of
scatter on each divided edge, so the unit read 20.5 kHz in one run and
51.1 kHz in another (fit 28 kHz). The preset now fits 12 cycles at each of
two fine codes 32 apart and takes both the zero-drift word and the LSB from
that pair. In the tt run of the working tree before commit e75b8b0 the LSB
read 28.47 kHz (fit 27.96) and Kp came to 1367 counts, against 1897 from the
unit pair in CI's run of commit c2897eb. The dither unit is taken as one
LSB, which the fit gives to within 3.5% at every corner.

With the right Kp the pull-in is slower. The loop's zero again lay 0.21 LSB
below the open-loop preset (zero word 1152.46 against 1152.67), which takes
about 6 kHz off the 9.5 kHz step while the loop pulls in from its late
start, so the time error first reached the flip point after 98 cycles
(0.040 ps a cycle), and at cycle 170 every end window missed the drift
clause (-0.0073 ps a cycle). The cause of the 0.2 LSB offset between the
held code and the tracking code is still not separated.

10.2 Start codes before the whole model stage
---------------------------------------------

The live run waited 9.5 minutes in CI for the whole model stage, only to
get the model's band search and the sampler's flip point. The start codes
now come from the band table (four DCO runs side by side) and the target
band's fine curve on the whole top, and the flip point is awaited only at
closure. At tt the codes came after 5.4 minutes with two other loop runs on
the machine (bands 2.7 minutes). The fine code read from the curve lay 25
LSB below the live zero (1128 against 1152.7), so a second preset pair was
needed; the model's search had been 32 LSB off in the same way. The curve
run holds the reference low, so the sampler stays in precharge, while in the
live run it evaluates every cycle and the bank inputs are driven through the
buffer stand-ins.

10.3 The model step compared settling counts inside the limit cycle
-------------------------------------------------------------------

`gondo_model step` ran the transistor loop's preset word in its own table,
whose zero-drift code lay tens of LSB away, so the model slipped and left
tracking. It now offsets the band so that its zero-drift word is the one the
transistor loop held, and sets Kp from the transistor loop's step in hertz.
The settling count to 10% of a 4 ps start (0.4 ps) lies inside the
transistor loop's 1 ps limit cycle, so `step_error_pct` now compares the
cycles to the first flip: 98 on transistors and 112 in the model (14.3%) in
the tt run above.

10.4 The sampler flips earlier on the fitted divider
----------------------------------------------------

The settling run at ss and ff replaces the DCO and divider with behavioural
ones filled from the fit, and keeps the transistor reference buffer and
sampler. Driven from ideal sources, the divided edge could not be bent by
the sampler's kickback and the flip came 7.3 ps early at tt. Driving div_p
and div_n through 1 kohm halves that, but the flip still lies 3.2 to 4.6 ps
before the transistor top's at every corner (36.28, 49.59 and 28.07 ps at
tt, ss and ff, against 39.54, 54.47 and 31.35). The settling run therefore
sweeps the sampler on the fitted top itself (about 11 s of CPU) and judges
its flip clause against that point.

10.5 The loop deck's DCO drifts at fixed codes
----------------------------------------------

The loop's zero lay 0.2 to 0.4 LSB below the open-loop preset in every tt
run. Dithering was suspected first, because the dither unit toggles in
tracking and holds still in the preset segments. Open-loop segments of the
whole top at tt (band 13, 40 cycles each) ruled that out. Words of 1152.5 and
1152.25, which toggle a unit every second and fourth cycle, read within
0.06 LSB of the line through the static words, and on the fast side, which
would put the loop's zero above the preset. The same static word of 1152.0
read -0.162 ps a cycle at about 0.9 us and -0.106 ps a cycle at 2.65 us, so
the DCO had slowed by about 0.3 LSB at fixed codes. A preset taken with half
an LSB of fraction in each segment moved the preset to 1152.93 and left the
loop's zero 0.38 LSB below it, and the 300-cycle run first reached the flip
point only after 195 cycles. That change was not kept.

The drift bench holds the DCO and its bias alone and meets 0.0035 LSB a
microsecond at tt, so the drift comes from something the loop deck starts
differently. A 2.6 us open-loop run of the whole top at one code (band 13,
fine 1152) with 20 probed nodes points at the tail gate. When the sequencer
opens the bypass at RESTART, 320 ns after dco_en, the mirror diode has not
quite settled from the start, and the gate is left about 16 uV from the
filter input. That offset then decays with the filter's own 0.76 us, and the
DCO fell by 6.95 kHz (0.25 LSB) over the run, 4 kHz of it in the first
0.6 us. The fit of frequency against the gate offset explains 4.3 to 6.2 kHz
of it. The bias outputs, the coarse off-nodes after their first 200 ns, the
tank's common mode and the supply current stayed flat. The drift bench
starts from the operating point with the tail already conducting, so
nothing is left to settle when its bypass opens. The gate term is under
0.01 LSB 3 us after the opening, so it does not explain offsets of 0.3 LSB
later in a run. The confirming run, with the bypass opened about 1 us later,
has not been made (pending loop_deck_drift).

The preset pair is now 64 codes apart. The start fine code from the whole
top's curve lies about 25 LSB from the zero at tt, so the wider pair brackets
it and one pair serves.

10.6 CI time
------------

CI of commit 6ad747c passed in 6,659 s against its 120-minute limit. The
loop benches at tt, ss and ff and every block bench start together, so the
whole tt loop, the longest run, shared the cores with about 30,000 s of other
CPU. Every bench except the loop at tt now lowers its own priority
(`benches/priority.py`), so the tt loop keeps a core. The tuning bench dwells
100 ns on the one band step that turns no coarse bit off and reads each
frequency window from a small file, the carry benches settle for two tank
periods and 3 ns in place of three periods and 5 ns and start the bank run as
soon as its tank is known, and the drift bench reads the LSB step over 70 ns.
These cut between 5 and 20% of each bench's CPU with the same figures.

The fresh-clone run of commit a545d11 still took 6,192 s. With priority the
tt loop had its start codes after 4 minutes rather than 16, but signoff runs
eight benches at a time and started the loop at ff only after 22 minutes, and
that run set the end of the bench phase at 87 minutes. The faults took 16
minutes more. The benches hold about 29,000 s of CPU on 8 cores, so the
30-minute aim needs far less simulation, not only a better order.

10.7 The tt loop needs about 210 cycles
---------------------------------------

With the 64-code preset pair the preset lay 0.07 LSB from the loop's zero in
CI's run of commit a545d11, and the loop first reached the flip point after
73 cycles from its 4 ps start. At cycle 170 only the windows ending at
cycles 164 to 170 met every clause, and 22 of the 30 end windows missed. The
pull-in, one 100-cycle window and the 30 end windows need about 203 cycles.
The same bench with 210 cycles locked with none of the 30 end windows
missed, and its first 170 cycles gave the same preset and first flip as
CI's run, because the simulation is deterministic. The supply-current
clause still misses (3.11 uA against 2). In CI the 40 more cycles cost about
11 minutes at the 16 s a cycle seen there, which would bring the bench to
about 75 of its 90 minutes, so the change waits for a whole CI run.

10.8 The bench starts the DCO as the product does
-------------------------------------------------

The loop bench wrote START as 32 cycles at tt and ff, against the register's
reset value of 50, so the bypass opened 320 ns after dco_en while the tail
gate was still about 33 uV from the filter input, and the filter carried that
residue through the preset segments. START is now 50 at every corner. A
driver outside the project then repeated the open-loop segments of note 10.5
on the whole top at tt (band 13, fine 1151, 1152 and 1153, eight 40-cycle
segments from 0.23 to 3.03 us after the opening). The gate is left 0.65 to
0.82 uV from the filter input and decays with 0.72 to 0.79 us. A 1 uA kick
into the gate gave 0.0088 LSB/uV, so the residue is worth under 0.01 LSB over
the whole run and 0.0015 LSB between 1 and 3 us.

The segments still wander. From 1 to 3 us the three runs changed by -0.36,
+0.16 and +0.17 LSB (mean -0.01 LSB), and 40-cycle blocks scatter by about
0.1 LSB rms, where white edge errors of 0.2 to 0.3 ps would give 0.02 LSB.
The bias outputs, the tail, the tank's common mode and swing and the supply
current stay flat, so the cause is not found. At 0.0088 LSB/uV the START-32
residue of 16 to 33 uV explains 0.04 to 0.08 LSB between 0.9 and 2.65 us, not
the 0.32 LSB of note 10.5, which lies within the spread of the wander. The
1151 run alone shows the same 0.31 LSB slowing between those two moments
with no gate term at all.

10.9 Ten cycles that passed a DCO two LSB off
---------------------------------------------

The ten transistor cycles at ss and ff checked the count of DCO cycles, the
sign of each correction, tracking, slips and the mean time error against
the flip point. A DCO two LSB from the loop's zero slews the time error by
about 0.3 ps a cycle, every decision then falls the same way and every move
is right, and the ten-cycle mean stays within 2 ps of the flip point, so it
passed. The ten cycles now also hold the clauses of the 100-cycle windows
that ten cycles can carry: the time error within 1 ps of its mean, the
integral word moving at most 1 LSB, the zero within 0.5 LSB of the preset,
and both decisions seen.

A first version took the zero as the mean effective word less the time
error's ten-cycle slope in LSB. At ff that read 0.49 LSB on a loop in lock,
because a ten-cycle fit reads the bang-bang limit cycle (0.53 ps peak) more
than the DCO, and the same figure put the model's step 33% fast. The zero is
now the mean word plus Kp times the decision balance, as in the 100-cycle
windows, which gives 0.06 LSB at ss and -0.08 LSB at ff. An offset larger
than Kp saturates the decisions and is caught by the peak and the
both-decisions clauses instead. `make loop-ten-off` closes the ss loop two
LSB above the preset's zero and prints `ten_held` = 0, with the mean 3.72 ps
from the flip point, a peak of 1.26 ps and ten late decisions.

10.10 Model agreement at ss and ff
----------------------------------

At ss and ff the ten cycles start in lock, so no transistor loop pulled in
from a phase error and `step_error_pct` had no value there. After the ten
cycles the same run now raises GAIN to three times the tracking Kp (4095 at
most) and steps the reference so that the divided edge lags by 3 ps more.
The loop pulls in at about 0.18 ps a cycle, well above the 0.25 ps scatter
of a divided edge, and `gondo_model step` repeats the step with the same
gain in hertz, start error and word, with the zero taken from the ten
cycles. The pull-in adds 30 tracking cycles. In the fresh-clone CI run of commit
627cd52 the loop bench took 3,215 s of CPU at ss and 4,151 s at ff, against
2,888 and 3,504 s in CI's run of commit a545d11 without it.

The first pull-in runs at ss and ff printed no first flip, because the
loop seemed to slip. The traced status is the register port's read data,
and during the GAIN write it showed the GAIN register, whose bit 11 is the
slip bit's place in STATUS. The slip check now reads only rows whose state
field matches the sequencer's state. With that check the
pull-in reached the flip point after 18 cycles at ss and 21 at ff, against
17 and 21 in the model (5.6% and 0.0%), first from the same runs judged
again by a script outside the project and then in CI's run of commit
627cd52, which gave the same figures.

10.11 Settling inside the limit cycle
-------------------------------------

`settle_cycles` was the last cycle beyond a tenth of the start error. At ff
that band is 0.55 ps, inside the bang-bang limit cycle (0.46 to 0.60 ps
peak), so one cycle made 68 into 200 between two CI runs. Settling is now
the first cycle from which every 100-cycle window meets every clause, and
-1 when the last window misses. The settling runs with the fitted DCO and
divider then settle after 61 cycles at ss and 53 at ff.

10.12 The tt loop with START 50 misses the drift clause in 13 windows
---------------------------------------------------------------------

With START of 50 the tt loop took its preset 0.07 LSB from the zero it held
and first reached the flip point after 65 cycles from its 3.4 ps start
(`signoff sim signoff/gondo.toml loop --corner tt` on the working tree
before commit 627cd52). Every window ending from cycle 158 to 181 and from
195 to 210 met every clause, but the 13 windows ending at cycles 182 to 194
missed the drift clause with 0.0022 to 0.0026 ps a cycle against 0.002, so
`locked` = 0. The earlier 210-cycle run with START 32 happened to meet every
end window. The time error of a settled window is nearly white (0.29 ps rms,
lag-1 autocorrelation 0.19), so a window's fitted drift scatters by about
0.0009 ps a cycle, and the open-loop wander of note 10.8 adds a slower term.
The verdict therefore still depends on where the run ends, and
lock_typical stays pending with this figure.

The divided edge carries about 0.17 to 0.2 ps of white jitter in open loop
at fixed codes, and the reference buffer's edge about 0.04 ps. Two 1 us open
loop runs of the loop deck at band 13, fine 1152 were compared: with `set
xtrtol=1000`, which holds every step at the 12.5 ps maximum, the divided
edge's white jitter fell only from 0.18 to 0.17 ps, but the CPU fell from
0.59 to 0.33 s a DCO cycle and the DCO ran about 33 LSB slower, because the
trapezoidal error grows at the full step. An `.options trtol=1000
xtrtol=1000` line after the shared include left the run unchanged, and
ngspice still printed its override of trtol to 7. The step setting was not
changed, because it moves every DCO figure.


10.13 Three hundred cycles at tt: the mean time error wanders
-------------------------------------------------------------

`make loop-long` on commit 9ade877 ran the tt loop with START 50 for 300
tracking cycles. Its first 210 cycles repeat CI's run of commit 627cd52 cycle
for cycle, and it did not settle: the windows ending at cycles 158 to 181,
195 to 237 and 276 to 290 meet every clause, while those ending at 182 to
194, 238 to 275 and 291 to 301 miss the drift clause alone (+0.0022 to
+0.0026, -0.0020 to -0.0037 and -0.0021 to -0.0028 ps a cycle against
0.002). Every window ending after cycle 150 keeps its peak within 0.93 ps,
its integral move within 0.06 LSB and its preset error within 0.15 LSB. The
50-cycle mean of the time error wanders from -0.06 to +0.17 ps about the
flip point after cycle 100, with about 100 cycles between its turns, so a
100-cycle window reads the wander as a slope about as often as not.

The zero word of the end windows moved with it, from 1152.43 at cycle 210 to
1152.57 at cycle 300 (0.14 LSB, about 4 kHz). The model's step starts from
that zero, so its first flip came after 46 cycles against 63 in the 210-cycle
run, and step_error_pct read 29.2% against 3.1% while the transistor loop's
first flip stayed at 65. Both the drift clause and the model's zero thus read
the slow wander of the loop deck's DCO at fixed codes (note 10.8), whose
cause is not found; lock_typical, lock_long_drift and loop_deck_drift stay
pending. The supply drift of the last window was 6.79 uA. The run took
5,869 s of wall time and 6,565 s of CPU (start codes after 268 s, preset
583 s, closure and 300 cycles 4,215 s), beside `make loop-alternate`.

10.14 The tt loop passed its 90 minutes in a loaded CI run
----------------------------------------------------------

The fresh-clone `.ci/run` of commit 9ade877 (the CI content of 627cd52; the
commits between change only docs and the outside-CI targets loop-long and
loop-alternate) failed: the loop bench at tt had not finished after its 90
minutes, so model_agreement, which is not on the pending list, gave no value
at tt, and the run ended SIGNOFF FAIL after 7,179 s of wall time (faults 3
of 3 in 1,269 s). The run started as `make loop-long` ended, and `make loop-alternate`
shared the machine for its first 22 minutes. The tt loop reached its first
tracking cycle after about 31 minutes (about 25 in the fresh-clone run of
627cd52) and then tracked at about 20 s a cycle, read from the simulated time
(14.6 s a cycle over closure and 210 cycles in the run of 627cd52), beside the
loops at ss and ff and the fine_mismatch samples; it was stopped near
tracking cycle 175. CI's own run of 627cd52 passed in 4,267 s, and the
fresh-clone run of 627cd52 took 76.6 of the bench's 90 minutes at tt, so the
tt loop has too little margin against its limit under CI's own load on this
machine. The cure is less simulation before and during tracking (the budget
of 4,500 s of CPU and 15 minutes to the first tracking cycle in loop_cpu_budget),
not a longer limit.

10.15 CI's own run timed out, and the faults run two corners at a time
----------------------------------------------------------------------

CI's own run of commit 88dea94, whose CI content is that of 627cd52, did not
finish within its 7,200 s, while CI's own run of 627cd52 had passed in
4,267 s. It printed the whole spec group, so it stopped in the faults. signoff
reruns a fault's bench at two corners at a time (the `-j 2` of each fault's
command line in the fresh-clone run of 9ade877), so the dither-unit fault ran
bench model at tt and ss together and then at ff, and took 1,267 s (577 s and
690 s) after the tt loop had ended. The model bench's wall time thus counts
about twice in CI's.

The code-delay bench now runs one 14 ns deck a bank bit in place of one 50 ns
deck of all four banks, because an idle bank still costs its share of every
time step. At tt, ss and ff (`signoff sim`, machine loaded by other runs) the
fit files equal those of the fresh-clone CI run of 9ade877, and every figure
is the same except three code delays, which move by 0.0002 ps or less. The
deck's CPU fell from 137, 105 and 129 s to 17, 20 and 19 s in runs side by
side. The benches model, loop, carry, fine_mismatch and stress now print
`cpu_s` from one helper (`benches/usage.py`), and every bench but the loop at
tt lowers its priority to nice 19 in place of 10.

A second cut ran the fine curve beside the band table, on the band that a
probe of bands 0 and 31 predicts (1/f^2 linear in the band), and again where
the table names another band. It named the table's band at every corner, and
bench model alone, the three corners at once on a quiet machine, wrote the
same fit files in 433, 407 and 492 s of wall time against 1,188, 1,062 and
1,391 s in the loaded CI run. The loop bench's stage with the same curve gave
the start codes, flip points, model steps and ff settling run of the CI run of
627cd52 (peak 0.5416 against 0.5401 ps; the model's bandwidth and peaking at
ff moved from 1.0855 to 1.0876 MHz and from 0.482 to 0.464 dB with a 0.1 fs
code delay, which shows how finely the model's bang-bang figures depend on
their inputs). The fresh-clone `.ci/run` of that commit (5dc7f17) was stopped
by hand after 68 minutes, because the tt loop could no longer finish within
its 90: it held at cycle 76 after 28.6 minutes and tracked from 47.7 minutes
at more than 24 s a cycle. Every bench ran slower in that run, not only the
loop: the unchanged tuning bench took 1,598, 1,477 and 1,773 s of CPU against
1,120, 986 and 1,240 s in the fresh-clone run of 627cd52, and the timing bench
run alone right after it gave 0.854 s of CPU a DCO cycle (1.366 s a simulated
ns, 672 devices). The timing bench of commit 2b1d02f (467 devices), run next
on the same machine, gave 0.518 s a DCO cycle against the 0.309 s recorded for
it, so the machine ran about 1.7 times slower than when the loop's budget was
set, and today's top, at 672 devices, costs about 1.65 times as much a cycle
as that top did. The cut adds processes to the first minutes of CI, where the
tt loop starts, against the rule of at most eight simulator processes at
once, and the run could not tell its share of the slowing from the machine's,
so it was taken out again. Bench model at tt on the final tree, with the
code-delay decks and the sequential curve, wrote the fit file of the CI run
of 9ade877 line for line and printed every figure equal.

10.16 A band reads differently after another coarse history
-----------------------------------------------------------

The band table reads each band 5 ns after its code step. Cuts tried on the
tuning, drift and model benches showed that such a reading depends on the
codes read before it by up to 1.1 to 1.7 MHz (40 to 60 fine LSB). At ff,
band 20 reads 1.60362 GHz 5 ns after the step from band 28 in the drift
bench's Gray-order scan, still rising, and 1.60533 GHz after a step from band
19 in a run that has settled. Band 21 reads 1.59525 against 1.59645 GHz. The
bench model splits its table into two runs and the loop bench's stage into
four, so the two fits differ at every table entry, by up to 1.53 MHz at tt.
Every band table and band choice therefore repeats its figures only in its
own run order, and the model's table carries errors of this size against
settled bands. The drift bench takes band 20 at ff from its scan, while band
21 lies nearer 1.6 GHz once settled, which does not change tail_drift.
The table's dwell was not lengthened here, because that moves every model
figure; band_history stays pending.

10.17 Cuts measured and not taken
---------------------------------

Each cut below was judged against the fresh-clone CI runs of 9ade877 and
627cd52. Unless the table says otherwise, it was run at tt, ss and ff with
`signoff sim` on a machine loaded by other runs. They are kept here for the
CPU budget (loop_cpu_budget).

.. list-table::
   :header-rows: 1

   * - Bench
     - Cut
     - Result
     - Why it was not taken
   * - tuning
     - Search dwells of 250 to 230 ns and 100 to 70 ns, 80 ns before the
       search, 4 ns in place of 5 ns after each sweep step
     - 10% fewer time points. fmin and fmax within 0.08 MHz, band_settle_ns
       -2.9, -4.2 and +6.7%
     - The longest settling the bench can measure fell from 200 to 180 ns,
       against the 300 ns limit
   * - drift
     - The Gray scan stops after the two bands that bracket 1.6 GHz, placed by
       a run of bands 0 and 31
     - Every figure equal. Scan of 125, 155 and 230 ns in place of 250 ns,
       the bench 5, 3 and 0% cheaper
     - Too small a gain for a second path, whose full-scan fallback never ran
   * - drift
     - Target band from the tank equation and a run of three bands
     - Band 21 at ff in place of 20 (note 10.16)
     - Moves the band
   * - drift
     - Windows over 1 us from tracking in place of 2 us (not run)
     - About 38% less CPU, estimated from the run's length
     - Judges one window in place of 21
   * - carry
     - DCO step a third of the shared step in place of a quarter
     - 25% fewer DCO time points. carry_kick_ps moved -0.0069, +0.0011 and
       0.0000 ps
     - dco_carry_step_error_lsb moved by up to 0.08 LSB (ss, 0.234 to 0.155)
   * - carry
     - The nominal bank read at a reltol of 1e-3 in place of 1e-4
     - carry_step_error_lsb moved +0.009, -0.001 and +0.006 LSB, to 0.288 at
       ff against 0.3. At 1e-3 one mismatch sample in 20 moved 0.037 LSB
     - A noisier read where the margin is 0.012 LSB
   * - model
     - Shorter band dwells (read from the CI runs' waves cut short), four
       band runs in place of two (the CI runs' tables of bench model and of
       the loop bench's stage compared), sampler sweeps started 40 ns
       earlier (run at tt)
     - Band ends moved 30 to 620 kHz, up to 1.1 MHz, and fit_meta_tau_ps
       from 96.18 to 89.37 ps
     - Each moves the fit
   * - loop
     - The loop bench's own stage measures only the bands around the target,
       repeating the table's own runs cut short (the stage alone, with the
       model's step and the settling runs after it, no whole loop run)
     - Start codes, flip point and fit rows equal at every corner, the
       model's step and the settling runs equal. About 23, 43 and 31% less
       stage CPU
     - The start codes came about 40 s later at tt and ff, and the fit file
       gained a second writer

10.18 Tracking cycles from the measured settling, and where the loop's CPU goes
-------------------------------------------------------------------------------

The verdict judges every window ending in the last 30 cycles, each 100
cycles long, so a run locks only if it lasts the settling and 130 cycles
more. At tt with START 50 the loop settles after 95 cycles (the first cycle
from which every window meets every clause), so 210 cycles left the 13
windows that start before cycle 95 among the end windows: those are the 13
misses of note 10.12. The loop bench now tracks for 95 + 130 = 225 cycles.

The simulation is deterministic, so a shorter run repeats the start of a
longer one. The bench's own judge, applied to the waves and trace of `make
loop-long` on commit 9ade877 cut at cycle 210, gave the figures of the
fresh-clone CI run of commit 627cd52 one for one (13 of 30 end windows
missed, drift -0.0007 ps a cycle, supply drift 4.84 uA). Cut at cycle 225 it
gave `locked` = 1: none of the 30 end windows missed, last window peak
0.85 ps, mean +0.11 ps from the flip point, drift -0.0009 ps a cycle,
integral moved 0.023 LSB, preset error 0.060 LSB; power 26.05 mW, spur
-72.21 dBc, supply drift 2.91 uA against 2 (supply_settled stays pending).
`gondo_model step` with that run's fit, from the zero word of the 225-cycle
end windows (1152.44), first flipped after 61 cycles against the
transistors' 65 (run by hand with the step and gain rounded). These were
predictions for CI's run of the same tree, and the fresh-clone CI run of
commit 361f4b0 printed the same loop figures one for one, with the model's
first flip after 62 cycles (step_error_pct 4.6%); the loop bench at tt took
4,832 s of its 90 minutes of wall time there. The
same 300-cycle run misses the drift clause in the windows ending at 238 to
275 (note 10.13), so a run longer than 237 cycles would not lock as the
loop stands; lock_long_drift stays pending with that figure. The count of
225 comes from the settling and the verdict, not from where those misses lie.

Where the CPU goes: the bench's timing deck (the whole top from reset) cut
to 150 ns and run by hand with `rusage all`. Alone,
ngspice spent 63.8 of 88.6 s loading devices, 8.5 s factoring and 2.6 s
solving, with 42,530 Newton iterations over 13,768 time points (13,043
accepted, 3.26 iterations a point) and 87 accepted points a ns, so the 12.5 ps
step limit binds. Device bypass (`.options bypass=1`) took 15,028 points and
the same CPU. A step limit of 16.7 ps took 17% fewer iterations, 25 ps 33%
fewer, and 100 ps, where trtol sets the step, 57% fewer at 28 points a ns
(these three ran side by side, so only their counts compare). The
trapezoidal error grows with the square of the step (0.13% slow at 50 steps
a cycle, so about 0.23% at 37.5, not run) and moves every DCO figure, so the
step was not changed. Eight copies at once took 83.6 to 109.6 s each, 11%
more than one alone on average. Of the 672 devices of the top, the fine bank holds 278 and the
dither bank 128. Before tracking, the divided edges start only at HOLD
(cycle 76, read from the time errors of the CI run of 627cd52), so a preset
segment taken at HOLD in place of the first code step would save about six
cycles (estimated from the same run, not tried). The tt loop's length is thus set by device
loading at the shared step over 225 tracking cycles and 76 cycles of the
product's start, and CI's room for it depends on the machine's speed that
day (a pure-Python loop of 20 million additions took 2.25 s before these
runs, 1.75 to 2.58 s on other days).

10.19 The CPU budget per bench, and what is still over it
---------------------------------------------------------

Failure: the fresh-clone CI run of commit a545d11 took 6,192 s, and its
benches held about 29,000 s of CPU, so CI had no room for the phase-noise,
buffer, drawn-bank and flow benches still to come (review R30). The budget of
GONDO architecture, section 8, gives each bench a CPU limit summed over its
corners.

What was cut: the model bench's code-delay bench runs one 14 ns deck a bank
bit in place of one 50 ns deck of all four banks (note 10.15, 137 to 17 s at
tt); every bench but the loop at tt runs at nice 19, so the tt loop, which
sets the end of the bench phase, keeps its core; every simulating bench
prints `cpu_s` from one helper (`benches/usage.py`), and the logic bench from
its shell's `times`. The loop bench's run length went the other way: 225
tracking cycles in place of 170, so that the run lasts its settling and the
verdict's windows (note 10.18), and START 50 in place of 32 (R26).

What was tried and not taken is in note 10.17. One more variant was written
and not judged: the drift bench's Gray scan ended by the simulator itself
once two adjacent bands bracket 1.6 GHz. Its validation runs at the three
corners were cut off with the machine and not repeated, because the scan cut
of note 10.17, which it resembles, saved 5, 3 and 0%.

The run-to-run spread is larger than every cut: the same CI content (commits
361f4b0, 1f93820, 3d4b8f4 and 493cb55, which differ only in documents and in
the logic bench's `cpu_s` line) took 5,776, 4,477, 4,178 and 4,841 s in four
fresh-clone runs on an otherwise idle machine, with the tt loop at 5,455,
4,106, 3,884 and 4,531 s of CPU, and printed the same figures. The
deterministic part of the tt loop from its start codes to its preset round
took 540 s of wall time in the run of 3d4b8f4 and 703 s in that of 493cb55,
the next run, with the loop at nice 0 and every other bench at nice 19. Each
bench's CPU is thus compared with its budget in one run, and the figures
before and after are compared figure for figure, not by CPU.

In the fresh-clone run of 3d4b8f4, CI took 4,178 s, within its 75 minutes,
and the loop at tt took 3,884 s of CPU, within its 4,500. In that of 493cb55
they took 4,841 s and 4,531 s, both over. The rest stayed over in both, the
figures below from the run of 493cb55:

- Loop at tt: its closed run started 24.3 minutes after the bench (18.2 in the
  run of 3d4b8f4), against 15 to the first tracking cycle. Before it come the
  product's own 76 cycles from reset to HOLD (with START 50, R26), the start
  codes and one preset round, at about 10 s of CPU a cycle, set by device
  loading at the shared 12.5 ps step (note 10.18). Shortening START or HOLD
  changes the loop being judged.
- Loop at ss and ff, 2,724 and 3,266 s against 3,000 together: each runs its
  stage, one preset pair and ten transistor cycles from the same start; the
  stage repeats the model's band table in four runs (cut measured in note
  10.17, not taken).
- Other benches, 13,132 s against 12,000: tuning measures every band (range
  and overlap are transistor figures), drift judges 21 windows,
  fine_mismatch runs 20 samples of 110 to 137 s each, and the carry and
  model cuts of note 10.17 moved their figures.
- Faults, 765 s of wall time against 600: the fine_unit_pullup_minimum fault
  reruns the carry bench at every corner, two at a time, so the carry
  bench's wall time counts twice.

11 Phase noise by source
========================

The bench ``phase_noise`` (``benches/phase_noise/``) estimates the DCO's
phase noise, because ngspice has no periodic noise analysis and its devices
are silent in transient. It runs for this tank and for the plain LC tank (m
tied to ground, L2 and C2 removed) at the same tail current, each at the band
and fine code nearest 1.6 GHz that its own code search gives:

- The impulse sensitivity function of each node where a source injects (the
  tank sides xp and xn, the tail and the common node m) from 20 small charge
  kicks a node in one transient, one copy of the DCO a node beside an
  unkicked copy, fitted by eight harmonics.
- The core devices' drain noise from .noise at 32 points of the cycle,
  without KLU, and the bias mirrors' noise at the tail gate through the
  filter. The kit's resistors carry no noise in .noise, so the filter's
  35.9 kohm and the gate resistor are added as 4kTR by hand, and the coils'
  and banks' loss as the thermal noise of the tank's port admittance.
- Flicker noise enters through the function's mean, white noise through its
  rms; the two meet at the printed flicker corner.

In the run of ``signoff sim signoff/gondo.toml phase_noise --corner tt`` on
commit 4e1210e (685 s of CPU, 628 s of wall time on a loaded machine) this
tank gives -118.43 dBc/Hz at 1 MHz: tail -120.86, bias -122.88, pair -130.85,
passive -136.95, white parts together -129.73, flicker corner 20.6 MHz. The
plain tank gives -115.89 (tail -118.19, bias -120.22, pair -130.71, passive
-137.07, white -129.21, corner 54.4 MHz), so ``dht_gain_db`` is 2.53 dB
against the stretch row's 3 dB. A stretch row gates nothing; the figure is
printed as missed. The common mode's least impedance lies at 1.006 times
2 f0 (R9), and the filter passes 33.7 nV/sqrt(Hz) of mirror noise and 22.2 of
resistor noise to the tail gate at 100 kHz, 4.2 and 5.3 at 1 MHz. The plot
``doc/phase_noise.png`` is drawn from this run.

11.1 The gain is in the low-frequency sources
---------------------------------------------

Failure: the stretch row dht_advantage is missed by 0.47 dB at tt.

What the run shows: the white parts of the two tanks differ by 0.5 dB, and
at 1 MHz both tanks are set by up-converted tail and bias noise, which enter
through the mean of the tail's function. That mean is -0.0180 rad/pC in this
tank against -0.0245 in the plain tank (2.7 dB), and in both it is nearly the
whole of the tail's function (rms 0.0185 and 0.0277 rad/pC). The second
harmonic that this tank shorts at m is one path from the tail current to the
frequency; the run does not separate the other paths, such as the tank's
amplitude acting on the banks' MOS capacitors. No device was changed for the
stretch row. In the loop the DCO's noise below the 1 MHz tracking bandwidth
is suppressed, and the jitter row is met with margin (note 13).

11.2 A recorded run in which the trap fails
-------------------------------------------

``make phase-noise-broken`` runs the bench at tt on a copy whose trap
capacitor C2 is tiny (``tests/faults/dht_trap_capacitor_tiny.patch``), where
the common-mode minimum must move more than 10% from 2 f0.
In the run of commit 4e1210e the minimum moved to 1.196 times 2 f0 and
dht_gain_db fell from 2.53 to 1.24 dB, so the target passed.

12 Output buffer
================

The bench ``buffer`` drives clk_buffer from a source that copies the running
tank at the band nearest 1.6 GHz at each corner, and loads it with the 1 pF
spine and the divider's first two stages. The untrimmed buffer meets 47 to
53% at every corner (50.12% at tt, 50.97% at ss, 49.28% at ff) and over the
20 mismatch samples at tt (48.63 to 51.05%, sigma 0.68%), in the runs of
``signoff sim signoff/gondo.toml buffer`` on commit c7bc097, so no device of
clk_buffer was resized for duty. The converter's first inverters were later
widened for the cold slow corner (note 14.1), and the same run on commit
fcf4bfd gives 50.15% at tt, 50.67% at ss, 49.35% at ff and 49.47 to 50.68%
over the samples. With the DCO itself in front (``make buffer-dco``, same
commit) the duty is 50.13% against 50.12% from the source.

Over the samples the duty follows the offset between the self-bias points of
the converter's first inverters (gate_p less gate_n at the operating point)
at -0.020% per mV, with a correlation of -0.89. The CML stage's own offset
hardly shows, because both of its outputs are coupled through capacitors.

12.1 The operating-point figures were missing
---------------------------------------------

The first deck printed the CML and self-bias offsets after ``op``, but its
``.save`` line held only the clock nodes and the supply current, so ngspice
had no such vectors and every run was void. The deck now saves those nodes.

12.2 The spine driver's edges are slower than its sizing
--------------------------------------------------------

XMN5S and XMP5S were sized for 60 ps edges into 1 pF. The bench measures 105 ps
rise and 83 ps fall (10 to 90%) at tt, 124 and 110 ps at ss, and 87 and 63 ps
at ff. No row judges the edges and the duty is met, so the devices stay and
their comments give the measured figures.

13 The jitter estimate
======================

The model prints ``jitter_est_ps``, integrated from 10 kHz to 50 MHz, only
when its fit holds the DCO's noise and the deck's edge scatter, and labels it
an estimate. Its inputs, all written into the fit by the model stage:

- The DCO's white FM at 1 MHz and its flicker corner, from the phase-noise
  module of note 11 (``benches/phase_noise/dco_noise.py``) run on this tank
  at the target band and the fine code of 1.6 GHz. The model draws white FM
  a reference cycle and adds flicker FM from the corner, a 1/f frequency
  noise of the same density there (``model/src/flicker.cpp``).
- The sampler's noise from .noise at three bias points of its decision,
  integrated through the window's sinc^2 from 10 kHz up. It replaces the
  earlier estimate from the pair's channel noise over the integration time.
- The stated 0.8 ps rms reference jitter, and bang-bang dithering, which is
  what the model's limit cycle does with all of the above.
- The transistor deck's divided edge scatter at fixed codes, added in power
  as ``jitter_deterministic_ps``. It is the rms of the clock-to-divided delay
  about its line against the clock period: where the solver places each
  edge, not noise, so it is never given as random jitter.

The bandwidth and peaking rows come from the same run with every source on,
because the bang-bang detector's gain depends on its input jitter. Each
source's part is the output power coherent with it in that run, and
``jitter_dithering_ps`` is the rest.

In the run of ``signoff sim signoff/gondo.toml model --corner ss`` on commit
4e1210e (908 s of CPU, of which 261 s for the DCO's noise), jitter_est_ps is
0.325 ps against 2: reference 0.139, DCO white 0.072, DCO flicker 0.181,
sampler 0.009, dithering 0.122 and deterministic 0.182 ps. The fit holds
-128.90 dBc/Hz of white FM at 1 MHz and a 2.97 MHz flicker corner (band 7,
fine 1087), 48 fs of sampler noise and 182 fs of edge scatter, and the
tracking bandwidth at this input jitter is 0.997 MHz with 0.49 dB of peaking.

The figure can fail: ``make jitter-noisy-dco`` runs the model's transfer on a
copy of that ss fit with the DCO's white FM 20 dB higher, and prints 63.6 ps
(bandwidth 0.21 MHz, peaking 31.9 dB: the detector's gain collapses). With
10 dB more, a hand run of the same transfer printed 0.985 ps and 0.645 MHz,
so the bandwidth row would fail before the jitter row.

14 Corner crossings
===================

``make crossings`` runs the model, drift and stress benches outside CI at four
crossings of the supply, temperature and RC ranges that CI's three corners
leave out. The corners are ss_cold (ss, 1.71 V, -40 C, high resistance and
capacitance), ff_hot, ff_rc_high and ss_rc_low, appended to a copy of the
configuration in ``build/crossings.toml``. This section records what those
runs found and what was changed.

14.1 The divider clock lost tank edges at ss_cold
-------------------------------------------------

On commit bf2bbbf, ``signoff sim build/crossings.toml model --corner ss_cold
-j 2`` stopped in the model stage because the divider delay spread by 86.2 ps
over the fine-curve run. The waves of that run hold 179 rising tank crossings
but only 87 rising edges of the divider clock clk, 41 of d2 and 5 divided
edges after the reset, one about every 20 ns instead of every 10 ns. The rows
that the bench pairs for each divided edge are these.

.. list-table:: Divided edges at ss_cold, commit bf2bbbf
   :header-rows: 1

   * - Edge (ns)
     - Total (ps)
     - Buffer (ps)
     - Prescaler (ps)
     - Clock period (ps)
   * - 32.77
     - 1429.8
     - 420.6
     - 124.4
     - 931.7
   * - 52.17
     - 1449.8
     - 447.2
     - 118.1
     - 1595.6
   * - 70.95
     - 1363.6
     - 354.1
     - 125.1
     - 1264.6
   * - 91.97
     - 1431.6
     - 433.6
     - 113.5
     - 1612.0
   * - 112.02
     - 1420.2
     - 411.3
     - 124.3
     - 931.0

The clock period read from clk runs from 931 to 1612 ps against a tank period
of 617 to 633 ps, so the spread is not an artefact of edge pairing. The
buffer itself dropped edges, and the prescaler and the static stages divided
the clock they were given, with 884.4 to 884.8 ps from d2 to the divided edge
on every row.

``benches/buffer/chain_edges.py`` drives clk_buffer, the prescaler, the
static divider and the sampler load from an ideal tank and counts the rising
crossings at each node. With the header of that run (ss_cold), a 1.62 GHz tank
of 0.6 V a side and clk_buffer.sp of bf2bbbf, the converter's first
inverters follow all 45 tank cycles of the window, the second inverters 35
and 32, clk 30 and clk_out 26. The first inverters see only about 0.4 V either
side of their trip point through the coupling capacitors, while their
half-size keepers are driven rail to rail. At ss and -40 C that small
overdrive no longer overturns the keepers within half a period, and the
first inverters' slow edges then fail the second keeper pair as well. With
nominal resistance and capacitance at ss and -40 C the first inverters
themselves followed only 27 of 45 cycles. At CI's ss corner (125 C, 1.71 V,
high resistance and capacitance) every stage followed every cycle.

The first inverters are now 2 um NMOS and 5 um PMOS (XMN1P, XMP1P, XMN1N,
XMP1N), four times their unchanged keepers. The widths were chosen with the
same deck at ss and -40 C with high and nominal resistance and capacitance, at
1.62 and 1.9 GHz.

.. list-table:: Chain at ss and -40 C, nominal R and C, 1.9 GHz
   :header-rows: 1

   * - First inverters
     - 0.6 V a side
     - 0.4 V a side
     - 0.3 V a side
   * - 1 and 2.5 um (bf2bbbf)
     - fails
     - not run
     - not run
   * - 1.5 and 3.75 um
     - every cycle
     - fails
     - fails
   * - 2 and 5 um, keepers also doubled
     - fails
     - not run
     - not run
   * - 2 and 5 um (fcf4bfd)
     - every cycle
     - every cycle
     - every cycle

On commit fcf4bfd the ss_cold model run passes the model stage. Its divided
edges are 10, their delays 1294.5 to 1297.2 ps (spread 2.69 ps), the buffer
287.1 ps and the prescaler 124.3 ps. The run gives lock_us 32.54,
bandwidth_mhz 0.742, peaking_db 1.537 and jitter_est_ps 0.732, so the peaking
row is missed at ss_cold by 0.54 dB. That miss was hidden before by the
stage's stop and is not treated here.

``signoff sim signoff/gondo.toml model --corner tt -j 2`` on bf2bbbf and on
fcf4bfd compare as follows. The buffer delay at tt falls by 87 ps, and the
sampled-loop figures move with the loop delay.

.. list-table:: Model at tt
   :header-rows: 1

   * - Figure
     - bf2bbbf
     - fcf4bfd
   * - lock_us
     - 23.52
     - 23.58
   * - bandwidth_mhz
     - 0.893
     - 0.865
   * - peaking_db
     - 1.377
     - 0.886
   * - jitter_est_ps
     - 0.575
     - 0.576
   * - fit_divider_delay_ps
     - 1037.5
     - 951.0
   * - fit_buffer_delay_ps
     - 297.5
     - 211.0
   * - fit_prescaler_delay_ps
     - 99.6
     - 99.7
   * - fit_divider_spread_ps
     - 3.64
     - 1.00

The tt run of bf2bbbf also misses the peaking row (1.377 dB against at most
1 dB), against 0.475 dB in the CI run of 493cb55 quoted in the README, so
the tt peaking had already moved before this change. Its cause was not looked
into. The
model has not been rerun at ss, ff or the other crossings on fcf4bfd, and
the loop bench on transistors has not been rerun with the new buffer.

14.2 The tracking gain at the cold crossings
--------------------------------------------

Failure: with the repaired buffer, the model runs of ``make crossings`` on
commit 2188f4b miss peaking at ss_cold (1.537 dB) and lock_time, bandwidth
and peaking at ff_rc_high (69.31 us, 0.621 MHz, 1.821 dB). At CI's ff corner
the worst of 51 starts takes 42.51 us against 40.

What the runs show: the fit's DCO flicker corner is 35.3 MHz at ss_cold,
52.3 MHz at ff_rc_high and 26.4 MHz at ff, all at -40 C, against 3.0 to
3.2 MHz at 125 C (ss, ss_rc_low, ff_hot). The bang-bang detector's gain
falls as its input jitter grows, so the proportional path weakens against
the integral path, the bandwidth drops and the peaking rises. These figures
appeared once the transfer run carried the DCO's noise (note 13). Before, it
carried only the reference and the sampler. The gain normalisation sets the
proportional step from the measured LSB alone, without the input jitter.

Not fixed: the gain normalisation and the DCO's low-frequency noise at -40 C
are left for later work. The misses stand in the pending list
(corner_crossings and lock_time). The stress and tail-drift rows are met at
all four crossings.

15 The product's own START and a tail figure
============================================

The loop bench no longer writes START, so every run starts from the
register's reset value, and supply_settled reads the DCO tail device's own
drain current (saved from the device, with no element added), with the
supply's slope still printed beside it. The two runs below break the reset
value on purpose, and the tt run of commit 3af3096 shows the repaired bench
on the product's own sequence.

15.1 The tt loop without the START write
----------------------------------------

``signoff sim signoff/gondo.toml loop --corner tt`` on commit 3af3096, on a
machine shared with three other loop and model runs, reached HOLD from cycle
75 as before, but its preset round put the zero at 1152.82 against 1152.50 in
the CI runs that wrote START as 50 (commit 361f4b0 and later). The register
writes before RUN are now one fewer, so the run's timing and the solver's step
history differ from there on. The shift is of the size of the fixed-code
wander of note 10.8 (about 0.1 LSB rms between segments, 0.32 LSB in note
10.5), which is the likely cause; no run separated the two. The
loop then held its zero word at 1152.57, so the preset was 0.249 LSB off
(0.060 in the run of 361f4b0), and the first flip came after 111 cycles from
a 4.51 ps start, against 150 in the model from the same start and words.
step_error_pct was 35.1% against 20%. One of the 30 end windows (ending at
cycle 197) missed a clause, so the run printed locked = 0, while the last
window met every clause (peak 0.80 ps, +0.23 ps from the flip point, drift
-0.0006 ps a cycle). tail_drift_ua was 1.47 uA against 2, and the supply's
slope 5.70 uA. The first tracking cycle came 1,208 s after the bench's start
(12 minutes is the budget) at 10.15 s a tracking cycle, and the bench took
3,929 s of CPU.

The pull-in is slow because a 0.25 LSB frequency error (about 7 kHz, 0.044 ps
a cycle) is of the size of the proportional step's own slew (0.043 ps a
cycle), so the first flip hangs on the zero word to a few hundredths of an
LSB, while the zero word itself wanders by 0.1 LSB. The figures of the next
fresh-clone CI run, whose content differs in the clock buffer (note 14.1),
are in the README, section 4.

15.2 The tail current scatters less than the supply
---------------------------------------------------

In the last 100 cycles of that run, ``benches/loop/current_scatter.py`` reads
2.59 uA rms a cycle about the tail current's line, so a 100-cycle slope scatters by
0.90 uA (one sigma), against 10.48 and 3.63 uA for the whole supply. Over the
30 end windows the tail figure lies between 0.56 and 1.47 uA. With every
window moved 5 ns off the reference edge the same waves give 0.56 to
2.21 uA, so the row is met with little margin and the tail current's own
cycle-to-cycle scatter, not a settling, sets its figure.

15.3 Two recorded runs with START reset to 20
---------------------------------------------

``tests/faults/start_reset_short.patch`` makes START reset to 20 cycles on a
copy, and the bench simulates it, because it writes no START. Both runs are
on commit 4e1210e.

- ``make loop-start-short`` (ss): HOLD from cycle 45, two preset rounds
  (zero 1196.15, then 1194.43), and the ten transistor cycles printed
  ten_held = 0, every decision late, 52.2 ps from the flip point and
  drifting 6.29 ps a cycle, so locked = 0. The bench took 2,520 s of CPU.
- ``make loop-start-short-tt``: the preset's zero at 1160.11, 7.3 LSB above
  the run with START 50, and all 30 end windows missed (last window: peak
  57.3 ps, 165.5 ps from the flip point, drift 1.16 ps a cycle, preset
  error 0.54 LSB). tail_drift_ua was 3.62 uA, so supply_settled fails, while
  the supply's slope was 1.14 uA, which the former supply figure would have
  passed. The bench took 4,018 s of CPU.

15.4 The loop at every corner after the buffer's repair
-------------------------------------------------------

Failure: ``signoff sim signoff/gondo.toml loop --corner X`` on commit
e0373a3, whose benches and circuits this CI content shares, locked at no
corner.

- tt: start codes band 13, fine 1124 (1128 before the buffer's repair, note
  14.1), preset 1148.92 after one round, zero word 1148.96, so the preset
  was 0.036 LSB off, and the first flip came after 46 cycles against 48 in
  the model (4.3%). Five of the 30 end windows missed, the last on the drift
  clause alone (-0.0030 ps a cycle against 0.002, peak 0.94 ps, +0.06 ps
  from the flip point). tail_drift_ua was 1.29 uA. te_rms_ps was 0.359 ps
  against 0.094 ps for the noiseless model over its last 100 cycles, so
  about 0.35 ps of the transistor loop's limit cycle is not in the model;
  its drifting mean is the same wander as in notes 10.12 and 10.13.
- ss: the preset lay 0.31 LSB below the ten cycles' zero, and all ten
  decisions were early (drift -0.077 ps a cycle), so the both-decisions
  clause missed and ten_held was 0. The first flip came after 15 cycles
  against 9 in the model (40%).
- ff: the preset lay 0.38 LSB above, all ten decisions were late, ten_held
  was 0, and the first flip came after 26 cycles against 33 (26.9%).

The settling runs on the fitted DCO and divider locked at ss and ff, and
power and spur were met there. In the CI run of 8665180 the preset lay within
0.08 LSB at every corner. Here one preset round left 0.31 and 0.38 LSB at ss
and ff, about the size of the loop deck's fixed-code wander (note 10.8), and
ten cycles cannot show both decisions from there. Every affected row stands in the pending list with
these figures. A second preset round, which the ss run of note 15.3 used, or
a ten-cycle check that starts from the settling run's zero are the next
attempts. Neither was run here.

16 CI within its time
=====================

16.1 The tt loop started tenth
------------------------------

Failure: in the fresh-clone CI run of commit e49715e the tt loop bench
started 11.4 minutes after the other benches (22:58:23 against 22:47:01 in
its run folders), so the spec group took 4,482 s where the tt loop itself
took 3,799 s.

Cause: `signoff run` starts a configuration's bench runs in the order of its
rows, the specification's rows first, with as many at once as it has cores.
The rows of the tuning, model and phase_noise benches come before the first
row of bench loop, so the tt loop was the tenth run, and it waited for the
phase-noise run at ss to end.

Fix: `make check` runs `signoff run -j 12`, so the three loops start with the
first nine runs, and each of the four faults gets three cores, one for each
corner. Twelve runs at once could start far more simulators than the eight
cores hold, so every simulator now takes a slot (note 16.3). The loops at ss
and ff run at niceness 10, between the tt loop at 0 and the block benches at
19, because they are the next longest serial runs.

16.2 The live run's wait for its start codes
--------------------------------------------

Failure: the tt loop's live run halted with the logic idle until the model
stage gave its start codes, 244 s in the CI run of e49715e, and its first
tracking cycle came 1,442 s after the bench's start against 12 to 15 minutes.

Fix: the live run starts at once at the COARSE and FINE reset codes and
halts 15 cycles before START's expected end, at cycle 51, to write the start
codes. With the band override the band follows COARSE while the bypass is
still closed, where the coarse off-nodes and the bias settle in about 30 ns,
and RESTART loads the fine code from FINE as the bypass opens, as the
product's own preset load does. The write cycle does not depend on when the
codes come. The bench stops if the sequencer leaves START before its
expected end, and `make loop-start-short` (START reset to 20) on commit
75aa061 stopped there at cycle 51, as it must. BIAS is written as 10 cycles
in place of 13. The bias settled about 70 ns after the power-down's release
in a transient of the analog top, and the supply current about 85 ns after
it in the tt loop's waves, so the 10 ns that the architecture assumed was
not taken. The band write leaves a 10 uA step in the tail current that
settles within about 8 cycles with the bypass closed, and from RESTART on the
tail current agrees with the run of e49715e within 0.4 uA.

`signoff sim signoff/gondo.toml loop --corner tt` on commit 5f4d069, beside
other runs (load average about 8), reached its first tracking cycle after
1,095 s, HOLD at cycle 68 in place of 75, and tracked at 9.77 s a cycle. Its
verdict changed, because a different start is a different trajectory of a
deterministic run: the preset lay 0.216 LSB from the zero word (0.036 before),
the first flip came after 24 cycles against 36 in the model (step_error_pct
50.0, 4.35 before), and all 30 end windows missed, the last on the peak
(1.13 ps against 1). tail_drift_ua rose from 1.29 to 1.905 uA against 2. At
ss on the same commit the preset lay 0.186 LSB off (0.31 before), the ten
cycles held, the loop counted as locked and step_error_pct was 12.5% (40.0
before). No setting was changed to make either corner lock.

The preset's error decides these verdicts. One preset round fits the time
error over 12 cycles in each of two segments, and each divided edge scatters
by about 0.25 ps with the solver's step history, so each segment's slope
scatters by about 0.02 ps a cycle, or 0.12 LSB, and the interpolated zero by
about 0.15 LSB. This is an estimate from the fit's formula and was not run.
Longer segments or a preset fitted on the 16 times more clk_out edges of the
same windows are the next attempts, and neither was run.

16.3 One simulator a core
-------------------------

Failure: CI ran up to about 15 simulators at once on eight cores (load
average 15.8 in the run of e49715e), against at most eight that GONDO
architecture, section 8, asks for, and twelve runs at once (note 16.1) would
start about 40.

Fix: `benches/slots.py` keeps a table of slots in the folder that
`make check` names in GONDO_SLOTS, shared by every bench and by the faults'
copies. Each simulator takes a slot before it starts and holds it by its
process id and start time, so a slot frees itself when its process ends and a
bench that starts runs side by side never holds a slot while it waits for
another. The tt loop's live run and stage take their slots without waiting,
since they set CI's time; the loops at ss and ff go before the block benches.
A bench run by hand or by `signoff sim` has no table and does not wait.
`tests/slots_test.py`, run by `make test`, holds 16 runs of one second to
eight at once, and checks that a critical run does not wait, that an ended or
reused process frees its slot and that nothing waits without the variable.

16.4 Cuts in the drift and carry benches
----------------------------------------

The drift bench finds its band from one run of bands 0, 1, 3, 7, 15 and 31
with coarse bits only switched on, and 1/f^2 linear in the band between them,
in place of the 32-band Gray scan. The drift run's closed-bypass window gives
the band's own frequency, and the neighbour on the target's side is measured
whenever the prediction is not clear by 1.5 MHz. On commit 01e0a1c every drift
figure at tt and ss equals that of CI's run of e49715e, and the band search
costs 25 to 28 s of CPU in place of 81 to 96 s. At ff the band is 21 in place
of 20. Held from the start, band 20 runs at 1.60628 GHz and band 21 at
1.59690 GHz, so 21 is the nearer, and the scan read band 20 2.4 to 3.0 MHz
low because it came 5 ns after a coarse bit switched off (note 10.16). The
same cut was refused in note 10.17 for moving the band; it is taken now
because the band it picks is the nearest one. drift_lsb_per_us at ff is
0.00510 against 0.00523, within the fit's standard error of about 0.0002.

The carry benches' bank deck runs at a reltol of 5e-4 in place of 1e-4, still
at 100 steps a period (commit 207c5a4). carry_kick_ps is unchanged at every
corner, carry_step_error_lsb moved by 0.002, 0.001 and 0.007 LSB at tt, ss
and ff, and samples 1 to 4 of fine_mismatch by 0.008 to 0.021 LSB (samples 5
to 20 were not run). A sample's CPU fell by about 42%. A reltol of 1e-3 moved
the ff step error from 0.282 to 0.306 LSB, over its limit, and a doubled DCO
step moved single kicks by up to 0.048 ps, so neither was taken.

16.5 The model bench's cut, and the spread of its figures
---------------------------------------------------------

The dither fault reruns bench model at every corner, so its wall time sets the
faults' time. A split of the model stage (the band table in four runs as in
the loop bench's stage, then the fine curve, the sampler and the DCO's
impulse sensitivity in two decks side by side) brought the bench from 460 to
540 s to 256 to 316 s a corner with the same CPU (`signoff sim` on commit
99031a8 of a branch not merged). It was not taken, because
its figures moved: peaking_db at ff rose from 0.451 to 1.173 dB, over its
limit, and lock_us at ff fell from 42.51 to 33.65 us.

Neither move is the cut's own. Fed CI's own fit files with the flicker
corner scaled by 1 + k 1e-5 for k = 1 to 6, `gondo_model` gave peaking_db of
0.75 to 1.96 dB at tt, 0.63 to 0.92 at ss and 0.45 to 1.98 at ff, and with
the frequency table scaled by 1 + k 1e-7, lock_us of 23.58 to 26.58, 23.57
to 29.48 and 33.50 to 42.51 us. jitter_est_ps moved by under 0.2% and
lock_us_mean by under 1.3%. A transfer run four times longer (2^25 cycles) on
CI's ff fit with the flicker corner scaled by 1 + k 1e-5, k = 0 to 3, gave
0.85, 0.45, 0.52 and 0.90 dB against 0.45, 0.72, 0.62 and 0.73 dB at 2^23
cycles, while the printed random error of the peak fell from 0.15 to 0.30 dB
to 0.11 dB. So the spread is not the Welch estimate's alone, and it did not
shrink with the run's length in these four draws. The peaking and lock-time rows are thus single
draws of figures whose spread crosses their limits, and the model figures'
spread stands in the pending list (model_estimate_spread). Until it is
narrowed, a cut that moves any block figure of the model bench moves these
rows, so the model bench keeps its stage as it was.

16.6 The phase-noise bench timed out behind the slots
-----------------------------------------------------

Failure: the fresh-clone CI run of commit f70a8b8, the first with the slots
of note 16.3, took 4,002 s and ended SIGNOFF OPEN, but the phase-noise bench
timed out at all three corners after its 25 minutes, so the stretch row
dht_advantage stood as not measured. Its first runs, the searches for each
tank's running codes, ended 15 and 21 minutes after the start at tt.

Cause: a free slot went to whichever waiting run polled first, after the
loops at ss and ff. The phase-noise bench's runs follow one another (the
code search, then the impulse sensitivity, then the noise points), and each
waited in that draw against runs that come side by side in numbers, the
buffer's 20 samples and the carry bench's three workers among them. A
bench's minutes also hold its waits for slots, which the old budgets did not
foresee.

Fix: a waiting run takes a free slot only when no more urgent level waits,
and the benches whose runs follow one another for longest (model, drift and
phase_noise) stand above the rest. Every bench that takes slots has 30 to
60 minutes, which hold its waits. The loops at ss and ff stay above them,
and the tt loop takes its slots without waiting.

16.7 The pull-in's step overflowed the model's GAIN register at ff
------------------------------------------------------------------

Failure: in the same CI run the loop at ff printed no step_error_pct, because
`gondo_model step` stopped: "a step of 25904.9 Hz needs 4136 Kp counts at
25651.4 Hz a dither unit, outside 1..4095".

Cause: the pull-in after the ten cycles runs at three times the tracking
Kp, capped at the GAIN register's 4095. At ff three times Kp (1,502 counts)
exceeds the register, so the bench ran at 4095 counts of its measured LSB,
25.91 kHz. The model repeats the step at the same frequency on its own
dither unit, 1.012 LSB of its 25.39 kHz, and needed 4,136 counts. At ss the
model's dither unit is 0.91 LSB, and 3,732 counts on transistors needed 4,047
in the model. In the run of e49715e the ff LSB happened to be 25.51 kHz and
the model's counts 4,072.

Fix: the pull-in's step is at most 3,600 counts (PULL_KP_MAX), 12% below the
register's top, so that a dither unit up to 12% smaller than the transistor
LSB still fits. The step at ss (3,732) and at ff (4,095) falls to 3,600, so
the pull-in figures at both corners are new draws.
