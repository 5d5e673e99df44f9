# GONDO

GONDO is the fabric clock IP of a network-on-chip switch die on SKY130. It is a
bang-bang digital PLL that multiplies a 100 MHz reference by 16 to 1.6 GHz. The
oscillator is an LC DCO whose tank is double-harmonic tuned: the tuning
capacitance of each side returns to a common node m, and a second coil L2 from
m to ground, with C2 across it, shorts the tail's second harmonic at the same
capacitance that sets the fundamental, so the short tracks the band. L2 with C2
opens at the third harmonic. A StrongARM sampler compares the reference with
the divided clock once a cycle. The logic searches the coarse band, normalises
the fine gain, presets the fine code from a count and closes a
proportional-integral loop with acquisition gears and a tracking gear on a
segmented MOS-capacitor fine bank, with its fraction and proportional step
passed through a first-order sigma-delta to a unary dither bank.

## 1 Block diagram

```
ref_in --> [refbuf] --ref_clk--+------------------------------> [logic, 100 MHz] --> coarse[4:0] fine[10:0] dither[31:0]
                               |                                  ^   ^   ^            pd dco_en bypass div_rst
                               v                                  |   |   | div_clk, div_q          |
                            [bbpd] <--div_p/div_n--+              |   |   |                         v
                               +--early------------|--------------+   |   |          [coarse, fine and dither banks]
                                                   |                  |   |                         |
[bias] --vbias_dco--> [dco_core] --xp/xn-- [L1, L2, C2, Cfix tank] --> [clk_buffer] --+--> clk_out (1 pF spine)
   ^ iref 20 uA                                                                       +--> [div2_tspc] --> [div_static /8]
```

Each leaf block is one hand-written SPICE subcircuit in `analog/`, with the
reason for each size beside the device. `analog/dco.sp` and
`analog/gondo_analog.sp` are the levels above the leaves. The logic is
synthesisable SystemVerilog in `rtl/`, one module a file.

## 2 Pins

The IP has one 1.8 V supply for its analog blocks and its logic. The register
port is synchronous to the reference, and its writes are taken at the rising
edge of ref_clk. The pins are listed below.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | | 1.8 V supply, 1.71 to 1.89 V |
| vss | supply | | Ground |
| ref_in | input | vdd | 100 MHz reference, CMOS levels |
| iref | input | vdd | 20 uA bias current into the bias block |
| clk_out | output | vdd | 1.6 GHz clock into the 1 pF spine |
| rst_n | input | vdd, asynchronous | Reset of the logic, active low |
| reg_address[3:0] | input | vdd, ref_clk | Register address |
| reg_write_data[15:0] | input | vdd, ref_clk | Register write data |
| reg_write | input | vdd, ref_clk | Write strobe |
| reg_read_data[15:0] | output | vdd, ref_clk | Contents of the addressed register |
| tracking | output | vdd, ref_clk | The loop is in the tracking gear |
| locked | output | vdd, ref_clk | Lock detected in tracking |
| cal_failed | output | vdd, ref_clk | Calibration failed, bands held |

## 3 Key parameters

The table below gives the operating conditions and the main figures. Where a
figure is measured, min and max are the extremes over the ss, tt and ff
corners and typ is the tt figure, all from the fresh-clone CI run of e49715e.
The estimates are labelled so: ngspice has no periodic noise analysis, so
phase noise and jitter come from .noise, the impulse sensitivity function and
the loop model.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.71 | 1.80 | 1.89 | V |
| Temperature | -40 | 25 | 125 | C |
| Reference frequency | | 100 | | MHz |
| Output frequency (16 times the reference) | | 1.6 | | GHz |
| Output load | | 1 | | pF |
| Bias current into iref | | 20 | | uA |
| Lowest DCO frequency, coarse 31 at fine 2047 | 1.343 | 1.413 | 1.488 | GHz |
| Highest DCO frequency, coarse 0 at fine 0 | 1.737 | 1.809 | 1.884 | GHz |
| Overlap of adjacent bands | 78.65 | 78.65 | 78.77 | % |
| Fine LSB at the target band (loop bench) | 25.51 | 28.22 | 31.66 | kHz |
| Tracking bandwidth (model) | 0.833 | 0.865 | 1.094 | MHz |
| Jitter peaking (model) | 0.451 | 0.886 | 0.886 | dB |
| Lock time from reset, worst of 51 starts (model) | 23.58 | 23.58 | 42.51 | us |
| Supply power, ten tracking cycles at ss and ff (transistors) | 24.46 | not printed | 27.73 | mW |
| Reference spur, ten tracking cycles at ss and ff (transistors) | -73.88 | not printed | -70.06 | dBc |
| Integrated jitter, 10 kHz to 50 MHz (model, estimate) | 0.356 | 0.576 | 0.646 | ps |
| DCO phase noise at 1 MHz (estimate) | -121.72 | -118.43 | -116.00 | dBc/Hz |
| Output duty cycle | 49.35 | 50.15 | 50.67 | % |

## 4 Results

Every row of the specification and of the project is listed below with its
figure at each corner, its limit and its state. A row is met when `signoff`
judges it met at every corner it names, and pending rows stand in
`signoff/pending` with their reasons. The figures are from the schematic,
because no layout exists yet, and come from the fresh-clone CI run of
2e26e30 unless the run column says otherwise. In that run the transistor
loop locked at ss but not at tt or ff (design note 16.2), so its rows stand
pending. The log of every run is in `doc/measurements.rst`.

