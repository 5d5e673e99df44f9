#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drift_bench.py : DCO frequency drift at fixed codes after the bypass opens
# ----------------------------------------------------------------------------
"""Drift bench. Prints name = number figures for signoff.

Run from the project root with the SIGNOFF_* variables set, or by hand with
--dir, --header and --netlist.
"""

import argparse
import importlib.util
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import bank_codes  # noqa: E402
from priority import yield_cpu  # noqa: E402
import slots  # noqa: E402
DECK = ROOT / "benches" / "drift" / "drift_deck.sp"
MODEL_STAGE = ROOT / "benches" / "model" / "model_stage.py"

# ----------------------------------------------------------------------------
# Bench settings, seconds
# ----------------------------------------------------------------------------
F_TARGET = 1.6e9
FINE = 1024
DITHER = bank_codes.DITHER_CENTRE
COARSE_BITS = bank_codes.COARSE_BITS
BANDS = 1 << COARSE_BITS
KICK_AT = 1e-9
# The band is the one nearest F_TARGET at FINE with the bypass closed. It is
# predicted from bands read in one short run, and the drift run's frequency
# before the opening then confirms it against the neighbour on the target's
# side. The short run only ever switches coarse bits on. A bit switched off
# leaves its switch nodes to recover through their dividers for up to 180 ns,
# and a band read soon after reads low by up to 3 MHz.
BAND_START = 40e-9           # first read, within 0.7 MHz of settled
PREDICTION_ERROR = 1.5e6     # a sixth of a band step or less
NEIGHBOUR_FROM = 100e-9      # neighbour read, settled to 0.1 MHz
NEIGHBOUR_TO = 150e-9
# Through the band search and the counts the bypass stays closed for
# microseconds before RESTART. From the kick the frequency settles with about
# 35 ns at tt and 42 ns at ss, so the bypass opens at 500 ns, and
# closed_drift_lsb_per_us, fitted over the last 100 ns before the opening,
# shows what is left.
BYPASS_OPEN = 500e-9
BYPASS_EDGE = 100e-12
TRACK_DELAY = 20e-9          # tracking meets the DCO two cycles after RESTART
SPAN = 2e-6
# 100 reference cycles, the window of the loop's lock clauses
WINDOW = 1e-6
WINDOW_STEP = 50e-9
# The LSB comes from one 128-LSB segment step at the end of the span, which
# averages the binary bits' carry errors out of the figure.
LSB_STEP = bank_codes.SEGMENT_LSB
STEP_SETTLE = 20e-9
STEP_MEASURE = 70e-9         # 112 cycles, enough for a 100-crossing fit
EDGE_WINDOW = 100e-9         # frequency either side of the bypass opening
SWING_MIN = 0.2              # peak differential swing of a running DCO, volts
RESIDUAL_MAX = 50e-15        # rms about a window's quadratic fit
MEAS_AGREEMENT = 1e3         # gondo_meas against the bench's own fit, Hz
LSB_RANGE = (5e3, 100e3)


class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


