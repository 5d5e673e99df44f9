#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# carry_bench.py : fine carry steps and round-trip phase kicks
# ----------------------------------------------------------------------------
"""Carry bench. Prints name = number figures for signoff."""

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import carry_sim  # noqa: E402
from priority import yield_cpu  # noqa: E402
from usage import bench_cpu_seconds  # noqa: E402
from carry_sim import fail  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
# Band whose fine range holds 1.6 GHz near fine 1024 at each corner
BANDS = {"tt": 12, "ss": 8, "ff": 20}
FINE_LOW, FINE_HIGH = 0, carry_sim.bank_codes.FINE_MAX

# Round trips in the running DCO: a segment boundary, which toggles all 255
# LSB of the binary bits and one segment, and the largest binary carry, both
# near the preset code
ROUND_TRIPS = ((1023, 1024), (1087, 1088))

# A code step kicks the phase by an amount that follows twice the tank phase
# at which it lands, so each round trip runs at three tank phases an eighth
# of a period apart (nominal 1.6 GHz). The kick is fitted as k0 + a cos 2p +
# b sin 2p and its worst over the phase is |k0| + |a, b|.
PHASES = (0.0, 1 / 8, 1 / 4)
NOMINAL_PERIOD = 1 / 1.6e9

# Times in seconds. The frequency still creeps by about 0.05% over the
# first 40 ns as the tail settles, which the held run shares. The DCO runs
# at a quarter of the shared step (carry_sim.DCO_STEP), about 2.7 s of CPU
# a simulated ns, so the windows are kept short.
STEP_UP = 10e-9
DWELL = 12e-9                # also sets the tank phase of the step down
SETTLE = 3e-9                # time error settles to 2 fs in 3 ns after a step
AFTER = 6e-9                 # read after the step down, 8 crossings or more
TANK_WINDOW = 5e-9           # before the step up, for the bank alone
LSB_SEGMENT = 10e-9          # each end of the fine range in the last held run
LSB_SETTLE = 4e-9
BEFORE_LIMIT = 2e-15         # the runs must agree before the first step
WORKERS = 3


def up_time(phase):
    return STEP_UP + phase * NOMINAL_PERIOD


def trip_end():
    return up_time(PHASES[-1]) + DWELL + SETTLE + AFTER


def breakpoints(code, phase=None, above=None):
    """Every run holds a point at every step time of every phase, so that
    the held run and each stepped run share their breakpoints."""
    times = sorted(t for other in PHASES
                   for t in (up_time(other), up_time(other) + DWELL))

    def level(moment):
        if phase is not None and up_time(phase) <= moment < up_time(phase) + DWELL:
            return above
        return code
    return [(0.0, code)] + [(moment, level(moment)) for moment in times]


def held_steps(code, ends):
    """Held run at one code; with ends, then both ends of the fine range for
    the mean LSB in hertz."""
    end = trip_end()
    if not ends:
        return breakpoints(code), end
    return breakpoints(code) + [(end, FINE_LOW), (end + LSB_SEGMENT, FINE_HIGH)], \
        end + 2 * LSB_SEGMENT


def trip_steps(below, above, phase):
    return breakpoints(below, phase, above), trip_end()


def mean_lsb_hz(waves):
    """Mean fine LSB in hertz from both ends of the range in the held run."""
    edges = carry_sim.rising_crossings(waves)
    start = trip_end()
    low = carry_sim.frequency(edges, start + LSB_SETTLE, start + LSB_SEGMENT)
    high = carry_sim.frequency(edges, start + LSB_SEGMENT + LSB_SETTLE,
                               start + 2 * LSB_SEGMENT)
    return (low - high) / FINE_HIGH, low, high