| Row | Figure | tt | ss | ff | Limit | State | Run |
|---|---|---|---|---|---|---|---|
| range_low | `tuning.fmin_ghz` | 1.413 | 1.343 | 1.488 | at most 1.56 GHz | met | CI |
| range_high | `tuning.fmax_ghz` | 1.809 | 1.737 | 1.884 | at least 1.64 GHz | met | CI |
| band_overlap | `tuning.overlap_pct` | 78.65 | 78.77 | 78.71 | at least 25% | met | CI |
| lock_time | `model.lock_us` | 23.58 | 29.48 | 42.51 | at most 40 us | pending (ff) | CI; one draw of a figure that spread from 33.50 to 42.51 us at ff (design note 16.5) |
| bandwidth | `model.bandwidth_mhz` | 0.865 | 1.094 | 0.833 | 0.7 to 1.3 MHz | met | CI, with every noise source on |
| peaking | `model.peaking_db` | 0.886 | 0.681 | 0.451 | at most 1 dB | met | CI, with every noise source on; one draw of a figure whose spread crosses the limit (design note 16.5) |
| jitter | `model.jitter_est_ps` | 0.576 | 0.356 | 0.646 | at most 2 ps at ss | met | CI, estimate |
| jitter_stretch | `model.jitter_est_ps` | 0.576 | 0.356 | 0.646 | at most 1.5 ps at ss (stretch) | met | CI, estimate |
| dht_advantage | `phase_noise.dht_gain_db` | 2.53 | 3.37 | 4.34 | at least 3 dB (stretch) | missed at tt | CI, estimate |
| lock_typical | `loop.locked` | 0 | | | 1 at tt | pending | CI, 225 transistor cycles: all 30 end windows missed, the last on the peak |
| lock_corners | `loop.locked` | 0 | 1 | 0 | 1 | pending | CI; ss and ff from the settling run (locked at both) and ten transistor cycles (ten_held 1 at ss, 0 at ff) |
| model_agreement | `loop.step_error_pct` | 50.0 | 34.8 | 15.8 | at most 20% | pending | CI |
| spur | `loop.spur_dbc` | not printed | -73.05 | -69.76 | at most -40 dBc | pending (tt) | CI; printed only from a locked run at tt, at ss and ff from ten transistor cycles |
| power | `loop.power_mw` | not printed | 24.46 | 27.73 | at most 40 mW at tt | pending | CI; printed only from a locked run at tt |
| duty_mismatch | `buffer.duty_pct` | 49.47 to 50.68 | | | 47 to 53% over 20 samples | met | CI |
| duty_corners | `buffer.duty_pct` | 50.15 | 50.67 | 49.35 | 47 to 53% | met | CI |
| logic_failures | `logic.failures` | 0 | | | 0 | met | CI |
| logic_cases | `logic.cases` | 12 | | | at least 7 | met | CI |
| logic_reset_x | `logic.unknown_outputs` | 0 | | | 0 | met | CI |
| slack_slow | `flow.slack_slow_ns` | not built | | | at least 0 ns | pending | |
| slack_fast | `flow.slack_fast_ns` | not built | | | at least 0 ns | pending | |
| flow_derate | `flow.derate_pct` | not built | | | at least 5% | pending | |
| route_violations | `flow.route_violations` | not built | | | 0 | pending | |
| bank_device_voltage | `stress.bank_v_max` | 1.817 | 1.724 | 1.912 | at most 1.95 V | met | CI |
| bank_body_bias | `stress.bank_forward_v` | 0.032 | 0.032 | 0.031 | at most 0.3 V | met | CI |
| supply_settled | `loop.tail_drift_ua` | 1.905 | | | at most 2 uA at tt | met | CI; supply slope 7.38 uA |
| band_settling | `tuning.band_settle_ns` | 137 | 168 | 104 | at most 300 ns | met | CI |
| tail_drift | `drift.drift_lsb_per_us` | 0.0035 | 0.0035 | 0.0051 | at most 0.02 LSB/us | met | CI; band 21 at ff (design note 16.4) |
| carry_step | `carry.carry_step_error_lsb` | 0.011 | 0.191 | 0.274 | at most 0.3 LSB | met | CI |
| carry_kick | `carry.carry_kick_ps` | 0.153 | 0.051 | 0.156 | at most 0.25 ps | met | CI |
| fine_carry_mismatch | `fine_mismatch.carry_step_error_lsb` | 0.953 | | | at most 0.3 LSB over 20 samples at tt | pending | CI |

Each planted fault below is a patch that `signoff` applies to a copy, and its
row must fail at some corner for the fault to count as caught.

| Fault | Slip | Row that must fail | State |
|---|---|---|---|
| `logic_whole_window_balance` | gear and lock windows balanced over the whole window, not each half | logic_failures | caught in CI |
| `dither_unit_two_lsb` | dither units drawn as two fine LSBs, so the proportional step doubles | bandwidth | caught in CI |
| `fine_unit_pullup_minimum` | fine-bank unit pull-ups at minimum width, so units turn off late | carry_kick | caught in CI |
| `buffer_spine_pullup_half` | the spine driver's pull-up at half width, so clk_out spends less time high | duty_corners | caught in CI |

### 4.1 Corner crossings

`make crossings` runs the shortest benches that carry the model, stress and
tail-drift rows once at four crossings of the specification's ranges that
CI's three corners leave out: ss_cold (ss, 1.71 V, -40 C, resistors and
capacitors high), ff_hot (ff, 1.71 V, 125 C, low), ff_rc_high (ff, 1.89 V,
-40 C, high) and ss_rc_low (ss, 1.71 V, 125 C, low). The table below gives
each row with the verdict that `signoff sim` printed for it at that crossing,
and the fitted range as a figure. The range rows judge the tuning bench,
which the crossings do not run. The model runs are from commit 2188f4b.
The stress and drift runs are from commit ed4051a, whose DCO, banks, bias
and those two benches are the same. The buffer bench was not run there,
because its source holds the running tank's figures of tt, ss and ff only.

