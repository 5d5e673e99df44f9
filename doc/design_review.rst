.. ---------------------------------------------------------------------------
.. design_review.rst : findings of the architecture review
.. ---------------------------------------------------------------------------

=====================
GONDO design review
=====================

1 Scope
=======

The architecture (revision 1) was reviewed against the specification and the
locked limits by reviewers who had no part in it. They worked concrete cases
by hand and with small difference-equation models of the loop. No circuit was
simulated in the review. Revision 2 of the architecture carries every fix
below, and no limit was eased.

2 Findings
==========

The table below lists each finding with its failing case, severity, fix and
the test or run that covers it. A cover that is not built yet is marked
pending and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 256-cycle preset count leaves up to 6.25 MHz of error, the divider
       starts anywhere in +-5 ns, and gear 0 (Kp = 8 alpha, Ki = 2 alpha)
       peaks by about 15 dB with three cycles of latency. None of 100 model
       starts from 3 MHz locked within 40 us.
     - critical
     - Divider restarted on a reference edge, preset from a 1024-cycle count,
       gear 0 above the preset residual, Ki of Kp / 64 or less in every gear,
       gears left on balanced decisions and a quiet slip detector.
     - Pending: the model's lock_us sweep over start phase and preset error,
       a ctest on each gear's poles, and a logic-bench case one count off.
   * - R2
     - A 20 ps step in tracking gives about 200 equal decisions, so a
       64-decision loss-of-lock rule fires on the bench's own step and
       restarts the search with no restart count.
     - critical
     - A slip is a change of the quadrature /16 phase sampled by the
       reference, armed only in tracking. Calibration fails after three
       restarts.
     - The logic-bench cases for a 20 ps step, a 1 MHz step and an
       unreachable target. The loop bench's lock clause on the logic's own
       state can fail only since the sequencer can leave tracking.
   * - R3
     - At exactly one count off (6.25 MHz) the loop beats once per 256-cycle
       window, every window reads balanced, and lock is declared 0.39% off
       frequency.
     - critical
     - Lock also needs no slip in the window. The model takes lock time from
       the true phase error.
     - Pending: a logic-bench case 6.25 MHz off that must not lock, and a
       model check that the lock flag implies under 10 ps of time error.
   * - R4
     - Trapezoidal integration at 50 steps a cycle runs the tank 0.13% slow,
       and the offset moves with the step profile. From 20 ps the loop
       needed 800 cycles, three times its budget.
     - critical
     - One include (``benches/dco_sim.inc``) sets the method, step and
       tolerances of every DCO deck. The loop bench presets from its own
       netlist run open loop at two codes, then tracks 300 cycles from 10 ps.
     - Built: ``preset_error_lsb`` of the loop bench, which fails lock above
       half an LSB, and the 1 LSB limit on the integral word over the last
       100 cycles. Pending: the tuning bench's 50 against 100 step check.
   * - R5
     - Beta of 12 kHz crosses over at 0.98 MHz at ss, but the -3 dB point of
       the jitter transfer lies at 1.26 to 1.7 MHz with the latency and the
       integral zero.
     - critical
     - The bandwidth figure is the -3 dB point from the model's step response
       with latency. Tracking beta is about 9.5 kHz, and the 0.8 ps reference
       jitter is the row's input condition.
     - Pending: a ctest of the bandwidth measurement on a known type-II loop,
       and the model bench at every corner.
   * - R6
     - An 11-bit bank of repeated units is 4,094 MOS devices, and the loop
       bench repeated the model part, so one corner exceeded 30 minutes.
     - major
     - Each bank bit is one kit device scaled by nf or w. The loop budget is
       set from a measured rate.
     - Built: the timing bench (``make timing``), which prints the device
       count and the CPU seconds a DCO cycle, and CI's wall time in the
       README. The loop bench still exceeds its CPU budget (pending).
   * - R7
     - With a binary fine bank the 1023 to 1024 carry must match to 0.05%.
       Dither across a carry gives 0.6 ps a cycle against 0.15 ps budgeted.
     - major
     - The proportional step and the sigma-delta drive a separate unary
       dither bank, and the integral bank is segmented (5 binary bits and 63
       unary units of 32 LSB).
     - Open. The dither bank is built. Bits b5 to b10 of the fine bank are
       binary groups of 1 to 32 units on six lines, which is not the
       segmented bank of the fix (see R14). Pending: the tuning bench's step
       at every carry of fine bit 4 and above, with mismatch.
   * - R8
     - A 128-cycle band count resolves 12.5 MHz against a 10.9 MHz band
       step, leaving as little as 2.8 MHz of fine range.
     - minor
     - If the preset falls outside the middle half of the fine range, the
       search steps one band and counts again.
     - Pending: a logic-bench case half a band from a boundary.
   * - R9
     - The fine bank returns to ground, so only about 7.4 pF of the 9.9 pF a
       side is on node m. Sized on 8.4 pF, the short sat 3.6 to 6.5% above
       2 f0.
     - minor
     - L2 and C2 are sized on the capacitance on m (about 93 pH and
       11.8 pF), and the fixed capacitance is MIM returned to m.
     - Built: the sizing beside the devices in ``analog/coil_l2.sp``,
       ``analog/tank_c2.sp`` and ``analog/tank_cfix.sp``. Pending: the
       phase_noise bench's common-mode minimum against 2 f0 at each corner.
   * - R10
     - The decision passed a two-stage synchroniser it does not need, giving
       three cycles of latency and a phase margin near -45 degrees in gear 0.
     - minor
     - The decision is captured on the falling edge of the reference by one
       flop.
     - Built: ``rtl/gondo_logic.sv``. Pending: the logic bench's latency
       measurement.

