# ----------------------------------------------------------------------------
# buffer_sim.py : decks and measurements of the buffer benches
# ----------------------------------------------------------------------------

import math
import os
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import bank_codes  # noqa: E402
import slots  # noqa: E402
from priority import yield_cpu  # noqa: E402,F401
from usage import bench_cpu_seconds  # noqa: E402,F401

CODE_PINS = bank_codes.CODE_PINS
FINE = 1024

# Band nearest 1.6 GHz at fine 1024 with the dither centred, as the drift
# bench's band scan finds it at each corner
BANDS = {"tt": 13, "ss": 7, "ff": 20}


class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
def add_setup_arguments(parser):
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))


def setup_from(args):
    for name in ("dir", "header", "netlist", "vdd", "corner"):
        if not getattr(args, name):
            fail(f"no --{name} (or SIGNOFF_{name.upper()})")
    for path in (args.header, args.netlist):
        if not Path(path).exists():
            fail(f"missing input {path}")
    if args.corner not in BANDS:
        fail(f"no band recorded for corner {args.corner}")
    return {"dir": Path(args.dir).resolve(),
            "header": str(Path(args.header).resolve()),
            "netlist": str(Path(args.netlist).resolve()),
            "vdd": float(args.vdd), "corner": args.corner}


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------
def fill(template, run_dir, fields):
    run_dir.mkdir(parents=True, exist_ok=True)
    text = string.Template(template.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def run_ngspice(run_dir, output="waves.txt"):
    result = slots.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                       cwd=run_dir, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if "error" in line.lower().replace("reltol", "")]
    if result.returncode != 0 or bad:
        fail(f"ngspice failed in {run_dir}: {bad[:5]}")
    if not (run_dir / output).exists():
        fail(f"no {output} written in {run_dir}")
    return log


def read_waves(path, names):
    """Columns of a wrdata file by name, time first, as arrays."""
    with open(path) as handle:
        header = handle.readline().split()
    missing = [name for name in ["time"] + names if name not in header]
    if missing:
        fail(f"{path} lacks columns {missing}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path} does not parse: {error}")
    if data.shape[1] != len(header) or data.shape[0] < 100:
        fail(f"{path} holds {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds values that are not finite")
    columns = {name: data[:, header.index(name)] for name in ["time"] + names}
    if np.any(np.diff(columns["time"]) <= 0):
        fail(f"time does not increase in {path}")
    return columns


def wrap(items, prefix="+ ", width=12):
    return "\n".join(prefix + " ".join(items[i:i + width])
                     for i in range(0, len(items), width))


def code_sources(band, vdd):
    """Bank pins held at the band, fine 1024 and the dither centre."""
    levels = bank_codes.code_voltages(band, FINE, bank_codes.DITHER_CENTRE, vdd)
    return "\n".join(f"v{pin} {pin} 0 {level}" for pin, level in levels.items())


# ----------------------------------------------------------------------------
# Tank waves
# ----------------------------------------------------------------------------
def crossings(times, values, level, rising):
    """Linearly interpolated times where values cross level."""
    shifted = values - level
    if rising:
        index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        index = np.nonzero((shifted[:-1] >= 0) & (shifted[1:] < 0))[0]
    share = -shifted[index] / (shifted[index + 1] - shifted[index])
    return times[index] + share * (times[index + 1] - times[index])


def tank_crossings(waves):
    return crossings(waves["time"], waves["v(xp)"] - waves["v(xn)"], 0.0, True)


def tank_frequency(edges, low, high):
    """Frequency from a line through the crossings inside a window."""
    inside = edges[(edges >= low) & (edges <= high)]
    if len(inside) < 8:
        fail(f"only {len(inside)} tank crossings in {low * 1e9:.1f} to "
             f"{high * 1e9:.1f} ns")
    slope, _ = np.polyfit(np.arange(len(inside)), inside, 1)
    return 1 / slope


def tank_state(waves, low, high, freq):
    """Common mode, fundamental amplitude a side, and the differential third
    harmonic a side and the common mode's second harmonic with their phases
    against the fundamental, over whole periods."""
    times = waves["time"]
    periods = math.floor((high - low) * freq)
    if periods < 2:
        fail("the tank window holds under two periods")
    grid = np.linspace(low, low + periods / freq, 64 * periods, endpoint=False)
    positive = np.interp(grid, times, waves["v(xp)"])
    negative = np.interp(grid, times, waves["v(xn)"])
    half = (positive - negative) / 2
    common = (positive + negative) / 2
    omega = 2 * math.pi * freq
    first = 2 * np.mean(half * np.exp(-1j * omega * grid))
    third = 2 * np.mean(half * np.exp(-3j * omega * grid))
    second = 2 * np.mean((common - common.mean()) * np.exp(-2j * omega * grid))
    # sin(w t + p) has the phasor -j exp(j p)
    phase_first = np.angle(first * 1j)
    phase_second = np.angle(second * 1j) - 2 * phase_first
    phase_third = np.angle(third * 1j) - 3 * phase_first
    return {"level": float(common.mean()), "amplitude": float(abs(first)),
            "third": float(abs(third)),
            "third_phase": float(math.degrees(phase_third) % 360),
            "second": float(abs(second)),
            "second_phase": float(math.degrees(phase_second) % 360)}


# ----------------------------------------------------------------------------
# Clock waves
# ----------------------------------------------------------------------------
def duty(times, values, vdd, low, high):
    """Share of whole cycles spent above vdd/2 between the first and last
    rising crossings inside the window, and the cycle count."""
    rises = crossings(times, values, vdd / 2, True)
    falls = crossings(times, values, vdd / 2, False)
    rises = rises[(rises >= low) & (rises <= high)]
    if len(rises) < 3:
        fail(f"only {len(rises)} rising edges in {low * 1e9:.1f} to "
             f"{high * 1e9:.1f} ns")
    high_time = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            fail(f"{len(inside)} falling edges in the cycle from "
                 f"{start * 1e9:.3f} ns")
        high_time += inside[0] - start
    return 100 * high_time / (rises[-1] - rises[0]), len(rises) - 1


def edge_times(times, values, vdd, low, high):
    """Mean 10 to 90% rise and 90 to 10% fall times inside the window."""
    inside = (times >= low) & (times <= high)
    times, values = times[inside], values[inside]
    rise_low = crossings(times, values, 0.1 * vdd, True)
    rise_high = crossings(times, values, 0.9 * vdd, True)
    fall_high = crossings(times, values, 0.9 * vdd, False)
    fall_low = crossings(times, values, 0.1 * vdd, False)
    rises = [later - start for start in rise_low
             for later in rise_high[rise_high > start][:1]]
    falls = [later - start for start in fall_high
             for later in fall_low[fall_low > start][:1]]
    if len(rises) < 2 or len(falls) < 2:
        fail("too few full-swing edges for rise and fall times")
    return float(np.mean(rises)), float(np.mean(falls))


def mean_over(times, values, low, high):
    """Time average of a waveform over a window (trapezoidal)."""
    inside = (times >= low) & (times <= high)
    if np.count_nonzero(inside) < 10:
        fail("too few samples for a mean")
    return float(np.trapezoid(values[inside], times[inside])
                 / (times[inside][-1] - times[inside][0]))