| Row | Figure | Limit | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| fitted lowest frequency | `model.fit_fmin_ghz` | (range_low: at most 1.56 GHz on the tuning bench) | 1.350 | 1.478 | 1.351 | 1.480 |
| fitted highest frequency | `model.fit_fmax_ghz` | (range_high: at least 1.64 GHz on the tuning bench) | 1.737 | 1.888 | 1.746 | 1.876 |
| lock_time | `model.lock_us` | at most 40 us | 32.54 met | 24.63 met | 69.31 missed | 39.73 met |
| bandwidth | `model.bandwidth_mhz` | 0.7 to 1.3 MHz | 0.742 met | 1.102 met | 0.621 missed | 0.976 met |
| peaking | `model.peaking_db` | at most 1 dB | 1.537 missed | 0.599 met | 1.821 missed | 0.715 met |
| jitter | `model.jitter_est_ps` | at most 2 ps | 0.732 met | 0.328 met | 1.297 met | 0.338 met |
| bank_device_voltage | `stress.bank_v_max` | at most 1.95 V | 1.727 met | 1.724 met | 1.906 met | 1.726 met |
| bank_body_bias | `stress.bank_forward_v` | at most 0.3 V | 0.034 met | 0.026 met | 0.030 met | 0.031 met |
| tail_drift | `drift.drift_lsb_per_us` | 0.0035 | 0.0035 | 0.0051 | at most 0.02 LSB/us | met | CI; band 21 at ff (design note 16.4) |

The first run at ss_cold, on commit ed4051a, stopped in the model stage,
because the clock buffer dropped tank edges there. Its converter's first
inverters were widened (design note 14.1), and that repair is in every
model figure above. The stress and drift benches do not hold the buffer. The three model misses stand in `signoff/pending`
(corner_crossings). Both misses lie at -40 C, where the fit's DCO flicker
corner is 35.3 MHz (ss_cold) and 52.3 MHz (ff_rc_high) against 3.2 and 3.1
MHz at 125 C. The bang-bang detector's gain falls as that noise widens its
input jitter, so the bandwidth drops and the peaking rises.

## 5 CI time and CPU budget

`.ci/run` builds the model and runs its tests, then runs `signoff run -j 12`
on `signoff/gondo.toml`: every bench at tt, ss and ff, then the planted
faults. Twelve runs at once start the three loops at the outset, since
`signoff` starts runs in the order of the rows and the tt loop was the tenth
(design note 16.1). Every simulator takes one of eight slots, one a core,
the tt loop's without waiting, then the loops at ss and ff, then the benches
of long serial runs, then the rest (design notes 16.3 and 16.6). The table
gives CI's wall time and each bench's CPU (`cpu_s`), per corner as tt / ss /
ff, against the budget of GONDO architecture, section 8, which sums a bench
over its corners. Each column is one fresh-clone `.ci/run` on an otherwise
idle machine. The run of e49715e is the last before this round of cuts. The
run of f70a8b8 is the first with the slots, in which the phase-noise bench
timed out behind them (design note 16.6), and the run of 2e26e30 is the
current one. The machine's speed on the day moves every CPU figure by up to
28% (design note 10.19).

| Bench | Budget, s of CPU | e49715e | f70a8b8 | 2e26e30 | State in 2e26e30 |
|---|---|---|---|---|---|
| loop at tt | 4,500 | 4,360 | 3,938 | 4,396 | within |
| loop at tt: first tracking cycle after the bench's start | 12 to 15 min | 24.0 min | 17.4 min | 18.5 min | over |
| loop at tt: wall time a tracking cycle | | 10.43 s | 9.97 s | 11.12 s | |
| loop at tt: wall time of the bench | | 3,799 s, started 11.4 min late | 3,296 s | 3,622 s | |
| loop at ss and ff | 3,000 together | 2,508 + 3,265 = 5,773 | 1,965 + 2,830 = 4,795 | 2,004 + 2,910 = 4,914 | over |
| tuning | | 900 / 876 / 1,005 | 715 / 645 / 799 | 734 / 665 / 803 | |
| carry | | 670 / 747 / 717 | 484 / 467 / 480 | 524 / 527 / 515 | |
| drift | | 1,147 / 1,025 / 1,077 | 903 / 796 / 871 | 944 / 849 / 920 | |
| stress | | 239 / 356 / 230 | 232 / 326 / 212 | 250 / 341 / 228 | |
| model | | 1,280 / 1,069 / 1,410 | 966 / 825 / 1,086 | 1,027 / 822 / 1,111 | |
| fine_mismatch, 20 samples at tt | | 3,002 (140 to 164 a sample) | 1,751 (83 to 91) | 1,811 (82 to 98) | |
| logic, tt | | 0.6 | 0.6 | 0.6 | |
| all benches above but the loop | 12,000 | 15,754 | 11,560 | 12,070 | over by 0.6% |
| phase_noise | 3,600 | 753 / 749 / 789 = 2,291 | timed out | 693 / 686 / 719 = 2,098 | within |
| buffer, with 20 samples at tt | 900 | 9 / 8 / 11, samples 192 = 220 | 10 / 7 / 11, samples 180 = 208 | 9 / 9 / 11, samples 169 = 198 | within |
| faults, s of wall time | 600 | 1,031 | 666 | 629 | over by 29 s |
| `.ci/run`, s of wall time | 4,500 (75 min) | 5,549 | 4,002 | 4,291 | within |

The cuts are in the drift bench (its band from six bands in place of a
32-band scan) and in the carry benches (the bank deck's reltol at 5e-4, so a
fine_mismatch sample costs about 42% less), each checked figure for figure
(design note 16.4); every CPU figure of the other benches moves with the
machine's speed alone. Most of CI's gain is in its schedule. The tt loop now
starts with the other runs, its live run no longer waits for its start codes
(design note 16.2), and at most eight simulators run at once. Its first
tracking cycle still comes 17 to 19 minutes after its start, because the
product's own sequence from reset to HOLD (68 cycles with START at its reset
value of 50) and one preset round (about 40 open-loop cycles) run at 9 to 11
s a cycle; only a shorter START or preset would cut it, and either changes
the loop being judged. The loops at ss and ff stay over their budget: each
runs its stage, one preset pair, the ten cycles and the pull-in on
transistors, and a 300-cycle settling run on the fitted DCO. The faults stay
over theirs, because the dither fault reruns the model bench, whose stage
could not be split without redrawing its figures (design note 16.5). Each
bench over its budget is listed with its reason in `signoff/pending`
(loop_cpu_budget).

## 6 Logic

