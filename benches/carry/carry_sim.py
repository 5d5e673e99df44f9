# ----------------------------------------------------------------------------
# carry_sim.py : decks and measurements of the fine carry benches
# ----------------------------------------------------------------------------

import math
import os
import resource
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches"))
import bank_codes  # noqa: E402
import slots  # noqa: E402

BANK_DECK = HERE / "bank_deck.sp"
DCO_DECK = HERE / "dco_deck.sp"
CELL_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER_CELL = "sky130_fd_sc_hd__buf_2"
FINE_PINS = bank_codes.FINE_PINS
LOGIC_EDGE = 60e-12

# ----------------------------------------------------------------------------
# Held-tank settings
# ----------------------------------------------------------------------------
# A code is held for SETTLE_PERIODS before its capacitance is read over
# MEASURE_PERIODS. At 100 steps a period and a reltol of 5e-4 the carry
# steps at ff read within 0.022 LSB of a run at 1e-5, 0.006 LSB rms as at
# 1e-4, for a quarter less CPU time. At 1e-3 they stray by 0.04 LSB, and
# at 50 steps a period a code no longer settles at tt.
SETTLE_PERIODS = 2           # code changes end within one period at tt and ss
MEASURE_PERIODS = 2
BANK_STEPS = 100
BANK_RELTOL = 5e-4
REPEAT_LIMIT = 0.1           # LSB, the two reads of a code around a carry
DRIFT_LIMIT = 0.2            # LSB, first against second half of a read


class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fill(template, run_dir, fields):
    run_dir.mkdir(parents=True, exist_ok=True)
    text = string.Template(template.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def run_ngspice(run_dir):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = slots.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                       cwd=run_dir, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT, env=environment)
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if "error" in line.lower().replace("reltol", "")]
    if result.returncode != 0 or bad:
        fail(f"ngspice failed in {run_dir}: {bad[:5]}")
    if not (run_dir / "waves.txt").exists():
        fail(f"no waveform written in {run_dir}")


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
    if data.shape[1] != len(header) or data.shape[0] < 10:
        fail(f"{path} holds {data.shape} values for {len(header)} columns")
    columns = {name: data[:, header.index(name)] for name in ["time"] + names}
    if np.any(np.diff(columns["time"]) <= 0):
        fail(f"time does not increase in {path}")
    return columns