def round_trip(held, stepped, lsb_hz, phase):
    """Time error of the stepped run against the held one: the step it
    makes, the kick left after it and the tank phase at the logic edge of
    the step up."""
    held_edges = carry_sim.rising_crossings(held)
    times, error = carry_sim.time_error(held_edges,
                                        carry_sim.rising_crossings(stepped))
    up = up_time(phase)
    down = up + DWELL
    before = np.abs(error[times < up]).max()
    if before > BEFORE_LIMIT:
        fail(f"the runs differ by {before * 1e15:.2f} fs before the step")
    dwell = (times > up + SETTLE) & (times < down)
    after = (times > down + SETTLE) & (times < down + SETTLE + AFTER)
    if dwell.sum() < 8 or after.sum() < 8:
        fail("too few tank crossings in the dwell or after the step down")
    slope, intercept = np.polyfit(times[dwell], error[dwell], 1)
    residual = error[dwell] - (slope * times[dwell] + intercept)
    final = error[after].mean()
    drift = np.polyfit(times[after], error[after], 1)[0]
    period = np.mean(np.diff(held_edges[held_edges < up][-16:]))
    last = held_edges[held_edges <= up][-1]
    # The stepped run falls behind at slope -df/f, and an up step adds
    # capacitance, so a step of +1 LSB has a positive slope. The moment of
    # each step is not read from the line: one LSB moves the phase by under
    # 0.02 fs a picosecond, so a femtosecond of intercept is tens of ns
    step_lsb = slope / period / lsb_hz
    return {"step_lsb": step_lsb, "kick": final - slope * DWELL,
            "residual": residual.std(), "after_slope_lsb": drift / period / lsb_hz,
            "tank_phase": 2 * np.pi * (up - last) / period}


def running_tank(held):
    """Tank of a held run just before the step up, and its frequency."""
    edges = carry_sim.rising_crossings(held)
    freq = carry_sim.frequency(edges, STEP_UP - TANK_WINDOW, STEP_UP)
    return carry_sim.tank_state(held, STEP_UP - TANK_WINDOW, STEP_UP, freq)