The loop logic runs on ref_clk, except a Gray-coded counter of div_clk that is
synchronised into the reference domain. The decision early is captured on the
falling edge of ref_clk by one flop, and div_q passes a two-flop synchroniser
for the slip detector.

### 6.1 Sequence

From reset the sequencer steps through the states below. A stored gain code
skips the normalisation, and the band and fine overrides skip the search and
the preset count, which is how the transistor loop bench starts its runs.

| Code | State | What happens | Leaves |
|---|---|---|---|
| 0 | IDLE | bias, DCO and divider off | run |
| 1 | BIAS | bias up, filter bypass closed | BIAS_CYCLES |
| 2 | START | DCO enabled, bypass still closed while the tail settles | START_CYCLES |
| 3 | SEARCH | binary band search, five steps of settling and a 128-cycle count at fine 1024, bypass closed | band found |
| 5 | NORMALISE | counts at fine 256 and 1792 over N cycles, which set GAIN and PRESET_GAIN, bypass closed | two counts and two divisions |
| 4 | PRESET | 1024-cycle count at fine 1024, bypass closed; a preset outside fine 512 to 1535 moves the band by one and counts again, once | count done, or FAILED |
| 6 | RESTART | divider released on a reference edge, bypass opened | two cycles |
| 7 | HOLD | codes held open loop, the fraction through the sigma-delta; with the fine override the code follows each FINE and FRACTION write | HOLD_CYCLES |
| 8 | ACQUIRE | gears 0 to 3 | gear 3 passed |
| 9 | TRACK | tracking gear, lock detection | loss of lock |
| 10 | FAILED | cal_failed asserted, bands held | run cleared |

A gear is left when each half of a 32-decision window is balanced within +-4
and no slip occurred in the window. Lock is declared in TRACK when each half of
a 256-decision window is balanced within +-8 and no slip occurred. A slip in
TRACK, or a fine code within 32 LSB of either end, is a loss of lock and
restarts the calibration from the band search. The fourth loss without a lock
in between ends in FAILED.

The tail filter stays bypassed through every count, so a band or fine step
settles through the switch and the coarse bank's off-node bias, not through
the filter. SETTLE_CYCLES (30 cycles, 300 ns at reset) must cover that
settling at every corner, which the row band_settling checks (section 8.6).
The filter then only has to absorb the small step at RESTART, which the row
tail_drift checks (section 8.7).

The fine code drives the bank as seven binary bits (1 to 64 LSB) and, through
a thermometer decoder, 15 segments of 128 LSB (`fine_segments`), so a carry
into bit 7 or above toggles one segment against the binary bits.

The gear table below holds the register defaults, with the step sizes at a
GAIN of 1556 (beta of 9.5 kHz at a 25 kHz fine LSB). Steps of 15 LSB or more
send their integer part to the fine code, so the dither bank never clips.

| Gear | Kp | Kp in Hz | Ki / Kp |
|---|---|---|---|
| 0 | GAIN x 256, 97 LSB | 2.43 MHz | 1/64 |
| 1 | GAIN x 64, 24 LSB | 608 kHz | 1/64 |
| 2 | GAIN x 16, 6 LSB | 152 kHz | 1/128 |
| 3 | GAIN x 4, 1.5 LSB | 38 kHz | 1/128 |
| tracking | GAIN, 0.38 LSB | 9.5 kHz | 1/256 |

### 6.2 Registers

The registers below are written on reg_write at the rising edge of ref_clk.
Reserved bits read 0.

| Addr | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | CONTROL | [0] run, [1] stored_gain, [2] band_override, [3] fine_override, [4] track_only, [11:8] readback select | 0 | run starts the sequence, clearing it returns to IDLE |
| 1 | COARSE | [4:0] band, [15:8] SETTLE_CYCLES | 16, 30 | band used with band_override; settling cycles before every count |
| 2 | FINE | [10:0] fine code, [13:12] NORM_SELECT | 1024, 1 | preset used with fine_override; normalisation counts N = 2048 << NORM_SELECT cycles |
| 3 | FRACTION | [11:0] | 0 | preset fraction used with fine_override |
| 4 | GAIN | [11:0] | 1556 | tracking Kp in 1/4096 LSB a decision; tracking Ki is GAIN >> 8 |
| 5 | PRESET_GAIN | [15:0] | 4096 | fine LSB per preset count, unsigned with 6 fraction bits |
| 6 | BETA | [15:0] | 38252 | normalisation target, 4.02653 counts a hertz of beta (9.5 kHz) |
| 7 | BIAS_CYCLES | [15:0] | 200 | cycles in BIAS |
| 8 | START_CYCLES | [15:0] | 50 | cycles in START |
| 9 | HOLD_CYCLES | [15:0] | 0 | cycles in HOLD; 0 skips it and 0xFFFF holds for ever |
| 10 to 13 | GEAR0 to GEAR3 | [3:0] kp_shift, [7:4] ki_shift | 0x68, 0x66, 0x74, 0x72 | Kp = GAIN << kp_shift, Ki = Kp >> ki_shift, with ki_shift of 6 at least |
| 14 | STATUS | [3:0] state, [5:4] gear, [6] tracking, [7] locked, [8] cal_failed, [10:9] restarts, [11] slip seen | | read only |
| 15 | READBACK | selected by CONTROL[11:8]: 0 coarse, 1 fine integer, 2 fraction, 3 band count, 4 preset count, 5 normalisation difference | | read only |

Normalisation counts divided-clock edges at fine 256 and 1792 over N cycles and
takes their difference d. It sets GAIN = BETA x N / (1024 d) and PRESET_GAIN =
96 N / d, both floored and saturated. The preset counts 1024 cycles at fine
1024 and sets the integral word to 1024 + (count - 1024) x PRESET_GAIN / 64,
because a fast DCO needs more capacitance. Note that COARSE and FINE also hold
timing fields, so a write of the band or the fine preset alone must keep them.

## 7 Loop model

