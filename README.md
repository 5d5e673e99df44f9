# GONDO

GONDO is the fabric clock IP of a network-on-chip switch die on SKY130. It is a
bang-bang digital PLL that multiplies a 100 MHz reference by 16 to 1.6 GHz. The
oscillator is an LC DCO whose tank is double-harmonic tuned: the tuning
capacitance of each side returns to a common node m, and a second coil L2 from
m to ground, with C2 across it, shorts the tail's second harmonic at the same
capacitance that sets the fundamental, so the short tracks the band. L2 with C2
opens at the third harmonic. A StrongARM sampler compares the reference with
the divided clock once a cycle, and the logic closes a proportional-integral
loop on a segmented MOS-capacitor fine bank, with its fraction and
proportional step passed through a first-order sigma-delta to a unary dither
bank.

## 1 Block diagram

```
ref_in --> [refbuf] --ref_clk--+---------------------------> [logic, 100 MHz] --> coarse[4:0] fine[10:0] dither[31:0]
                               |                                  ^                         |
                               v                                  | early                   v
                            [bbpd] <--div_p/div_n--+              |             [coarse, fine and dither banks]
                               +-------------------|--------------+                         |
                                                   |                                        v
[bias] --vbias_dco--> [dco_core] --xp/xn-- [L1, L2, C2, Cfix tank] --> [clk_buffer] --+--> clk_out (1 pF spine)
   ^ iref 20 uA                                                                       +--> [div2_tspc] --> [div_static /8]
```

Each leaf block is one hand-written SPICE subcircuit in `analog/`, with the
reason for each size beside the device. `analog/dco.sp` and
`analog/gondo_analog.sp` are the levels above the leaves. The logic is
synthesisable SystemVerilog in `rtl/`.

## 2 Loop bench

The bench `loop` (`benches/loop/loop_bench.py`) runs the analog top on
transistors around the logic, which ngspice runs through d_cosim after
Verilator has compiled it. The shared include `benches/dco_sim.inc` sets the
integration method, the 12.5 ps maximum step (50 a DCO cycle) and the
tolerances of every deck that runs the DCO. The bench works in three steps.

1. Two open-loop runs of the same top netlist hold for 20 reference cycles,
   one at fine code n with the dither bank at its centre and one with a
   dither unit more. The drift of the time error in each gives its frequency,
   and the point of zero drift is the preset, kept to 12 fraction bits. Its
   fraction is delivered by that same dither unit. If the zero lies outside
   the pair, one more pair is run where it points. The proportional step is
   set to 9.5 kHz from the measured unit, and the integral step to 1/256 of
   it.
2. Beside them, the divider, reference buffer and sampler run alone while the
   reference edge is swept past the divided edge, which gives the time error
   at which the sampler's decision flips.
3. The closed run repeats the preset runs until one cycle into the hold.
   The reference then takes a phase step that puts the divided edge 10 ps
   later than that flip point, and the loop tracks for 300 reference cycles.

The loop counts as locked (`locked` = 1) when the sequencer stayed in
tracking, the time error stayed within 1 ps of its mean over the last 100
cycles, the integral word moved by 1 LSB or less over those cycles, and the
preset was within half an LSB of the code the loop holds. In this bench the DCO
enable, the filter bypass and the divider reset come from the bench at fixed
times, so that the DCO phase does not follow the reference. The full
sequencer takes them over together with the band search.

## 3 Results