3 Review of the first transistor loop
=====================================

The first transistor loop was read as netlists, bench, logic, measurement
code and documents, and its bench was run at tt and ss. A second reading of
the architecture added R18 and R19. The table below lists each finding in the
same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The sequencer could not leave tracking and no clause asked that the
       start error was pulled in. With alternating decisions a preset
       0.11 LSB off drifts 1.84 ps over the last 100 cycles, 0.92 ps about
       its mean, and the bench printed locked = 1.
     - critical
     - The mean time error of the last 100 cycles must lie within 2 ps of the
       sampler's measured flip point, and its fitted drift must be at most
       0.002 ps a cycle, beside the other clauses.
     - The loop bench clauses. A 230-cycle closed run of a copy whose
       decision alternates (tests/faults/alternate_decisions.patch) printed
       locked = 0. Pending: a passing whole tt run.
   * - R12
     - The kick fired 100 ps after the DCO enable. The tank rings down in
       about 2 ns while the tail gate slews for about 100 ns, so the DCO grew
       from numerical residue and its start phase moved with the step
       sequence.
     - major
     - The kick fires once the tail current has settled, at a time that
       follows the corner.
     - The kick is armed by the tail gate and fires on a 1 ns digital grid
       (design note 8.1). Two runs differing only in breakpoints agreed
       within 0.05 ps.
   * - R13
     - Off coarse switch nodes were pulled to vdd and swung from 1.27 to
       2.21 V at tt, so the off nfet saw 2.2 V and the pull-up's drain was
       forward biased by 0.41 V.
     - major
     - The off nodes are biased so that every bank device stays within the
       PDK's 1.8 V operating range at ff, and the worst device voltage and
       junction forward bias are printed as figures.
     - Bench stress and the rows bank_device_voltage and bank_body_bias, met
       at tt, ss and ff; the previous bank fails them.
   * - R14
     - Bits b5 to b10 are 1 to 32 units on six lines, so the 1023 to 1024
       carry turns 31 units off and 32 on, with about eight times the
       mismatch error of one unit.
     - major
     - Open. The tuning bench measures the carry steps with mismatch (R19)
       and decides the segmentation.
     - Pending: the tuning bench's carry figure and the drawn bank's row
       fine_carry.
   * - R15
     - Spur and power were printed from runs that did not lock, where a
       free-running loop makes no periodic correction.
     - major
     - Both are printed only from a locked run.
     - The loop bench prints power_mw and spur_dbc only when locked.
   * - R16
     - The logic's pins did not load ref_clk, div_clk and div_q, and the
       0.7 pF input of fine bit b10 was driven by a bridge with 60 ps edges.
     - minor
     - The logic's pin loads are in the loop deck, the fine bank buffers its
       own inputs, and every bank input is driven through the output
       resistance and edge of a PDK standard cell.
     - The loop deck and the fine bank. Pending: the driver resistance is
       still the Liberty estimate.
   * - R17
     - The kick size in design note 2.4, the tank level in the buffer, the
       tank Rp in the core, the CPU time in the pending list, the cover of R2
       and the README's command count disagreed with the files or the runs.
     - minor
     - Each statement is corrected to the file or run that supports it.
     - Read against the files.
   * - R18
     - One zero crossing counts as balanced decisions. A gear with
       Kp = 16 LSB and Ki = 0.25 LSB from a 1 ns start crosses zero with the
       integral 43 LSB off, and twelve cycles later its window holds 20
       against 12. In tracking, 128 early then 128 late decisions sum to
       zero with the integral 4 LSB off.
     - major
     - Each half of the window must be balanced on its own, for gear exit
       and for lock.
     - The logic bench case zero_crossing, and the fault
       logic_whole_window_balance, which it catches.
   * - R19
     - A 32-LSB unit 3% small at a carry of bit 4 or above makes the carry
       step about zero, a 25 kHz error that tracking corrects at 9.5 kHz at
       once and 37 Hz a cycle after, so the phase drifts about 20 ps.
     - major
     - The worst carry-step error with mismatch must stay below the tracking
       proportional step (about 0.3 LSB).
     - Pending: the tuning bench's carry figure with 20 samples and the
       drawn fine bank's row fine_carry.
   * - R20
     - At ss the bypass opened at 220 ns while the DCO was still starting,
       so the tail went on settling through 1 Mohm and 20 pF. The supply
       current rose 89 uA over 1.4 us and the time error walked 65 ps past
       the flip point.
     - major
     - The sequencer keeps the bypass closed until the tail current has
       settled at every corner, the loop bench follows the sequencer's
       timing, and the supply current's drift over the judged cycles is a
       figure.
     - The sequencer drives pd, dco_en, bypass and div_rst in the loop deck,
       and supply_drift_ua is the row supply_settled (pending, 8.1 uA in the
       one run).