The loop model (`model/`, built as `build/model/gondo_model`) is an
event-driven C++17 simulator around the same logic, Verilated from `rtl/`. It
advances from event to event: reference edges, divided edges and the logic's
clock edges, in time order. Its blocks follow the equations below, with every
random source seeded.

| Block | Model |
|---|---|
| Reference | edge n at n Tref + j[n], with j white and 0.8 ps rms, the stated input condition |
| DCO | phase accumulator at f(coarse, fine + (u - 16) x dither_unit_lsb) with the units in effect, linear in fine between the fitted grid points; a unit that turns on takes effect its bank's on delay after the logic's edge and a unit that turns off its off delay, so a carry from fine 1023 to 1024 passes through 1151 or 896; the divider reset and the DCO enable act at the edge |
| Divider | divided edge m where the phase crosses 16 m, plus divider_delay_s; div_q a quarter period later |
| Sampler | early when e + v < sampler_flip_s, with e = t_div - t_ref and v Gaussian of sampler_noise_s rms; inside meta_window_s the decision is random and resolves meta_delay_s late |
| Logic | clocked on both edges of ref_clk and on div_clk, other inputs changed between edges |

The model reads a fit file of `key = value` lines and `dco BAND FINE FREQ_HZ`
rows, in which every key is required. The model stage of the loop bench writes
it at the corner from the block benches of section 8.2. The bank delays are
the keys `coarse_delay_on_s`, `coarse_delay_off_s`, `fine_delay_on_s`,
`fine_delay_off_s`, `dither_delay_on_s` and `dither_delay_off_s`, each timed
from the logic's edge through a sky130_fd_sc_hd__buf_2 to half of the unit's
charge. The fine pair takes the later of segment fs0 and bit fb0. Its
subcommands are listed below.

| Subcommand | Figures |
|---|---|
| `search` | band and fine preset reached from reset with a stored gain code |
| `lock` | `lock_us`, the worst lock time over 17 start phases across one reference period and a preset error of -1, 0 and +1 count, band search included, and over the same 51 starts with the zero-drift code at fine 1024.2, just above the middle segment carry (`lock_us_carry`), all from the true time error (the time from which it stays within 10 ps of its final mean). The search drops a band whose zero-drift code lies just above fine 1024, because its count at fine 1024 is 128, so the carry starts write their band with the band override and skip the search |
| `transfer` | `bandwidth_mhz` and `peaking_db` of the jitter transfer H = Sxy / Sxx from the reference jitter to the divided edge, Welch-averaged over one long seeded run in tracking |
| `step` | `first_flip_cycles` (cycles from closure until the time error first reaches the flip point), `pull_in_slew_ps` and, when it settles, `settle_cycles`, of a phase step in tracking from a given preset word. With `--zero-word` the band's frequencies are offset so that its zero-drift word is the transistor loop's, keeping the table's gain there, and `--beta-hz` sets Kp to the transistor loop's proportional step in hertz |
| `speed` | reference cycles simulated a second on one core |

## 8 Benches

Every bench is a command bench of `signoff/gondo.toml` and prints
`name = number` figures. The shared include `benches/dco_sim.inc` sets the
integration method, the 12.5 ps maximum step (50 a DCO cycle) and the
tolerances of every deck that runs the DCO.

### 8.1 Loop bench