The table below gives every figure measured so far, with the run that made
it. Only the transistor loop at the typical corner has been run. The full
300-cycle runs of commit cc5a0d8 did not lock, because the closed run started
hundreds of picoseconds from the intended phase and the preset was 0.7 LSB off
(design notes 1.8 and 1.9). The mended bench of commit 8a4a543 has been run
with 120 tracking cycles only: its loop acquired the sampler's flip point by
cycle 88 and held it within about 0.5 ps to cycle 118, but the last 100
cycles still hold the acquisition, so that run reports 0. A full 300-cycle run
of that commit has not been completed. Figures from the loop bench are from
the schematic, because no layout exists yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Closed loop locked at tt, transistors (`locked`) | 0, not locked | 1 | `signoff run signoff/gondo.toml`, bench loop, tt, commit cc5a0d8 |
| Supply power in tracking, transistors (`power_mw`) | 25.86 mW | 40 mW at most | same run |
| Reference spur at clk_out, transistors (`spur_dbc`) | -74.8 dBc | -40 dBc at most | same run |
| Open-loop preset error (`preset_error_lsb`) | 0.72 LSB (from a loop that never balanced, so an estimate) | 0.5 LSB at most | same run |
| Fine LSB at the preset (`fine_lsb_khz`) | 27.1 kHz | 20 to 40 kHz (plan) | same run |
| Sampler flip point after the reference edge (`sampler_flip_ps`) | 39.2 ps | none | same run |
| Time error at closure, from its final mean (`start_error_ps`) | 66.6 ps | 10 ps intended | same run |
| Loop bench wall time, preset pair and closed run | 13.1 min and 73.7 min | 30 min of CPU (plan) | same run |
| Mended bench, 120 tracking cycles: preset error (`preset_error_lsb`) | 0.11 LSB | 0.5 LSB at most | `loop_bench.py --track-cycles 120` at tt, commit 8a4a543 |
| Mended bench: start error and lock point (`start_error_ps`, `static_offset_ps`) | -5.5 ps from the final mean, lock at 37.1 ps after the reference | 10 ps intended | same run |
| Mended bench: power and spur (`power_mw`, `spur_dbc`) | 25.82 mW, -74.5 dBc | 40 mW, -40 dBc | same run |
| Mended bench: wall time of the preset pair and of the 120-cycle closed run | 13.7 min and 38.8 min | none | same run |
| Device count of the analog top (`devices`) | 425 | none | `make timing` (bench timing, tt), working tree between commits cc5a0d8 and 048a63d, DCO start at 45 ns |
| CPU a DCO cycle, whole analog top (`cpu_s_per_dco_cycle`) | 0.76 s, with two other loop runs on the machine | none | same run |
| Behavioural loop locked (`locked`) | 1 | none | `make behavioural`, final commit |
| Behavioural start error and settling (`start_error_ps`, `settle_cycles`) | 9.9 ps, 128 cycles | none | same run |
| Behavioural time error in lock (`te_rms_ps`, `te_peak_ps`) | 0.09 ps rms, 0.21 ps peak | 1 ps peak | same run |
| CI wall time (`.ci/run`, 8 cores) | 87.5 min | 120 min limit, 30 min aim | `.ci/run` on a fresh clone of commit cc5a0d8 |

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints.

## 4 Use

Two commands serve from a fresh clone:

| Command | What it does |
|---|---|
| `make` | Builds the measurement code and the logic for co-simulation, then runs the closed loop at tt and prints its figures |
| `make check` | What CI runs: builds everything, runs ctest, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make behavioural` | Closes the loop around the same logic with the phase-domain stand-in for the analog top |
| `make timing` | Runs the analog top open loop for 20 reference cycles at tt and prints its device count and CPU time a DCO cycle |

`.ci/run` installs the Debian packages it needs (cmake, g++, make, python3,
libfftw3-dev) and calls `make check`.

## 5 Tools

The project needs these tools on the machine: ngspice 45 with XSPICE and
d_cosim, Verilator, CMake with a C++17 compiler, FFTW3, Python 3, and
`signoff`. The SKY130 kit is read from `$PDK_ROOT/sky130A`.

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

## 6 Layout of the repository

The repository is laid out as below.

| Folder | Contents |
|---|---|
| `analog/` | Leaf blocks, the DCO assembly and the analog top |
| `rtl/` | Loop logic |
| `benches/` | Shared simulator settings, the loop bench, its co-simulation wrapper and the behavioural stand-in |
| `meas/` | Measurement code and its ctest cases |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review and design notes |
| `tests/` | Test inputs written by the project (`cases/`) |