def simulate(setup, base, band):
    """Every DCO run and the bank run, at most WORKERS at once. The bank
    run needs the tank of the first held run, so it is started as soon as
    that run ends, ahead of the trips still queued. The ends of the fine
    range go to the last held run, so the first one is short."""
    first, last = ROUND_TRIPS[0][0], ROUND_TRIPS[-1][0]
    queue = []
    for below, above in ROUND_TRIPS:
        steps, stop = held_steps(below, ends=below == last)
        queue.append((("held", below), carry_sim.dco_run,
                      (setup, base / f"held_{below}", band, steps, stop)))
    for below, above in ROUND_TRIPS:
        for index, phase in enumerate(PHASES):
            steps, stop = trip_steps(below, above, phase)
            queue.append(((index, below), carry_sim.dco_run,
                          (setup, base / f"trip_{below}_{above}_{index}", band,
                           steps, stop)))

    results, running = {}, {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        while queue or running:
            while queue and len(running) < WORKERS:
                key, function, arguments = queue.pop(0)
                running[pool.submit(function, *arguments)] = key
            finished, _ = concurrent.futures.wait(
                running, return_when=concurrent.futures.FIRST_COMPLETED)
            for job in finished:
                key = running.pop(job)
                results[key] = job.result()
                if key == ("held", first):
                    results["tank"] = running_tank(results[key])
                    queue.insert(0, ("bank", carry_sim.carry_steps,
                                     (setup, base / "bank", results["tank"])))
    return results


def worst_over_phase(trips):
    """Fits k0 + a cos 2p + b sin 2p through the kicks; returns the worst
    kick over the phase and the fit's condition."""
    phases = np.array([trip["tank_phase"] for trip in trips])
    kicks = np.array([trip["kick"] for trip in trips])
    matrix = np.column_stack([np.ones_like(phases), np.cos(2 * phases),
                              np.sin(2 * phases)])
    condition = np.linalg.cond(matrix)
    if condition > 20:
        fail(f"the round trips landed at tank phases too close to fit "
             f"({np.degrees(phases).round(1)} degrees)")
    k0, a, b = np.linalg.solve(matrix, kicks)
    return abs(k0) + np.hypot(a, b), k0, np.hypot(a, b)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--band", type=int, default=None)
    args = parser.parse_args()
    yield_cpu()
    for name in ("dir", "header", "netlist", "corner", "vdd"):
        if getattr(args, name) is None:
            print(f"carry_bench: no --{name} (or SIGNOFF_{name.upper()})",
                  file=sys.stderr)
            sys.exit(2)
    band = args.band if args.band is not None else BANDS.get(args.corner)
    if band is None:
        print(f"carry_bench: no band for corner {args.corner}", file=sys.stderr)
        sys.exit(2)
    try:
        figures = run(args, band)
    except carry_sim.BenchError as error:
        print(f"carry_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float)
              else f"{name} = {value}")


def run(args, band):
    started, cpu = time.time(), carry_sim.cpu_seconds()
    base = Path(args.dir).resolve()
    for path in (args.header, args.netlist):
        if not Path(path).exists():
            fail(f"missing input {path}")
    setup = {"header": str(Path(args.header).resolve()),
             "netlist": str(Path(args.netlist).resolve()),
             "vdd": float(args.vdd)}

    # Held and stepped DCO runs, and the bank alone on the running tank
    waves = simulate(setup, base, band)
    rows, lsb_f, _, unsettled = waves["bank"]

    # Running tank from the first held run, mean LSB from the last
    tank = waves["tank"]
    freq = tank["freq"]
    lsb_hz, f_low, f_high = mean_lsb_hz(waves["held", ROUND_TRIPS[-1][0]])
    worst = max(rows, key=lambda row: abs(row["step"] - 1))
    scale = lsb_hz / freq        # phase in seconds per LSB second

    figures = {"band": band, "fine_code_freq_ghz": freq / 1e9,
               "tank_level_v": tank["level"],
               "tank_amplitude_v": tank["amplitude"],
               "tank_second_mv": tank["second"] * 1e3,
               "fmax_ghz": f_low / 1e9, "fmin_ghz": f_high / 1e9,
               "lsb_khz": lsb_hz / 1e3, "lsb_af": lsb_f * 1e18}
    for row in rows if not unsettled else []:
        figures[f"step_{row['below']}_{row['above']}_lsb"] = row["step"]
    # Capacitance-time area of each round trip against the ideal step, as
    # phase; it leaves out the kick of the charge each unit moves
    excess = [(row["up"] + row["down"]) * scale for row in rows]
    figures["bank_excess_max_ps"] = max(abs(value) for value in excess) * 1e12
    figures["worst_carry_below"] = worst["below"]

    # Round trips in the running DCO
    worst_kick, dco_steps = None, []
    for below, above in ROUND_TRIPS:
        tag = f"{below}_{above}"
        trips = [round_trip(waves["held", below], waves[index, below], lsb_hz, phase)
                 for index, phase in enumerate(PHASES)]
        for index, trip in enumerate(trips):
            figures[f"dco_kick_{tag}_{index}_ps"] = trip["kick"] * 1e12
            figures[f"dco_phase_{tag}_{index}_deg"] = np.degrees(trip["tank_phase"])
            figures[f"dco_noise_{tag}_{index}_fs"] = trip["residual"] * 1e15
        kick, mean, swing = worst_over_phase(trips)
        figures[f"dco_kick_{tag}_mean_ps"] = mean * 1e12
        figures[f"dco_kick_{tag}_swing_ps"] = swing * 1e12
        figures[f"dco_kick_{tag}_worst_ps"] = kick * 1e12
        step = np.mean([trip["step_lsb"] for trip in trips])
        figures[f"dco_step_{tag}_lsb"] = step
        dco_steps.append(abs(step - 1))
        if worst_kick is None or kick > worst_kick:
            worst_kick = kick
    figures["dco_carry_step_error_lsb"] = max(dco_steps)
    # A bank whose codes have not settled in the held run's settle time
    # prints no step error, so its row has no value and fails; the kick
    # comes from the running DCO and is printed either way
    figures["bank_unsettled_reads"] = len(unsettled)
    for reason in unsettled:
        print(f"carry_bench: {reason}; carry_step_error_lsb is not printed",
              file=sys.stderr)
    if not unsettled:
        figures["carry_step_error_lsb"] = abs(worst["step"] - 1)
    figures["carry_kick_ps"] = worst_kick * 1e12
    figures["carry_cpu_s"] = carry_sim.cpu_seconds() - cpu
    figures["carry_wall_s"] = time.time() - started
    figures["cpu_s"] = bench_cpu_seconds()
    return figures


if __name__ == "__main__":
    main()