The bench `loop` (`benches/loop/loop_bench.py`) simulates the whole loop on
transistors in one ngspice transient, run through libngspice so that the
bench can halt it, read the waves, write registers and move the reference's
phase before it goes on. The analog top runs with the logic in d_cosim
(Verilated by `ngspice vlnggen`), and the sequencer drives pd, dco_en, bypass
and div_rst. The bench never writes START, so the run takes the register's
reset value (50 cycles) and a wrong reset value is simulated. Only BIAS, in
which the DCO is off, is written shorter (10 cycles, against about 85 ns in
which the supply current settles after the power-down's release). START lets
the tail gate settle through the mirror diode before the bypass opens at
RESTART.
Every bank input and control is driven
through the output resistance and edge of a sky130_fd_sc_hd__buf_2, and the
logic's pins load ref_clk, div_clk, div_q and early. The tank is kicked with
200 fC once the tail gate is within 150 mV of the mirror diode, on the next
tick of a 1 ns grid, so the kick follows the corner. The register port is a
set of sources that the bench alters at a halt at each write, and the
reference is an external source whose edges the bench lays out, with a
time point at each corner.

1. The live run starts at once at the COARSE and FINE reset codes (band
   16, fine 1024), and the model stage of section 8.2 runs beside it. The
   run halts 15 cycles before START's expected end (cycle 51) until the
   stage's band table (four DCO runs side by side) and the fine curve of
   the target band on the whole top give the start codes, and writes them
   there. With the band override the band follows COARSE at once while the
   bypass is still closed, and RESTART loads the fine code from FINE as the
   bypass opens, as the product's own preset load does. The write cycle
   does not hang on when the codes come, so the run is the same however
   long the stage takes, and the bench stops if the sequencer leaves START
   before its expected end. The sampler sweep of the same stage gives the
   flip point, which is needed only at closure.
2. In HOLD with the fine override the code follows each FINE and FRACTION
   write, so the preset is found in open-loop segments of the same run: two
   fine codes 64 apart about the start code. The drift of the time error
   over 12 cycles of each segment gives its frequency, the zero-drift word
   is interpolated between them, and a zero outside the pair by more than a
   quarter of its span starts another pair about it (three rounds at most).
   The proportional step is set to 9.5 kHz from the pair's LSB, which a pair
   one unit apart could not resolve against the scatter of the divided
   edges (design note 9.10).
3. At the preset, the reference takes a phase step that puts the divided
   edge 4 ps later than the sampler's flip point. The sampler loads the
   divider more while it evaluates, so the step moves the divided edge by
   more than the shift; the bench measures the next edges and trims the
   phase, then ends the hold, and the loop tracks for 225 reference cycles:
   the 95 cycles of settling measured at tt, a 100-cycle window and the
   30 end windows of the verdict.
4. `gondo_model step` runs from the same preset word and start error, with
   its band moved to the zero-drift word that the transistor loop held over
   its last 100 cycles and Kp set to the same step in hertz.
   `step_error_pct` compares the cycles each loop takes to first reach the
   flip point (`first_flip_cycles`). That count is set by the slew of the
   pull-in, about 0.06 ps a cycle, which a limit cycle of about 1 ps does
   not blur, while the cycles to settle within 10% of the start error fall
   inside it. The model's run is noiseless, and its limit cycle's rms over
   its last 100 cycles (`model_te_rms_ps`) is printed beside the transistor
   loop's over its own last 100 (`te_rms_ps`).

The loop counts as locked (`locked` = 1) only when every clause below holds
in every 100-cycle window that ends in the run's last 30 cycles, so the
verdict does not hang on the cycle at which the run stops. The drift of the
DCO tail device's drain current (`tail_drift_ua`, row supply_settled) is the
worst fitted change over the same windows. It is saved from the device
itself, so no element is added to the circuit. The whole supply current
moves by about 10 uA rms a cycle with the bank codes' activity, against about
2.6 uA for the tail (design note 15.2), so the supply's drift
(`supply_drift_ua`) is printed beside it but cannot show a settling tail.
`settle_cycles` is the first cycle from which every 100-cycle window meets
every clause (-1 when the last window misses), so a cycle of the bang-bang
limit cycle cannot move it.

| Clause | Limit |
|---|---|
| Sequencer state | tracking throughout, no slip seen |
| Time error about its mean | within +-1 ps |
| Mean time error against the sampler's flip point | within 2 ps |
| Fitted drift of the time error | at most 0.002 ps a cycle |
| Integral word | moves by 1 LSB or less |
| Open-loop preset against the code held | within 0.5 LSB |

Power and spur are printed only from a locked run.

At ss and ff a whole transistor loop would take over 30 minutes, so two runs
serve in its place, and each figure names its run.

| Run | What it shows | Figures |
|---|---|---|
| Ten cycles on transistors | the live run as above, closed at the flip point with no phase error, then ten tracking cycles, judged by the clauses below | `ten_held` and the `ten_` figures, `power_mw`, `spur_dbc` |
| Pull-in on transistors | the same run goes on after the ten cycles: GAIN is raised to three times the tracking Kp (4095 at most), the reference steps so that the divided edge lags by 3 ps more, and the loop tracks for 30 cycles; `gondo_model step` repeats the step at the same gain in hertz, start error and word | `first_flip_cycles`, `pull_` figures, `step_error_pct` |
| Settling run | the bench again in its own process, with the DCO and the divider replaced by `benches/behavioural/analog_fitted.sp` filled from the corner's fit for the start band, and the reference buffer, the sampler and the logic as on transistors; the same start codes, preset search, 4 ps start and clauses as at tt, over 300 cycles | the `settling_` figures |

`doc/lock_transient.png`, drawn by `benches/loop/plot_lock.py` from a loop
run folder at tt (`make lock-plot` takes the last `make loop-long`), shows
the time error of both loops against the cycle from closure. The committed
plot comes from `make loop-long` on commit 9ade877 (300 cycles, not locked;
its row is in `doc/measurements.rst`).

The ten cycles must show that the loop started in lock, so they hold the
clauses below. The zero is the mean integral word plus Kp times the decision
balance, as in the 100-cycle windows, because a ten-cycle fit of the time
error reads the bang-bang limit cycle more than the DCO. A DCO further from
the zero than Kp saturates the decisions and shows in the peak and in the
decisions clause.

| Clause | Limit |
|---|---|
| DCO cycles between two divided edges | 16 in every cycle |
| Corrections | every decision moves the integral word the right way (early raises it) |
| Decisions | both early and late seen |
| Mean time error against the sampler's flip point | within 2 ps |
| Time error about its mean | within +-1 ps |
| Integral word | moves by 1 LSB or less |
| Zero against the preset | within 0.5 LSB |
| Sequencer state | tracking throughout, no slip seen |

`locked` at ss and ff is 1 only when the settling run locks and the ten
cycles hold. `make loop-ten-off` runs the bench at ss on a copy that closes
two LSB above the preset's zero (`tests/faults/ten_preset_two_lsb.patch`),
which must print `ten_held` = 0.

### 8.2 Model stage

The bench `model` (`python3 benches/loop/loop_bench.py --stage model`) runs
the block benches of `benches/model/` at the corner, fits the model and runs
it. The DCO table deck starts from the operating point with the DCO enabled
and the bypass closed, kicks the tank at 1 ns and steps the codes in one
transient: every band at fine 0 and 2047, and the fine curve at ten codes in
the target band. The fit is C = C_band + k_band x C_fine(code) with
f = 1 / (2 pi sqrt(L C)). Further decks give the divider delay from the tank's
zero crossing to the divided edge, the sampler's flip point, metastability
window and noise estimate, and the delays from a logic edge to a bank unit
turning on and off (fine segment fs0, fine bit fb0, dither unit du0 and coarse
bit co4), one short deck a bit. The bench prints its CPU as `cpu_s`.

The sampler's noise comes from .noise at three bias points of its decision,
integrated through the decision window. Beside the block decks the bench runs
the phase-noise estimate of section 8.10 on this tank at the target band, and
writes its white FM at 1 MHz and its flicker corner into the fit with the
divided edge scatter of the fixed-code run. With those keys the model's
transfer prints `jitter_est_ps` from 10 kHz to 50 MHz and its parts
(reference, DCO white and flicker, sampler, bang-bang dithering and the
deterministic edge scatter, added in power), and the bandwidth and peaking
come from the same run with every source on. The loop bench's own stage
writes no DCO noise, so its model prints no jitter.

### 8.3 Logic bench

The bench `logic` (`benches/logic/logic_bench.sh`) runs the self-checking
Verilator bench `model/bench/logic_bench.cpp`, which closes the logic's loops
around the model with the tt fit in `tests/cases/model/tt.fit`, and then the
Icarus reset test `benches/logic/reset_test.sv`, which counts every X or Z on
an output after reset. Its cases are listed below.

| Case | Checks |
|---|---|
| reset_to_lock | outputs at reset and the whole sequence to lock |
| normalisation | GAIN and PRESET_GAIN within 3% of the table's values |
| band_boundary | a target swept over one band step in eighths presets inside the middle 60% of the fine range |
| preset_error | lock from one count of preset error either way |
| phase_step | a 20 ps step in tracking keeps lock |
| frequency_step | a 1 MHz step drops lock and the sequence locks again |
| off_frequency | a DCO 6.25 MHz off never asserts lock |
| zero_crossing | one zero crossing at speed neither leaves gear 0 nor declares lock |
| unreachable | an unreachable target ends in FAILED after three restarts with the bands held |
| decision_latency | a decision reaches the integral word on the next rising edge |
| hold_follows | in HOLD with the fine override the code follows each FINE and FRACTION write |
| carry_zero_drift | the zero-drift code at fine 1024.2 with the band written locks within 40 us from reset with a stored gain code, then holds TRACK and the lock flag for 2000 cycles |

### 8.4 Stress bench

The bench `stress` (`benches/stress/stress_bench.py`) runs the DCO alone at
coarse 0 and fine 0, coarse 12 and fine 1024, and coarse 31 and fine 2047,
saves every terminal of every bank device over a settled cycle and prints the
worst |Vds|, |Vgs| or |Vgd| (`bank_v_max`) and the worst forward bias of a
source or drain junction (`bank_forward_v`). The PDK's 1.8 V devices have SPICE
models valid to 1.95 V and 0.3 V of forward bias (SkyWater SKY130 PDK
documentation, device details).

### 8.5 Timing bench

The bench `timing` runs the analog top open loop for 20 reference cycles at tt
and prints its device count and CPU seconds a DCO cycle, from which the loop
bench's runs are sized.

### 8.6 Tuning bench

The bench `tuning` (`benches/tuning/tuning_bench.py`) runs the DCO with its
bias from the operating point with the bypass closed, kicks it at 1 ns and
steps every band at fine 0 and 2047 in Gray order in one transient, 5 ns of
settling and 2.5 ns of measurement a code, with 20 ns more for each bit index
after a coarse bit turns off. Five band steps at fine 1024 (16 to 24, 24 to
16, 16 to 15, 15 to 16 and 16 to 8) follow. Each dwells 250 ns, except 16 to
24, which turns no coarse bit off and settles within 8 ns at every corner, so
it dwells 100 ns. The two runs of the step check run side by side. Its
figures are listed below.

| Figure | Meaning |
|---|---|
| `fmin_ghz`, `fmax_ghz` | lowest and highest settled frequency over every code |
| `overlap_pct` | least common part of two adjacent bands' fine ranges, as a share of the wider range |
| `band_settle_ns` | worst time from a band step until the frequency stays within 100 kHz of its final value, about a sixteenth of the preset count's resolution |
| `step_check_khz` | frequency at 100 steps a DCO cycle less that at 50, at the band nearest 1.6 GHz at fine 1024, from two short runs that differ only in the maximum step |

`make tuning-plot` runs the bench at tt and draws `doc/tuning_curves.png`
with `benches/tuning/plot_tuning.py`.

### 8.7 Drift bench

The bench `drift` (`benches/drift/drift_bench.py`) runs the DCO with its bias
at the band nearest 1.6 GHz, fine 1024 and the dither centred, from the
operating point with the bypass closed. It opens the bypass once the tank has
settled and fits the zero-crossing times over 2 us from 20 ns after the
opening, the earliest that tracking meets the DCO. `drift_lsb_per_us` is the
worst fitted frequency slope over 1 us windows sliding through that span, in
fine LSB measured by a code step in the same run. `make drift-broken` runs it
on a copy with the earlier 1 Mohm filter (`tests/faults/tail_filter_slow.patch`),
where the row tail_drift must fail.

### 8.8 Carry benches

The bench `carry` (`benches/carry/carry_bench.py`) measures the fine bank's
steps at every binary carry and segment boundary (`carry_step_error_lsb`, the
worst |step - 1 LSB|) and the phase error of a round trip across the worst
carry in the running DCO against the ideal step (`carry_kick_ps`). The bench
`fine_mismatch` (`benches/carry/fine_mismatch.py`) measures the same steps on
the bank alone, once for each of 20 mismatch samples at tt.

### 8.9 Buffer bench

The bench `buffer` (`benches/buffer/buffer_bench.py`) drives clk_buffer from
a differential source that copies the running tank at the band nearest
1.6 GHz at the corner: its level, amplitude, second and third harmonics, and
half the tank's peak impedance on each side as the source resistance. Those
figures are constants in the bench, read by `make buffer-tank` from the DCO
with its bias and from an AC run of the tank and banks without the pair. The
buffer drives the 1 pF spine at clk_out and the divider's TSPC and static
stages at clk, with the 8 fF wire load of the analog top. `duty_pct` is the
share of the period that clk_out spends above vdd/2 over 20 ns after 20 ns
of settling, and the bench also prints the edges, the divider clock's duty
and the buffer's supply current. Each run took 8 to 12 s of CPU in the CI
run of e49715e, so the 20 mismatch samples of duty_mismatch fit in CI.

With the DCO itself in front (`make buffer-dco`, tt, band 13, fine 1024) the
duty is 50.13% against 50.12% from the source, so the source stands in for
the tank within 0.02%. `make buffer-broken` runs the bench on a copy whose
spine pull-up is at half width (`tests/faults/buffer_spine_pullup_half.patch`),
where the duty falls to 41.15%. The same patch is the planted fault that
must fail duty_corners in CI.

### 8.10 Phase-noise bench

The bench `phase_noise` (`benches/phase_noise/phase_noise_bench.py`)
estimates L(f) by source for this tank and for the plain LC tank (m tied to
ground, L2 and C2 removed) at the same tail current, each at the code nearest
1.6 GHz that its own search finds. The impulse sensitivity function of the
tank sides, the tail and m comes from 20 charge kicks a node in one transient.
The core devices' noise comes from .noise at 32 points of the cycle, the bias
mirrors' from .noise of the bias and filter, and the resistors' as 4kTR added
by hand, because the kit's resistors are silent in .noise. The coils' and
banks' loss enters as the thermal noise of the tank's port admittance. The
bench prints each source group's L(1 MHz), `dht_gain_db` (the plain tank less
this one at 1 MHz), the flicker corner, the bias noise that the tail filter
passes and `cm_min_over_2f0`, the frequency of the tank's least common-mode
impedance over twice f0. Every figure is an estimate and is labelled so. The
plot below is drawn by `make phase-noise-plot`.