4 Review of the landed loop
===========================

The landed netlists, logic, model and benches were read against the
architecture, and operating points of the tail filter and two runs of the DCO
alone across fine-bank carries were simulated. The table below lists each
finding in the same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The tail gate sat behind 1 Mohm and 20 pF (20 us). With the bypass
       open, leakage into the gate node moved it by 0.06 mV at tt 27 C,
       8.6 mV at tt 125 C, 0.7 mV at ss 125 C and 36 mV at ff 125 C and
       1.8 V, where the tail current fell by 28%. The tt loop's DCO drifted
       about 0.2 LSB a microsecond at fixed codes, so every 100-cycle window
       ending after cycle 190 of a 300-cycle run missed the drift clause.
     - major, critical at the fast-hot crossing
     - The filter is 36 kohm with 21 pF (0.76 us at tt, corner 210 kHz).
       The enable pull-up sits before the resistor, the bypass is one nfet
       with a 0.54 dummy in an isolated p-well tied to the filter input, and
       500 ohm keeps the tail gate's ripple out of the switch. The sequencer
       keeps the bypass closed through every count.
     - Bench drift and the row tail_drift: 0.0035 LSB a microsecond at tt
       and ss and 0.0052 at ff against 0.02. In a 300-cycle tt run of the
       mended DCO the windows from cycle 190 on met the drift clause in 105
       of 112, and `locked` now asks every window ending in the last 30
       cycles to meet every clause. The loop settles in about 160 cycles,
       too late for CI's 170 (pending: lock_typical, lock_long_drift).
   * - R22
     - A fine unit turned on in about 0.5 ns and off in up to 1.4 ns, and
       the 1023 to 1024 carry swapped 31 units for 32. In the DCO alone at
       tt the round trip 1023 to 1024 and back after 40 ns left 14.9 ps
       against a held run (0.7 ps ideal), and the step was 5.6 LSB.
     - critical
     - Seven binary bits and 15 thermometer segments of 128 LSB, every
       capacitor and driver in 0.42 um fingers, and each pull-up sized
       against its nfet so that a unit's capacitance moves as long after
       a falling edge as after a rising one.
     - Benches carry and fine_mismatch, the rows carry_step, carry_kick
       and fine_carry_mismatch, and the model's carry starts and logic-bench
       case carry_zero_drift. Carry steps of at most 0.295 LSB and kicks of
       at most 0.156 ps at the three corners, and the fault
       fine_unit_pullup_minimum (1.92 ps at tt, 2.92 ps at ss). Pending:
       the mismatch row, worst 0.956 LSB over 20 samples.
   * - R23
     - The loop bench took Kp from two 8-cycle segments one dither unit
       apart, and the same tt code gave 26.0 and 23.6 kHz a unit in two
       runs, so the model's step ran at 11.2 kHz against 9.5 kHz.
     - major
     - The preset fits 12 cycles at each of two fine codes 64 apart and
       takes the LSB over that span (28.47 kHz at tt against 27.96 in the
       fit). `gondo_model step` offsets the band to the transistor loop's
       zero-drift word, sets Kp for the same step in hertz and is compared
       on the cycles to the first flip.
     - Row model_agreement: 0.0% at tt in CI (73 cycles in both loops),
       14.3% in an earlier run (98 and 112), 20.5% in a 300-cycle run whose
       preset lay 0.38 LSB from the loop's zero (195 and 235). Pending at ss and ff, where no
       transistor loop pulls in from a phase error.
   * - R24
     - CI took 42.4 minutes, 41.5 of them the loop bench, which waited
       7.1 minutes for a whole model stage only for its start codes and
       flip point.
     - major
     - The model stage runs beside the live run, which waits only for the
       band table (four runs side by side) and the target band's fine curve;
       the flip point is awaited at closure. One preset pair 64 codes apart
       serves when the start lies within a quarter of its span of the zero.
       Every bench but the tt loop yields the CPU to it.
     - Start codes after 289 s at tt, against 570 s in CI before. The start
       fine lay 25 LSB from the live zero, which the 64-code pair brackets
       (one pair in make loop-long and in CI). CI of commit 6ad747c took
       6,659 s and the fresh-clone .ci/run of commit a545d11 6,192 s
       (pending: loop_cpu_budget).
   * - R25
     - Two README rows of the 300-cycle run's window analysis stood under
       the forced-alternation run and read as if the planted fault met
       every clause, and the pending list held a sampler pin-load entry that
       the sampler deck had already met.
     - minor
     - Each row stands under the run that made it, and the entry is gone.
     - Read against the runs and the sampler deck.