def load_model_stage():
    if not MODEL_STAGE.exists():
        fail(f"{MODEL_STAGE.relative_to(ROOT)} is missing")
    spec = importlib.util.spec_from_file_location("model_stage", MODEL_STAGE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def code_nodes():
    pins = bank_codes.CODE_PINS
    return "\n".join("+ " + " ".join(pins[i:i + 12])
                     for i in range(0, len(pins), 12))


def run_deck(stage, args, run_dir, segments, bypass_open, stop):
    fields = {
        "header": args.header, "netlist": args.netlist, "root": ROOT,
        "vdd": f"{args.vdd}",
        "bypass_open": f"{bypass_open:.6e}",
        "bypass_open_edge": f"{bypass_open + BYPASS_EDGE:.6e}",
        "kick_at": f"{KICK_AT:.6e}",
        "code_sources": stage.code_sources(segments, args.vdd),
        "code_nodes": code_nodes(),
        "saves": "v(xp) v(xn)",
        "stop": f"{stop:.6e}",
    }
    before = child_cpu()
    stage.fill(DECK, run_dir, fields)
    stage.run_ngspice(run_dir)
    return run_dir / "waves.txt", child_cpu() - before


# ----------------------------------------------------------------------------
# Waves and fits
# ----------------------------------------------------------------------------
def read_tank(path):
    with open(path) as handle:
        header = handle.readline().split()
    for name in ("time", "v(xp)", "v(xn)"):
        if name not in header:
            fail(f"{path.name} lacks column {name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path.name} does not parse: {error}")
    if data.shape[1] != len(header) or data.shape[0] < 1000:
        fail(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path.name} holds values that are not finite")
    time_axis = data[:, header.index("time")]
    if np.any(np.diff(time_axis) <= 0):
        fail(f"time does not increase in {path.name}")
    return time_axis, data[:, header.index("v(xp)")] - data[:, header.index("v(xn)")]


def rising_crossings(time_axis, values):
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    share = -values[index] / (values[index + 1] - values[index])
    return time_axis[index] + share * (time_axis[index + 1] - time_axis[index])


def fit_window(crossings, start, stop):
    """Quadratic fit of crossing time against cycle count. Returns the
    frequency at the window's centre, its slope in Hz/s and the rms residual."""
    times = crossings[(crossings >= start) & (crossings < stop)]
    if len(times) < 100:
        fail(f"only {len(times)} crossings from {start * 1e9:.1f} to "
             f"{stop * 1e9:.1f} ns")
    cycles = np.arange(len(times)) - (len(times) - 1) / 2
    offset = times.mean()
    curve = np.polyfit(cycles, times - offset, 2)
    frequency = 1 / curve[1]
    slope = -2 * curve[0] * frequency ** 3
    residual = np.std(times - offset - np.polyval(curve, cycles))
    return frequency, slope, residual


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------
def measure_bands(stage, args, run_dir, codes, first_from, first_to):
    """Frequency of each code in one run with the bypass closed. The first
    code holds from the start and is read from first_from to first_to, then
    each code settles for the model stage's SETTLE before its read."""
    segments, moment = [], 0.0
    for code in codes:
        begin = first_from if not segments else moment + stage.SETTLE
        end = first_to if not segments else begin + stage.BAND_MEASURE
        segments.append({"code": code, "start": moment, "from": begin,
                         "to": end})
        moment = end
    stop = moment + 0.1e-9
    waves, cpu = run_deck(stage, args, run_dir, segments, 2 * stop, stop)
    freqs = [stage.measure(
        ["freq", str(waves), "--signal", "v(xp)", "--minus", "v(xn)",
         "--level", "0", "--from", f"{segment['from']:.6e}",
         "--to", f"{segment['to']:.6e}"])["freq_hz"] for segment in segments]
    return freqs, cpu


def predict_bands(stage, args, base):
    """Every band's frequency at FINE from bands 0, 1, 3, 7, 15 and 31, with
    1/f^2 linear in the band number between them, as the tank equation and
    the binary-weighted bank give."""
    measured = [(1 << count) - 1 for count in range(COARSE_BITS + 1)]
    freqs, cpu = measure_bands(stage, args, base / "bands",
                               [(band, FINE, DITHER) for band in measured],
                               BAND_START, BAND_START + stage.BAND_MEASURE)
    levels = [stage.inverse_square(freq) for freq in freqs]
    predicted = {band: 1 / np.sqrt(np.interp(band, measured, levels))
                 for band in range(BANDS)}
    band = min(predicted, key=lambda number: abs(predicted[number] - F_TARGET))
    return band, predicted, cpu


def confirm_band(stage, args, base, band, band_freq, predicted):
    """Checks that no neighbour lies nearer the target than the band's own
    measured frequency. The neighbour on the target's side is taken from the
    prediction where the prediction met the band and leaves a clear margin,
    and is measured otherwise."""
    neighbour = band + 1 if band_freq > F_TARGET else band - 1
    figures = {"band_predicted_ghz": predicted[band] / 1e9,
               "neighbour": neighbour, "neighbour_freq_ghz": 0.0,
               "neighbour_measured": 0, "neighbour_cpu_s": 0.0}
    if not 0 <= neighbour < BANDS:
        figures["neighbour"] = -1
        return figures
    distance = abs(band_freq - F_TARGET)
    neighbour_freq = predicted[neighbour]
    clear = (abs(band_freq - predicted[band]) <= PREDICTION_ERROR
             and abs(neighbour_freq - F_TARGET) - distance > PREDICTION_ERROR)
    if not clear:
        freqs, cpu = measure_bands(stage, args, base / "neighbour",
                                   [(neighbour, FINE, DITHER)],
                                   NEIGHBOUR_FROM, NEIGHBOUR_TO)
        neighbour_freq = freqs[0]
        figures.update(neighbour_measured=1, neighbour_cpu_s=cpu)
        if abs(neighbour_freq - F_TARGET) < distance:
            fail(f"band {neighbour} at {neighbour_freq / 1e9:.5f} GHz lies "
                 f"nearer {F_TARGET / 1e9:.2f} GHz than band {band} at "
                 f"{band_freq / 1e9:.5f} GHz, which the prediction chose")
    figures["neighbour_freq_ghz"] = neighbour_freq / 1e9
    return figures


# ----------------------------------------------------------------------------
# Drift run
# ----------------------------------------------------------------------------
def drift_run(stage, args, base, band):
    measure_from = BYPASS_OPEN + TRACK_DELAY
    step_at = measure_from + SPAN
    stop = step_at + STEP_SETTLE + STEP_MEASURE + 0.1e-9
    segments = [{"code": (band, FINE, DITHER), "start": 0.0},
                {"code": (band, FINE + LSB_STEP, DITHER), "start": step_at}]
    waves, cpu = run_deck(stage, args, base / "drift", segments, BYPASS_OPEN, stop)
    time_axis, tank = read_tank(waves)
    if time_axis[-1] < stop - 1e-9:
        fail(f"the run ended at {time_axis[-1] * 1e9:.1f} ns")
    running = time_axis >= measure_from
    if np.max(np.abs(tank[running])) < SWING_MIN:
        fail("the DCO is not running in the measured span")
    crossings = rising_crossings(time_axis, tank)

    # sliding windows over the span
    windows = []
    start = measure_from
    while start + WINDOW <= step_at + 1e-15:
        windows.append((start,) + fit_window(crossings, start, start + WINDOW))
        start += WINDOW_STEP
    worst = max(windows, key=lambda row: abs(row[2]))

    # LSB from the segment step
    before = fit_window(crossings, step_at - STEP_MEASURE, step_at)[0]
    after_from = step_at + STEP_SETTLE
    after = fit_window(crossings, after_from, after_from + STEP_MEASURE)[0]
    lsb = (before - after) / LSB_STEP
    if not LSB_RANGE[0] <= lsb <= LSB_RANGE[1]:
        fail(f"fine LSB of {lsb / 1e3:.2f} kHz from the segment step is "
             "outside the expected range")

    # cross-check of the span's mean frequency with the project's tool
    span_freq = stage.measure(
        ["freq", str(waves), "--signal", "v(xp)", "--minus", "v(xn)",
         "--level", "0", "--from", f"{measure_from:.6e}",
         "--to", f"{step_at:.6e}"])["freq_hz"]
    times = crossings[(crossings >= measure_from) & (crossings < step_at)]
    own_freq = 1 / np.polyfit(np.arange(len(times)), times, 1)[0]
    if abs(span_freq - own_freq) > MEAS_AGREEMENT:
        fail(f"gondo_meas gives {span_freq:.1f} Hz against {own_freq:.1f} Hz")

    first = fit_window(crossings, measure_from, measure_from + EDGE_WINDOW)[0]
    last = fit_window(crossings, step_at - EDGE_WINDOW, step_at)[0]
    closed, closed_slope, _ = fit_window(crossings, BYPASS_OPEN - EDGE_WINDOW,
                                         BYPASS_OPEN)
    residual = max(row[3] for row in windows)
    if residual > RESIDUAL_MAX:
        fail(f"crossings scatter by {residual * 1e15:.1f} fs rms about a "
             "window's fit")
    to_lsb_per_us = 1e-6 / lsb
    return {
        "band_freq_ghz": closed / 1e9,
        "freq_ghz": span_freq / 1e9,
        "fine_lsb_khz": lsb / 1e3,
        "drift_lsb_per_us": abs(worst[2]) * to_lsb_per_us,
        "drift_worst_signed_lsb_per_us": worst[2] * to_lsb_per_us,
        "drift_worst_from_ns": (worst[0] - BYPASS_OPEN) * 1e9,
        "drift_first_lsb_per_us": windows[0][2] * to_lsb_per_us,
        "drift_last_lsb_per_us": windows[-1][2] * to_lsb_per_us,
        "drift_windows": len(windows),
        "drift_total_khz": (last - first) / 1e3,
        "open_step_khz": (first - closed) / 1e3,
        "closed_drift_lsb_per_us": closed_slope * to_lsb_per_us,
        "fit_residual_fs": residual * 1e15,
        "drift_cpu_s": cpu,
        "cpu_s_per_ns": cpu / (stop * 1e9),
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float,
                        default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args()
    yield_cpu()
    slots.set_level(slots.LONG)
    started = time.time()
    try:
        for name in ("dir", "header", "netlist"):
            if not getattr(args, name):
                fail(f"no --{name} (SIGNOFF_{name.upper()})")
        base = Path(args.dir).resolve()
        args.header = str(Path(args.header).resolve())
        args.netlist = str(Path(args.netlist).resolve())
        for path in (args.header, args.netlist, DECK):
            if not Path(path).exists():
                fail(f"{path} is missing")
        stage = load_model_stage()
    except BenchError as error:
        print(f"drift_bench: {error}", file=sys.stderr)
        sys.exit(1)

    try:
        if not stage.MEAS.exists():
            fail(f"{stage.MEAS.relative_to(ROOT)} is missing; build it first")
        band, predicted, band_cpu = predict_bands(stage, args, base)
        figures = {"band": band}
        figures.update(drift_run(stage, args, base, band))
        figures.update(confirm_band(stage, args, base, band,
                                    figures["band_freq_ghz"] * 1e9, predicted))
    except (BenchError, stage.StageError) as error:
        print(f"drift_bench: {error}", file=sys.stderr)
        sys.exit(1)
    figures["band_cpu_s"] = band_cpu
    figures["cpu_s"] = band_cpu + figures["drift_cpu_s"] + figures["neighbour_cpu_s"]
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float)
              else f"{name} = {value}")


if __name__ == "__main__":
    main()