![Phase noise by source](doc/phase_noise.png)

## 9 Use

From a fresh clone, `make` and `make check` do all the set-up: both call
`tools/setup.sh`, which installs the Debian packages the build needs (cmake,
g++, make, python3, libfftw3-dev) where it runs as root, and stops with a
message when a tool that the machine must provide is missing. The targets are
listed below.

| Command | What it does |
|---|---|
| `make` | Builds the measurement code, the model and the logic for co-simulation, then runs the loop bench at tt and prints its figures |
| `make check` | What CI runs: builds everything, runs both ctest suites and the slot test, runs `signoff run -j 12` on each configuration in `signoff/` with one simulator a core (design notes 16.1 and 16.3), and prints `signoff/pending` |
| `make cases` | Runs bench model at tt and writes the logic bench's fit file `tests/cases/model/tt.fit` |
| `make loop-long` | The loop bench at tt with 300 tracking cycles, outside CI, from a generated copy of the configuration whose loop bench has 130 minutes instead of 90 (the 90 more cycles take about 20 minutes) |
| `make lock-plot` | Plots the lock transient of the last `make loop-long` run, transistors against the model, to `doc/lock_transient.png` (needs matplotlib) |
| `make loop-alternate` | The loop bench at tt on a copy whose captured decision alternates every cycle (`tests/faults/alternate_decisions.patch`), outside CI, with 130 minutes for the copy's loop bench (beside another loop run its 210 cycles took more than 90); it must print `locked = 0` |
| `make loop-ten-off` | The loop bench at ss on a copy that closes two LSB above the preset's zero (`tests/faults/ten_preset_two_lsb.patch`), outside CI; it must print `ten_held = 0` |
| `make reset_test` | The Icarus reset test alone |
| `make timing` | The timing bench at tt |
| `make loop-start-short` | The loop bench at tt on a copy whose START resets to 20 cycles (`tests/faults/start_reset_short.patch`), outside CI; the bench must stop at its START check |
| `make loop-tail-slow` | The loop bench at tt on a copy whose tail filter is the earlier 1 Mohm and 20 pF (`tests/faults/tail_filter_slow.patch`); its `tail_drift_ua` must exceed the 2 uA of supply_settled |
| `make buffer-tank` | The running tank at tt, ss and ff, whose figures the buffer bench's source holds |
| `make buffer-dco` | The buffer at tt with the running DCO in front; its duty must lie within 0.5% of the source-driven figure |
| `make buffer-broken` | The buffer bench at tt on a copy whose spine pull-up is at half width; its duty must fall outside 47 to 53% |
| `make phase-noise-plot` | The phase-noise bench at tt, plotted to `doc/phase_noise.png` (needs matplotlib) |
| `make phase-noise-broken` | The phase-noise bench at tt on a copy whose trap capacitor C2 is tiny; `cm_min_over_2f0` must move more than 10% from 1 |
| `make jitter-noisy-dco` | The model's transfer on a copy of the ss fit of a model run with the DCO's white FM 20 dB higher; `jitter_est_ps` must exceed 2 ps |
| `make crossings` | The model, drift and stress benches at four corner crossings (section 4.1), outside CI, then their table |

