#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tank_bench.py : running tank figures that the buffer bench's source copies
# ----------------------------------------------------------------------------
"""Tank bench. Prints name = number figures for signoff."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import buffer_sim as sim  # noqa: E402

TANK_DECK = HERE / "tank_deck.sp"
AC_DECK = HERE / "tank_ac_deck.sp"

# ----------------------------------------------------------------------------
# Bench settings, seconds
# ----------------------------------------------------------------------------
KICK_AT = 1e-9
STOP = 120e-9
WINDOW = 20e-9               # each of the last two windows
SETTLED = 0.005              # amplitude change between the two windows
AC_SPAN = (1.3e9, 2.0e9)
AC_POINTS = 1401             # 0.5 MHz apart


def tank_waves(setup, run_dir, band):
    sim.fill(TANK_DECK, run_dir, {
        "header": setup["header"], "netlist": setup["netlist"],
        "root": sim.ROOT, "vdd": f"{setup['vdd']}",
        "kick_at": f"{KICK_AT:.6e}", "stop": f"{STOP:.6e}",
        "code_sources": sim.code_sources(band, setup["vdd"]),
        "code_nodes": sim.wrap(sim.CODE_PINS)})
    sim.run_ngspice(run_dir)
    return sim.read_waves(run_dir / "waves.txt", ["v(xp)", "v(xn)"])


def tank_impedance(setup, run_dir, band, level):
    """Peak differential impedance of the tank and banks without the pair."""
    sim.fill(AC_DECK, run_dir, {
        "header": setup["header"], "netlist": setup["netlist"],
        "vdd": f"{setup['vdd']}", "level": f"{level:.6f}",
        "code_sources": sim.code_sources(band, setup["vdd"]),
        "points": AC_POINTS, "f_low": f"{AC_SPAN[0]:.6e}",
        "f_high": f"{AC_SPAN[1]:.6e}"})
    sim.run_ngspice(run_dir, "impedance.txt")
    data = np.loadtxt(run_dir / "impedance.txt", skiprows=1, ndmin=2)
    if data.shape[0] != AC_POINTS or data.shape[1] < 3:
        sim.fail(f"impedance.txt holds {data.shape} values")
    magnitude = np.hypot(data[:, 1], data[:, 2])
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1):
        sim.fail("the tank's resonance lies outside the swept span")
    return float(data[peak, 1]), float(data[peak, 0])


def main():
    parser = argparse.ArgumentParser()
    sim.add_setup_arguments(parser)
    args = parser.parse_args()
    sim.yield_cpu()
    started = time.time()
    try:
        setup = sim.setup_from(args)
        band = sim.BANDS[setup["corner"]]
        waves = tank_waves(setup, setup["dir"] / "tank", band)
        edges = sim.tank_crossings(waves)
        late = STOP - WINDOW
        freq = sim.tank_frequency(edges, late, STOP)
        before = sim.tank_state(waves, late - WINDOW, late, freq)
        state = sim.tank_state(waves, late, STOP, freq)
        change = abs(state["amplitude"] / before["amplitude"] - 1)
        if change > SETTLED:
            sim.fail(f"the tank amplitude still moves by {change:.2%} "
                     "between the last two windows")
        rp, peak_freq = tank_impedance(setup, setup["dir"] / "ac", band,
                                       state["level"])
    except sim.BenchError as error:
        print(f"tank_bench: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"band = {band}")
    print(f"tank_freq_ghz = {freq / 1e9:.5f}")
    print(f"tank_level_v = {state['level']:.4f}")
    print(f"tank_amplitude_v = {state['amplitude']:.4f}")
    print(f"tank_amplitude_change_pct = {change * 100:.3f}")
    print(f"tank_second_mv = {state['second'] * 1e3:.3f}")
    print(f"tank_second_phase_deg = {state['second_phase']:.1f}")
    print(f"tank_third_mv = {state['third'] * 1e3:.3f}")
    print(f"tank_third_phase_deg = {state['third_phase']:.1f}")
    print(f"tank_rp_ohm = {rp:.1f}")
    print(f"tank_rp_peak_ghz = {peak_freq / 1e9:.4f}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {sim.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