def driver_cell_text():
    """The driver cell's subcircuit, copied from the kit's library."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    path = Path(kit) / "sky130A" / CELL_LIBRARY
    if not path.exists():
        fail(f"no cell library at {path}")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.lower().startswith(f".subckt {DRIVER_CELL} "):
            inside = True
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                return "\n".join(lines)
    fail(f"{DRIVER_CELL} is not in {path.name}")


def wrap(items, prefix="+ ", width=12):
    return "\n".join(prefix + " ".join(items[i:i + width])
                     for i in range(0, len(items), width))


def fine_drives(steps, vdd, stop):
    """Logic sources through the driver cell for each fine pin. steps are
    (time, fine code); every pin gets a point at every step time, so runs
    with other codes keep the same breakpoints."""
    levels = [bank_codes.fine_levels(code) for _, code in steps]
    lines = []
    for index, pin in enumerate(FINE_PINS):
        points = [f"0 {levels[0][index] * vdd}"]
        for (moment, _), before, after in zip(steps[1:], levels, levels[1:]):
            points.append(f"{moment - LOGIC_EDGE / 2:.6e} {before[index] * vdd} "
                          f"{moment + LOGIC_EDGE / 2:.6e} {after[index] * vdd}")
        points.append(f"{stop:.6e} {levels[-1][index] * vdd}")
        lines.append(f"vlogic_{pin} logic_{pin} 0 pwl({' '.join(points)})")
        lines.append(f"xdrive_{pin} logic_{pin} vss vss vdd vdd {pin} "
                     f"{DRIVER_CELL}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Carries
# ----------------------------------------------------------------------------
def carries():
    """(code below, code above, label) for every binary carry inside the
    first segment and every segment boundary."""
    found = [((1 << k) - 1, 1 << k, f"b{k}") for k in range(1, 7)]
    found += [(bank_codes.SEGMENT_LSB * k - 1, bank_codes.SEGMENT_LSB * k, f"s{k - 1}")
              for k in range(1, bank_codes.FINE_SEGMENTS + 1)]
    return found


# ----------------------------------------------------------------------------
# Bank on a held tank
# ----------------------------------------------------------------------------
def demodulate(times, current, freq, amplitude):
    """Running integral of the capacitance seen by the fundamental:
    2 / (A w) times the integral of i cos(w t), exact for a current linear
    between time points. For a steady capacitance C it reads C t at every
    half period."""
    omega = 2 * math.pi * freq
    t0, t1 = times[:-1], times[1:]
    i0 = current[:-1]
    slope = np.diff(current) / np.diff(times)
    value = (lambda t, i: i * np.sin(omega * t) / omega
             + slope * np.cos(omega * t) / omega ** 2)
    pieces = value(t1, i0 + slope * (t1 - t0)) - value(t0, i0)
    return np.concatenate(([0.0], np.cumsum(pieces))) * 2 / (amplitude * omega)


def bank_plan(codes, period):
    """Segments of held codes; the measure window is a whole number of
    periods and starts and ends on a half period."""
    segments, moment = [], 0.0
    for index, code in enumerate(codes):
        settle = SETTLE_PERIODS * (2 if index == 0 else 1)
        start = moment
        moment += settle * period
        segments.append({"code": code, "start": start, "from": moment,
                         "to": moment + MEASURE_PERIODS * period})
        moment += MEASURE_PERIODS * period
    return segments, moment


def bank_run(setup, run_dir, tank, codes):
    """Holds each code on the tank; returns the segments with their
    capacitance a side (F) and the running integral for transitions."""
    period = 1 / tank["freq"]
    segments, last = bank_plan(codes, period)
    stop = last + period
    steps = [(0.0, segments[0]["code"])] + [(s["start"], s["code"])
                                            for s in segments[1:]]
    vdd = setup["vdd"]
    saves = ["i(vxp)", "i(vxn)"]
    fill(BANK_DECK, run_dir, {
        "header": setup["header"], "netlist": setup["netlist"],
        "vdd": f"{vdd}", "level": f"{tank['level']:.6f}",
        "amplitude": f"{tank['amplitude']:.6f}", "freq": f"{tank['freq']:.6e}",
        "second": f"{tank.get('second', 0.0):.6f}",
        "second_freq": f"{2 * tank['freq']:.6e}",
        "second_phase": f"{tank.get('second_phase', 0.0):.3f}",
        "driver_cell": driver_cell_text(),
        "drives": fine_drives(steps, vdd, stop),
        "pins": wrap(FINE_PINS),
        "saves": " ".join(saves),
        "stop": f"{stop:.6e}",
        "max_step": f"{period / BANK_STEPS:.6e}",
        "reltol": f"{BANK_RELTOL:g}"})
    run_ngspice(run_dir)
    waves = read_waves(run_dir / "waves.txt", saves)
    times = waves["time"]
    # Current delivered into each side; the common part cancels
    differential = (waves["i(vxn)"] - waves["i(vxp)"]) / 2
    charge = demodulate(times, differential, tank["freq"], tank["amplitude"])

    def integral_at(moment):
        return np.interp(moment, times, charge)

    for segment in segments:
        low, high = segment["from"], segment["to"]
        middle = (low + high) / 2
        segment["cap"] = (integral_at(high) - integral_at(low)) / (high - low)
        segment["halves"] = ((integral_at(middle) - integral_at(low)) / (middle - low),
                             (integral_at(high) - integral_at(middle)) / (high - middle))
    return segments, integral_at


def transition_excess(before, after, integral_at):
    """Capacitance time area of a code change against an instant step at
    the logic edge, F s. Positive means more capacitance than the step."""
    low, high, edge = before["from"], after["to"], after["start"]
    area = integral_at(high) - integral_at(low)
    return area - before["cap"] * (edge - low) - after["cap"] * (high - edge)


def carry_sequence():
    """Codes for the held-tank run: each carry as below, above, below, then
    both ends of the bank for the mean LSB."""
    codes = []
    for below, above, _ in carries():
        codes += [below, above, below]
    return codes + [0, bank_codes.FINE_MAX]


def carry_steps(setup, run_dir, tank):
    """Every carry's step and the up and down excess, in LSB and LSB s."""
    codes = carry_sequence()
    segments, integral_at = bank_run(setup, run_dir, tank, codes)
    ends = {s["code"]: s["cap"] for s in segments[-2:]}
    lsb = (ends[bank_codes.FINE_MAX] - ends[0]) / bank_codes.FINE_MAX
    if lsb <= 0:
        fail(f"the bank's mean LSB is {lsb:.3e} F")
    # A code that still moves over its read, or reads apart before and
    # after its carry, has not settled in SETTLE_PERIODS; its step is then
    # no figure, and the caller says so instead of printing one
    unsettled = []
    for segment in segments:
        drift = abs(segment["halves"][1] - segment["halves"][0]) / lsb
        if drift > DRIFT_LIMIT:
            unsettled.append(f"code {segment['code']} still moves by "
                             f"{drift:.3f} LSB over its read")
    rows = []
    for index, (below, above, label) in enumerate(carries()):
        first, middle, last = segments[3 * index:3 * index + 3]
        repeat = abs(last["cap"] - first["cap"]) / lsb
        if repeat > REPEAT_LIMIT:
            unsettled.append(f"code {below} reads {repeat:.3f} LSB apart "
                             "before and after its carry")
        below_cap = (first["cap"] + last["cap"]) / 2
        rows.append({
            "below": below, "above": above, "label": label,
            "step": (middle["cap"] - below_cap) / lsb,
            "repeat": repeat,
            "up": transition_excess(first, middle, integral_at) / lsb,
            "down": transition_excess(middle, last, integral_at) / lsb})
    return rows, lsb, ends, unsettled