`.ci/run` gives the build an empty home, calls `tools/setup.sh` and
`make check`, and prints its own wall time.

## 10 Tools

The project needs these tools on the machine: ngspice 45 with XSPICE and
d_cosim, Verilator 5 with its CMake package, Icarus Verilog 13, CMake with a
C++17 compiler, FFTW3, Python 3 with NumPy, and `signoff`. The SKY130 kit is
read from `$PDK_ROOT/sky130A`.

`signoff` is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list, and CI accepts it while the design is being built.

`gondo_meas`, built from `meas/`, takes the figures from ngspice `wrdata`
files written with `wr_singlescale`, `wr_vecnames` and `numdgt=15`. Columns are
picked by name, and a second column can be subtracted for differential
signals. Its subcommands are listed below.

| Subcommand | Figure |
|---|---|
| `freq` | Frequency from the least-squares slope of rising-crossing times |
| `timeerr` | Time error of each divided edge against the nearest reference edge (positive when late), with its statistics over the last N edges and the edge from which it stays in a band |
| `spur` | Worst reference spur in dBc from exactly N reference periods, resampled, Blackman-Harris windowed and transformed with FFTW3 |
| `power` | Mean supply power, integrated over the simulator's uneven steps |

Any problem with the input (a missing file or column, a garbled row, too few
rows, time that does not increase, no crossings) stops it with a message and a
non-zero exit code.

## 11 Layout of the repository

The repository is laid out as below.

| Folder | Contents |
|---|---|
| `analog/` | Leaf blocks, the DCO assembly and the analog top |
| `rtl/` | Loop logic |
| `model/` | Loop model around the Verilated logic, the logic bench and their ctest cases |
| `benches/` | Shared simulator settings, the simulator slots (`slots.py`), the loop bench and its co-simulation wrapper, the model stage, the logic, stress, tuning, drift, carry, buffer and phase-noise benches, the corner-crossing table and the behavioural stand-in |
| `meas/` | Measurement code and its ctest cases |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design notes, the log of runs (`measurements.rst`) and the plots |
| `tests/` | Test inputs written by the project (`cases/`), the planted faults (`faults/`) and the slot test (`slots_test.py`) |
| `tools/` | Set-up script |
