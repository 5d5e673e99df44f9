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
     - The loop bench fails if the sequencer leaves tracking (built). Pending:
       the logic-bench cases for a 20 ps step, a 1 MHz step and an
       unreachable target.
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
     - Built: the segmented fine bank (bits b5 to b10 of 1 to 32 units) and
       the dither bank. Pending: the tuning bench's step at every carry of
       fine bit 4 and above.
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

3 Checked and found consistent
==============================

The reviewers found the centre frequency, band step, fine LSB, range against
the MIM corners, start-up gain, tail headroom, in-loop DCO jitter, tracking
peaking and the power budget consistent with the architecture's figures.