5 Review of the landed DCO and corner loops
===========================================

The landed netlists and benches were read against the architecture, dco_core
with its bias was simulated alone at tt, ss and ff to time the tail gate's
residue at the bypass opening, and a fresh-clone CI run was made. The table
below lists each finding in the same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The loop bench wrote START as 32 cycles against the reset value of
       50, so at RESTART the tail gate was still about 33 uV from the
       filter input at tt, and the opening froze that residue, which then
       decayed with the filter's 0.6 us through the preset segments.
     - major
     - START is 50 at every corner, as in the product.
     - Open-loop segments of the whole top at tt with START 50: the gate is
       left under 1 uV from the filter input, worth under 0.01 LSB. The tt
       loop's preset lay 0.07 LSB from its zero (design notes 10.8 and
       10.12).
   * - R27
     - The pending row credited the gate with 0.25 of the 0.32 LSB read
       between 0.9 and 2.65 us, but a 16 uV offset decaying with 0.6 to
       0.76 us explains only 0.06 to 0.12 LSB.
     - minor
     - The row and design note 10.8 say what the gate explains (0.04 to
       0.08 LSB at the measured 0.0088 LSB/uV) and what it does not.
     - Three open-loop runs at tt: a wander of about 0.1 LSB rms between
       40-cycle segments, -0.36 to +0.17 LSB from 1 to 3 us, cause not
       found (pending: loop_deck_drift).
   * - R28
     - At ss and ff the ten transistor cycles checked only the cycle
       count, the sign of each correction, tracking, slips and the mean
       against the flip point, so a DCO two LSB from the loop's zero
       passed.
     - major
     - The ten cycles also hold the peak within 1 ps, the integral move
       within 1 LSB, the zero within 0.5 LSB of the preset (as in the
       100-cycle windows) and both decisions seen.
     - `make loop-ten-off` (closed two LSB above the zero at ss): ten_held
       = 0, with the mean 3.72 ps from the flip point, a 1.26 ps peak and
       ten late decisions.
   * - R29
     - Settling was the last cycle beyond a tenth of the start error, which
       at ff lies inside the bang-bang limit cycle, so one cycle turned 68
       into 200.
     - minor
     - Settling is the first cycle from which every 100-cycle window meets
       every clause.
     - The settling runs at ss and ff (61 and 53 cycles) and the tt loop
       (95 cycles, so it tracks for 95 + 130 = 225 cycles, and locks with
       every end window met in the fresh-clone CI run of commit 361f4b0).
   * - R30
     - CI of commit a545d11 took 6,192 s of its 7,200 s, and the benches
       hold about 29,000 s of CPU with the phase-noise, buffer, drawn-bank
       and flow benches still to come.
     - major
     - A CPU budget per bench (GONDO architecture, section 8), each cut
       checked by the same bench's figures before and after at every
       corner.
     - Every bench prints ``cpu_s``, and README, section 5, records each
       bench's CPU and `.ci/run`'s wall time before and after the cuts. The
       fresh-clone CI run of 2e26e30 took 4,291 s with every bench built so
       far. Over budget there, with their reasons in pending
       loop_cpu_budget: the loops at ss and ff (4,914 s against 3,000), the
       other block benches (12,070 s against 12,000), the tt loop's first
       tracking cycle (18.5 minutes) and the faults (629 s). Design notes
       10.19 and 16.