def bit_sequence():
    """Each binary bit and the first segment on alone from code 0."""
    codes = [0]
    for index in range(bank_codes.FINE_BINARY_BITS):
        codes += [1 << index, 0]
    return codes + [bank_codes.SEGMENT_LSB, 0]


# ----------------------------------------------------------------------------
# Running DCO
# ----------------------------------------------------------------------------
KICK_AT = 1e-9
DCO_STEP = 12.5e-12 / 4


def static_sources(band, vdd):
    """Coarse and dither pins held at the band and the dither centre."""
    levels = dict(zip(bank_codes.COARSE_PINS, bank_codes.coarse_levels(band)))
    levels.update(zip(bank_codes.DITHER_PINS,
                      bank_codes.dither_levels(bank_codes.DITHER_CENTRE)))
    return "\n".join(f"v{pin} {pin} 0 {level * vdd}" for pin, level in levels.items())


def dco_run(setup, run_dir, band, steps, stop):
    """Runs the DCO with the fine code stepping at the given (time, code);
    returns the tank waves."""
    vdd = setup["vdd"]
    saves = ["v(xp)", "v(xn)"]
    fill(DCO_DECK, run_dir, {
        "header": setup["header"], "netlist": setup["netlist"], "root": ROOT,
        "vdd": f"{vdd}", "kick_at": f"{KICK_AT:.6e}",
        "driver_cell": driver_cell_text(),
        "code_sources": static_sources(band, vdd) + "\n"
        + fine_drives(steps, vdd, stop),
        "code_nodes": wrap(bank_codes.CODE_PINS),
        "saves": " ".join(saves), "stop": f"{stop:.6e}",
        "max_step": f"{DCO_STEP:.6e}"})
    run_ngspice(run_dir)
    return read_waves(run_dir / "waves.txt", saves)


def rising_crossings(waves):
    """Rising zero crossings of the differential tank voltage."""
    times = waves["time"]
    values = waves["v(xp)"] - waves["v(xn)"]
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    share = -values[index] / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def frequency(edges, low, high):
    """Frequency from a line through the crossings inside a window."""
    inside = edges[(edges >= low) & (edges <= high)]
    if len(inside) < 8:
        fail(f"only {len(inside)} tank crossings in {low * 1e9:.1f} to "
             f"{high * 1e9:.1f} ns")
    slope, _ = np.polyfit(np.arange(len(inside)), inside, 1)
    return 1 / slope


def tank_state(waves, low, high, freq):
    """Common mode, fundamental amplitude a side and the common mode's second
    harmonic, with its phase against the fundamental, over whole periods."""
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
    second = 2 * np.mean((common - common.mean()) * np.exp(-2j * omega * grid))
    # sin(w t + p) has the phasor -j exp(j p)
    phase_first = np.angle(first * 1j)
    phase_second = np.angle(second * 1j) - 2 * phase_first
    return {"level": float(common.mean()), "amplitude": float(abs(first)),
            "freq": freq, "second": float(abs(second)),
            "second_phase": float(math.degrees(phase_second) % 360)}


def time_error(reference, stepped):
    """Crossing by crossing time of the stepped run against the held one."""
    count = min(len(reference), len(stepped))
    if count < 20:
        fail("too few tank crossings to compare two runs")
    return reference[:count], stepped[:count] - reference[:count]


# ----------------------------------------------------------------------------
# Sample draw
# ----------------------------------------------------------------------------
DRAW_DECK = """* bank operating point with every fine bit on
.include {header}
.include {netlist}
vdd   vdd  0  {vdd}
vss   vss  0  0
vxp   xp   0  {level}
vxn   xn   0  {level}
{pins}
xfine xp xn
{nodes}
+ vdd vss fine_bank
.control
op
{prints}
.endc
.end
"""


def thresholds(setup, run_dir, devices, level):
    """Threshold voltages of kit devices inside the bank at full scale; a
    mismatch sample shows its own draw in them."""
    vectors = [f"@m.{name}.msky130_fd_pr__nfet_01v8[vth]" for name in devices]
    pins = "\n".join(f"v{pin} {pin} 0 {setup['vdd']}" for pin in FINE_PINS)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text(DRAW_DECK.format(
        header=setup["header"], netlist=setup["netlist"], vdd=setup["vdd"],
        level=level, pins=pins, nodes=wrap(FINE_PINS),
        prints="\n".join(f"print {vector}" for vector in vectors)))
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = slots.run(["ngspice", "-b", "deck.sp"], cwd=run_dir,
                       capture_output=True, text=True)
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().lower() in vectors:
            found[name.strip().lower()] = float(value)
    missing = [vector for vector in vectors if vector not in found]
    if result.returncode != 0 or missing:
        fail(f"no threshold read for {missing} in {run_dir}")
    return [found[vector] for vector in vectors]