6 Review of the CPU budget's first round
========================================

Revision 6 of the architecture was read in draft against the landed
netlists, benches and sequencer, and against the ngspice sources of d_cosim,
dac_bridge and the time-step loop. A fresh-clone CI run of commit 8665180 was
made, and the tt loop bench was run alone right after it. The draft was
corrected before it was adopted. The table below lists each finding in the
same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The draft started the tt loop from preset codes and settled voltages.
       Out of reset the sequencer holds dco_en low through IDLE and BIAS, so
       the tail filter's input is pulled to vdd, which is also the p-well of
       the bypass switch. Its junctions on the gate node then drive 0.3 to
       0.5 mA into about 21 pF, 130 to 210 LSB that decay with 0.76 us.
     - critical
     - The loop bench keeps the product's start from reset. Only BIAS, during
       which the DCO is off, is written shorter than its reset value.
     - Architecture revision 6, section 8. The loop bench writes BIAS as 10
       cycles and nothing else of the start sequence; it writes its start
       codes inside START, and stops if START ends early (design note
       16.2).
   * - R32
     - The draft's 60-minute CI could not be met. The fresh-clone CI of
       8665180 took 5,162 s, which is the tt loop's 4,310 s of wall time
       plus 816 s of faults, and every other bench ended inside the tt
       loop's time.
     - critical
     - CI within 75 minutes on a quiet machine with every bench of the
       specification, the tt loop's first tracking cycle within 12 minutes,
       and the faults within 600 s.
     - The fresh-clone CI run of 2e26e30 took 4,291 s on a quiet machine
       with every bench built so far, within 75 minutes (the run of f70a8b8
       4,002 s, with the phase-noise bench timed out). Still open: its tt
       loop reached its first tracking cycle after 18.5 minutes, because the
       product's sequence from reset to HOLD and one preset round run at 9
       to 11 s a cycle, and the faults took 629 s (README, section 5;
       design notes 16.1 to 16.6; pending loop_cpu_budget). The drawn-bank
       and flow benches are not built yet.

   * - R33
     - The draft budgeted a tracking cycle at twice an open-loop cycle from a
       stale comment. In the runs of 3d4b8f4 and 493cb55 an open-loop preset
       cycle took 8.7 and 13 s and a tracking cycle 9.9 and 10.7 s.
     - major
     - Tracking is budgeted at the measured 10 to 11.5 s a cycle. The loop
       bench prints ``tracking_wall_per_cycle_s`` and
       ``first_tracking_wall_s``.
     - The loop bench's figures in every CI run.
   * - R34
     - The draft would have validated a warm start edge for edge, but the
       loop deck's zero word wanders by about 0.1 LSB rms between 40-cycle
       segments and each divided edge scatters by 0.17 to 0.2 ps with the
       solver's step history.
     - minor
     - Withdrawn with R31. Two runs are compared by their verdict figures
       (end-window zero word, preset error, first flip) with tolerances from
       a measured run-to-run spread.
     - Design notes 10.13 and 15.1.
   * - R35
     - The loop bench wrote START as 50 itself, equal to the reset value, so
       a wrong reset value was never simulated. A reset value of 20 leaves
       about 1.5 mV on the tail gate at the bypass opening, 850 times the
       tail_drift limit, and every CI row would still pass. Separately,
       supply_settled judged the whole supply current, whose 100-cycle slope
       scatters by about 3.5 uA with the bank codes' activity, against its
       2 uA limit.
     - major
     - The loop bench writes no START. supply_settled reads the DCO tail
       device's own drain current over each judged window, saved from the
       device with no element added, and the supply's slope stays printed.
     - Design note 15. ``make loop-start-short`` prints ten_held = 0 at ss
       and ``make loop-start-short-tt`` prints tail_drift_ua = 3.62 uA at
       tt on a copy whose START resets to 20, where the supply's slope was
       1.14 uA (runs of commit 4e1210e).

7 Checked and found consistent
==============================

The reviewers found the centre frequency, band step, fine LSB, range against
the MIM corners, start-up gain, tail headroom, in-loop DCO jitter, tracking
peaking and the power budget consistent with the architecture's figures.
