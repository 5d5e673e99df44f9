#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_stage.py : block benches, loop model fit and model run
# ----------------------------------------------------------------------------
"""Model stage of the loop bench. Prints name = number figures."""

import argparse
import concurrent.futures
import math
import os
import resource
import string
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "phase_noise"))
import bank_codes  # noqa: E402
import dco_noise  # noqa: E402
import slots  # noqa: E402
from usage import bench_cpu_seconds  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
DCO_DECK = HERE / "dco_deck.sp"
SAMPLER_DECK = HERE / "sampler_deck.sp"
SAMPLER_NOISE_DECK = HERE / "sampler_noise_deck.sp"
CODE_DECK = HERE / "code_deck.sp"
MEAS = ROOT / "build" / "meas" / "gondo_meas"
MODEL = ROOT / "build" / "model" / "gondo_model"
CELL_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ----------------------------------------------------------------------------
# Loop facts
# ----------------------------------------------------------------------------
REF_PERIOD = 10e-9
F_TARGET = 1.6e9
DIVIDE_RATIO = 16
FINE_FULL = bank_codes.FINE_MAX
FINE_GRID = list(range(0, 2048, 128)) + [FINE_FULL]
BANDS = 32
DITHER_UNITS = bank_codes.DITHER_UNITS
DITHER_CENTRE = bank_codes.DITHER_CENTRE

# ----------------------------------------------------------------------------
# DCO table settings, seconds
# ----------------------------------------------------------------------------
# The deck starts from the operating point with the DCO enabled and the
# bypass closed, so the tail has settled before the kick at any corner.
KICK_AT = 1e-9
BYPASS_OPEN = 7e-9
RELEASE = 8e-9
FIRST_SEGMENT = 10e-9
# After a code step the tank level settles with a time constant of about
# 1.5 ns, and the frequency moves by up to 3 MHz on the way
SETTLE = 5e-9
BAND_MEASURE = 2.5e-9
CURVE_MEASURE = 3e-9
CODE_EDGE = 60e-12
# Fine codes of the target band's curve. Code 1023 sits just below the carry
# of bits 0 to 6 into the eighth segment.
FINE_CURVE = [0, 256, 512, 768, 1023, 1024, 1280, 1536, 1792, 2047]
DITHER_CODE = 1024
TAIL_SETTLED = 5e-3          # tail gate move over the bypass window, volts
DIVIDER_SPREAD = 20e-12

# ----------------------------------------------------------------------------
# Sampler settings
# ----------------------------------------------------------------------------
SAMPLER_STEP = 5e-12
COARSE_OFFSETS = [(-100 + 20 * k) * 1e-12 for k in range(11)]
FINE_OFFSETS = [(-10 + k) * 1e-12 for k in range(21)]
# Last sweep across the flip, for its position and the regeneration fit
META_STEP = 0.1e-12
META_STEPS = 6
CAPTURE_MARGIN = 0.2e-9      # flop setup ahead of the capturing falling edge
NOISE_DROP = 0.4             # output fall that ends integration, about |Vtp|
NOISE_POINTS = 3             # bias points across the integration window
NOISE_PER_DECADE = 20
NOISE_START = 10e3           # low end of the jitter band
NOISE_SPAN = 100             # top of the sweep, in units of 1 / integration time
DRAIN_SENSE = 1e3            # volts a drain ampere in the noise deck

# ----------------------------------------------------------------------------
# Code delay settings
# ----------------------------------------------------------------------------
CODE_BITS = [("fine", "fs0"), ("fine", "fb0"), ("dither", "du0"), ("coarse", "co4")]
# Standard cell class that drives the bank pins from the logic
DRIVER_CELL = "sky130_fd_sc_hd__buf_2"
BANK_PINS = {"coarse": bank_codes.COARSE_PINS, "fine": bank_codes.FINE_PINS,
             "dither": bank_codes.DITHER_PINS}
CODE_STEP_AT = 2e-9
# The large bits take several nanoseconds to turn off
CODE_WINDOW = 6e-9
CODE_SETTLED = 0.05          # charge share still moving in the last 1 ns


class StageError(Exception):
    pass


def fail(message):
    raise StageError(message)


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------
def write_spiceinit(run_dir):
    """One thread a run, and the kit's own compatibility settings."""
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def fill(template, run_dir, fields):
    run_dir.mkdir(parents=True, exist_ok=True)
    text = string.Template(template.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    write_spiceinit(run_dir)


def run_ngspice(run_dir, output="waves.txt"):
    result = slots.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                       cwd=run_dir, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT)
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if "error" in line.lower().replace("reltol", "")]
    if result.returncode != 0 or bad:
        fail(f"ngspice failed in {run_dir}: {bad[:5]}")
    if not (run_dir / output).exists():
        fail(f"no {output} written in {run_dir}")


def measure(arguments):
    result = subprocess.run([str(MEAS)] + arguments, capture_output=True,
                            text=True)
    if result.returncode != 0:
        fail(f"gondo_meas {' '.join(arguments[:2])}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return figures


def read_waves(path, names):
    """Columns of a wrdata file by name, time first."""
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in names if name not in header]
        if missing:
            fail(f"{path.name} lacks columns {missing}")
        picks = [header.index(name) for name in names]
        columns = {name: [] for name in ["time"] + names}
        for number, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(header):
                fail(f"{path.name} line {number} has {len(words)} fields")
            columns["time"].append(float(words[0]))
            for name, pick in zip(names, picks):
                columns[name].append(float(words[pick]))
    if len(columns["time"]) < 10:
        fail(f"{path.name} holds too few rows")
    return columns


def crossings(times, values, level, rising=True, start=-math.inf, stop=math.inf):
    """Linearly interpolated times where values cross level."""
    found = []
    for i in range(1, len(times)):
        if times[i] < start or times[i - 1] > stop:
            continue
        below, above = values[i - 1] - level, values[i] - level
        if (below < 0 <= above) if rising else (below >= 0 > above):
            found.append(times[i - 1] + (times[i] - times[i - 1])
                         * below / (below - above))
    return found


def value_at(times, values, moment):
    for i in range(1, len(times)):
        if times[i] >= moment:
            share = (moment - times[i - 1]) / (times[i] - times[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    fail(f"no sample at {moment:.3e} s")


def fit_line(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    if sxx == 0:
        fail("a line fit has no spread in x")
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


# ----------------------------------------------------------------------------
# DCO table bench
# ----------------------------------------------------------------------------
CODE_NODES = bank_codes.CODE_PINS


def wrap(items, prefix="+ ", width=12):
    return "\n".join(prefix + " ".join(items[i:i + width])
                     for i in range(0, len(items), width))


code_levels = bank_codes.code_levels


def code_sources(segments, vdd):
    """One PWL source a bank pin, changing at each segment start."""
    lines = []
    levels = [code_levels(*segment["code"]) for segment in segments]
    for index, node in enumerate(CODE_NODES):
        points = [f"0 {levels[0][index] * vdd}"]
        for before, after, segment in zip(levels, levels[1:], segments[1:]):
            if before[index] != after[index]:
                start = segment["start"]
                points.append(f"{start:.6e} {before[index] * vdd} "
                              f"{start + CODE_EDGE:.6e} {after[index] * vdd}")
        lines.append(f"v{node} {node} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def plan_segments(codes, measure):
    """Settle and measure windows for a list of (coarse, fine, dither); a
    dither point is measured twice as long."""
    segments, moment = [], FIRST_SEGMENT
    for code in codes:
        length = measure * (2 if code[2] != DITHER_CENTRE else 1)
        segments.append({"code": code, "start": moment,
                         "from": moment + SETTLE,
                         "to": moment + SETTLE + length})
        moment += SETTLE + length
    return segments


def band_codes(bands, check_bands):
    """Bands in Gray order, at both ends of the fine bank. The fine code is
    kept across each band change, so only one coarse bit moves at a time."""
    codes, low_first = [], True
    for number in range(len(bands)):
        band = bands[0] + (number ^ (number >> 1))
        fines = [0, FINE_FULL] if low_first else [FINE_FULL, 0]
        if band in check_bands:
            fines.insert(1, 1024)
        codes += [(band, fine, DITHER_CENTRE) for fine in fines]
        low_first = not low_first
    return codes


def dco_cells(top):
    codes = wrap(CODE_NODES)
    if top:
        return ("* The reference stays low, so the sampler loads the divider "
                "in precharge\n"
                "vref   ref_source  0  0\nrref   ref_source  ref_in  50\n"
                "xanalog vdd vss ref_in iref pd dco_en bypass div_rst\n"
                f"{codes}\n+ ref_clk early clk_out div_clk div_q gondo_analog\n"
                "* Logic pin loads, as in the loop deck\n"
                "cpin_ref_clk  ref_clk  0  7.4f\ncpin_div_clk  div_clk  0  2.1f\n"
                "cpin_div_q    div_q    0  2.0f\ncpin_early    early    0  2.0f")
    return ("xbias     vdd vss iref pd vbias_dco vbias_cml  bias\n"
            "xdco      vdd vss xp xn vbias_dco bypass dco_en\n"
            f"{codes}\n+ dco\n"
            "xbuffer   vdd vss xp xn vbias_cml clk clk_out  clk_buffer\n"
            "* The prescaler is the buffer's load, as in the analog top\n"
            "xprescale vdd vss clk div_rst d2 d2_bar  div2_tspc\n"
            "cw_clk    clk  vss  8f\ncw_d2     d2   vss  3f")


def dco_run(setup, run_dir, codes, top):
    """Runs one DCO deck; returns its segments and waves file."""
    segments = plan_segments(codes, CURVE_MEASURE if top else BAND_MEASURE)
    prefix = "xanalog." if top else ""
    tank = [f"v({prefix}xp)", f"v({prefix}xn)"]
    saves = tank + [f"v({prefix}xdco.xcore.gate)"]
    if top:
        saves += [f"v({prefix}{node})" for node in ("clk", "d2", "div_p", "div_n")]
    vdd = setup["vdd"]
    fields = {
        "header": setup["header"], "netlist": setup["netlist"], "root": ROOT,
        "vdd": f"{vdd}",
        "bypass_open": f"{BYPASS_OPEN:.6e}",
        "bypass_open_edge": f"{BYPASS_OPEN + 100e-12:.6e}",
        "release": f"{RELEASE:.6e}",
        "release_edge": f"{RELEASE + 100e-12:.6e}",
        "kick_node": f"{prefix}xp", "kick_at": f"{KICK_AT:.6e}",
        "code_sources": code_sources(segments, vdd),
        "cells": dco_cells(top),
        "saves": " ".join(saves),
        "stop": f"{segments[-1]['to'] + 0.1e-9:.6e}",
    }
    fill(DCO_DECK, run_dir, fields)
    run_ngspice(run_dir)
    waves = run_dir / "waves.txt"
    columns = read_waves(waves, saves[2:3])
    before = value_at(columns["time"], columns[saves[2]], BYPASS_OPEN - 2e-9)
    at_open = value_at(columns["time"], columns[saves[2]], BYPASS_OPEN)
    if abs(at_open - before) > TAIL_SETTLED:
        fail(f"tail gate still moving at the bypass opening in {run_dir.name}: "
             f"{(at_open - before) * 1e3:.1f} mV in 2 ns")
    for segment in segments:
        figures = measure(["freq", str(waves), "--signal", tank[0],
                           "--minus", tank[1], "--level", "0",
                           "--from", f"{segment['from']:.6e}",
                           "--to", f"{segment['to']:.6e}"])
        segment["freq"] = figures["freq_hz"]
        # Drift between the window's first and last two thirds, which
        # hold two periods at the lowest band
        third = (segment["to"] - segment["from"]) / 3
        parts = [measure(["freq", str(waves), "--signal", tank[0],
                          "--minus", tank[1], "--level", "0",
                          "--from", f"{low:.6e}",
                          "--to", f"{low + 2 * third:.6e}"])["freq_hz"]
                 for low in (segment["from"], segment["from"] + third)]
        segment["drift"] = parts[1] - parts[0]
    return segments, waves


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------
def latest_before(edges, moment):
    earlier = [edge for edge in edges if edge < moment]
    if not earlier:
        fail(f"no driving edge before {moment:.4e} s")
    return earlier[-1]


def divider_delays(waves, vdd, start):
    """Tank crossing to divided edge, through the buffer and both dividers,
    for every divided edge after start: [(total, buffer, prescaler,
    clock period before the launching clock edge)]."""
    names = ["v(xanalog.xp)", "v(xanalog.xn)", "v(xanalog.clk)",
             "v(xanalog.d2)", "v(xanalog.div_p)", "v(xanalog.div_n)"]
    columns = read_waves(waves, names)
    times = columns["time"]
    tank = [p - n for p, n in zip(columns[names[0]], columns[names[1]])]
    divided = [p - n for p, n in zip(columns[names[4]], columns[names[5]])]
    tank_edges = crossings(times, tank, 0.0)
    clk_edges = crossings(times, columns[names[2]], vdd / 2)
    d2_edges = crossings(times, columns[names[3]], vdd / 2)
    rows = []
    for edge in crossings(times, divided, 0.0, start=start):
        d2 = latest_before(d2_edges, edge)
        clk = latest_before(clk_edges, d2)
        crossing = latest_before(tank_edges, clk)
        earlier = [moment for moment in clk_edges if moment < clk]
        if len(earlier) < 2:
            fail(f"no clock period before the divided edge at {edge:.4e} s")
        period = (clk - earlier[-2]) / 2
        rows.append((edge - crossing, clk - crossing, d2 - clk, period))
    if len(rows) < 2:
        fail(f"only {len(rows)} divided edges in {waves.parent.name}")
    # The buffer's delay moves a few picoseconds with the tank level. A
    # wider spread means a wrong edge was taken for the chain.
    totals = [row[0] for row in rows]
    if max(totals) - min(totals) > DIVIDER_SPREAD:
        fail("divider delay spreads by "
             f"{(max(totals) - min(totals)) * 1e12:.1f} ps over the run")
    return rows


def divider_scatter(rows):
    """rms of the clock-to-divided delay about its line against the clock
    period, over the divided edges of fixed codes. The clock is the buffer's
    full-swing output, so the code acts on this delay only through the
    period, and what is left is where the solver placed each edge."""
    points = [(period, total - buffer) for total, buffer, _, period in rows]
    if len(points) < 4:
        fail(f"only {len(points)} divided edges for the divider scatter")
    slope, intercept = fit_line(points)
    square = sum((delay - intercept - slope * period) ** 2 for period, delay in points)
    return math.sqrt(square / (len(points) - 2))


# ----------------------------------------------------------------------------
# Sampler bench
# ----------------------------------------------------------------------------
GM_VECTOR = "@m.xbbpd.xinp.msky130_fd_pr__nfet_01v8[gm]"
SAMPLER_SAVES = ["v(ref_clk)", "v(div_p)", "v(div_n)", "v(early)",
                 "v(xbbpd.set_b)", "v(xbbpd.reset_b)", "v(xbbpd.xp)",
                 "v(xbbpd.xn)", GM_VECTOR]


def sampler_run(setup, run_dir, edges, stop):
    """Reference edges at given source times; one row a reference edge:
    (time error, early, resolve delay, divided edge time)."""
    vdd = setup["vdd"]
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge:.6e} 0 {edge + 100e-12:.6e} {vdd} "
                      f"{edge + 5e-9:.6e} {vdd} {edge + 5.1e-9:.6e} 0")
    fields = {"header": setup["header"], "netlist": setup["netlist"],
              "vdd": f"{vdd}", "ref_points": " ".join(points),
              "saves": " ".join(SAMPLER_SAVES),
              "max_step": f"{SAMPLER_STEP:.3e}", "stop": f"{stop:.6e}"}
    fill(SAMPLER_DECK, run_dir, fields)
    run_ngspice(run_dir)
    waves = run_dir / "waves.txt"
    path = run_dir / "time_error.csv"
    measure(["timeerr", str(waves), "--ref", "v(ref_clk)",
             "--ref-level", f"{vdd / 2}", "--div", "v(div_p)",
             "--div-minus", "v(div_n)", "--div-level", "0", "--out", str(path)])
    columns = read_waves(waves, SAMPLER_SAVES)
    times = columns["time"]
    split = [s - r for s, r in zip(columns["v(xbbpd.set_b)"],
                                   columns["v(xbbpd.reset_b)"])]
    rows = []
    with open(path) as handle:
        next(handle)
        for line in handle:
            _, t_ref, error = line.strip().split(",")
            t_ref, error = float(t_ref), float(error) * 1e-12
            early = value_at(times, columns["v(early)"], t_ref + 3e-9) > vdd / 2
            resolved = [t for t in
                        crossings(times, split, vdd / 2, True, t_ref, t_ref + 4e-9)
                        + crossings(times, split, -vdd / 2, False, t_ref, t_ref + 4e-9)]
            if not resolved:
                fail(f"the sampler did not resolve after {t_ref:.4e} s in {run_dir.name}")
            rows.append((error, early, min(resolved) - t_ref, t_ref + error))
    return rows, columns


def flip_of(rows, name, overlap=False):
    """Flip point between the early and late decisions, and the last early
    and first late time errors. With overlap, decisions that cross each
    other are allowed, and the flip is the middle of the crossing."""
    early_side = [e for e, early, *_ in rows if early]
    late_side = [e for e, early, *_ in rows if not early]
    if not early_side or not late_side:
        fail(f"the sampler did not flip in the {name} sweep")
    below, above = max(early_side), min(late_side)
    if below > above and not overlap:
        fail(f"the {name} sweep decided early above the flip: "
             f"{below * 1e12:.3f} ps against {above * 1e12:.3f} ps")
    return (below + above) / 2, below, above


def regeneration_fit(rows, flip):
    """Resolve delay = t0 - tau ln|e - flip|, least squares."""
    points = [(math.log(abs(e - flip)), delay) for e, _, delay, _ in rows
              if abs(e - flip) > 0]
    slope, intercept = fit_line(points)
    if slope >= 0:
        fail("the resolve delay does not grow towards the flip")
    return -slope, intercept


def sampler_bench(setup, base):
    """Flip point, regeneration, the sampler's load on the divided edge and
    its noise estimate."""
    vdd = setup["vdd"]
    first, _ = sampler_run(setup, base / "sampler_edges",
                           [20e-9 + k * REF_PERIOD for k in range(4)], 60e-9)
    ref_delay = first[0][3] - first[0][0] - 20e-9
    start = first[-1][3]

    def sweep(name, offsets):
        edges = [start + (k + 1) * REF_PERIOD - offset - ref_delay
                 for k, offset in enumerate(offsets)]
        rows, waves = sampler_run(setup, base / name, edges, edges[-1] + REF_PERIOD)
        if len(rows) != len(offsets):
            fail(f"{len(rows)} decisions for {len(offsets)} edges in {name}")
        return rows, waves

    # The sampler's load moves the divided edge, so a placed edge misses its
    # offset by a few picoseconds. The miss of the edges each side of the
    # flip corrects the placement of the next sweep. The first edge of a
    # sweep is a spare, because no evaluation precedes it.
    def miss_of(rows, offsets, below, above):
        misses = [row[0] - offset for row, offset in zip(rows[1:], offsets[1:])
                  if below <= row[0] <= above]
        if not misses:
            fail("no edges each side of the flip to place the next sweep")
        return sum(misses) / len(misses)

    coarse_rows, _ = sweep("sampler_coarse", COARSE_OFFSETS)
    coarse, below, above = flip_of(coarse_rows[1:], "coarse")
    miss = miss_of(coarse_rows, COARSE_OFFSETS, below, above)
    fine_offsets = [coarse - miss + offset for offset in FINE_OFFSETS]
    fine_rows, fine_waves = sweep("sampler_fine", fine_offsets)
    flip, below, above = flip_of(fine_rows[1:], "fine")
    if above - below > 3e-12:
        fail(f"the sampler flip is not sharp: {below * 1e12:.2f} to "
             f"{above * 1e12:.2f} ps")
    miss = miss_of(fine_rows, fine_offsets, below - 2e-12, above + 2e-12)
    meta_offsets = [flip - 20e-12] + [flip + step * META_STEP
                                      for step in range(-META_STEPS, META_STEPS + 1)]
    meta_rows, _ = sweep("sampler_meta", [offset - miss for offset in meta_offsets])
    # Near the flip the previous decision can tip the next one, so decisions
    # of the two sides may cross. The regeneration fit keeps clear of that.
    flip, below, above = flip_of(meta_rows[1:], "metastability", overlap=True)
    overlap = max(below - above, 0.0)

    # Regeneration from both sides of the flip
    near = [row for row in fine_rows[1:] + meta_rows[1:]
            if overlap < abs(row[0] - flip) < 6e-12]
    tau, intercept = regeneration_fit(near, flip)
    nominal = min(delay for _, _, delay, _ in coarse_rows)
    budget = REF_PERIOD / 2 - CAPTURE_MARGIN
    meta_window = math.exp((intercept - budget) / tau)

    # Load of the evaluating sampler on the divided edge. The divider runs
    # from an exact 1.6 GHz source, so any move of its edge is the load. The
    # first edge of a sweep is left out, because no evaluation precedes it
    # and it lands about 1.7 ps early.
    def shift(row):
        moved = row[3] - start
        return moved - round(moved / REF_PERIOD) * REF_PERIOD
    precharge = [shift(row) for row in coarse_rows[1:] if row[0] < -50e-12]
    evaluating = [shift(row) for row in fine_rows[1:]
                  if abs(row[0] - flip) < 2e-12]
    if not precharge or not evaluating:
        fail("the sampler sweeps left no edges to compare its load")
    load_shift = (sum(evaluating) / len(evaluating)
                  - sum(precharge) / len(precharge))

    # Noise at the decision closest to the flip, from .noise
    closest = min(fine_rows[1:], key=lambda row: abs(row[0] - flip))
    times = fine_waves["time"]
    divided = [p - n for p, n in zip(fine_waves["v(div_p)"], fine_waves["v(div_n)"])]
    window = [(t, v) for t, v in zip(times, divided)
              if abs(t - closest[3]) < 5e-12]
    if len(window) < 2:
        fail("too few samples at the divided edge for its slope")
    slope, _ = fit_line(window)
    common = [(s + r) / 2 for s, r in zip(fine_waves["v(xbbpd.set_b)"],
                                          fine_waves["v(xbbpd.reset_b)"])]
    t_ref = closest[3] - closest[0]
    fallen = crossings(times, common, vdd - NOISE_DROP, False, t_ref, t_ref + 2e-9)
    if not fallen:
        fail("the sampler outputs never left precharge")
    integration = fallen[0] - t_ref
    gains = [g for t, g in zip(times, fine_waves[GM_VECTOR])
             if t_ref <= t <= fallen[0]]
    if len(gains) < 2 or min(gains) <= 0:
        fail("no input pair gm over the integration window")
    level = (value_at(times, fine_waves["v(div_p)"], closest[3])
             + value_at(times, fine_waves["v(div_n)"], closest[3])) / 2
    noise = sampler_noise(setup, base, fine_waves, t_ref, integration, level)
    return {"flip": flip, "overlap": overlap, "tau": tau, "nominal": nominal,
            "meta_window": meta_window, "meta_delay": budget - nominal,
            "load_shift": load_shift, "noise_s": noise["volts"] / abs(slope),
            "noise_v": noise["volts"], "noise_gm": noise["gm"],
            "noise_white": noise["white"], "gm": sum(gains) / len(gains),
            "integration": integration, "slope": abs(slope)}


def read_noise(path):
    """Frequency, input-referred and output density of a noise wrdata file."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 4:
            fail(f"{path.name} line {number} has {len(words)} fields")
        frequency, inoise, _, onoise = (float(word) for word in words)
        rows.append((frequency, inoise, onoise))
    if len(rows) < 10:
        fail(f"{path.name} holds too few rows")
    return rows


def window_weight(f, integration):
    """Power response of integration over the window, sinc^2(pi f T)."""
    x = math.pi * f * integration
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def sampler_noise(setup, base, waves, t_ref, integration, level):
    """Input-referred rms voltage of one decision. At bias points across the
    integration window, .noise gives the noise current into the held pair
    drains and the pair's transconductance; their mean density over the mean
    transconductance squared is integrated through the window's sinc^2 from
    10 kHz up."""
    times = waves["time"]
    stop = NOISE_SPAN / integration
    currents, transconductances = [], []
    for point in range(NOISE_POINTS):
        moment = t_ref + (point + 0.5) / NOISE_POINTS * integration
        held = {name: value_at(times, waves[f"v(xbbpd.{name})"], moment)
                for name in ("xp", "xn", "set_b", "reset_b")}
        run_dir = base / f"sampler_noise_{point}"
        fields = {"header": setup["header"], "netlist": setup["netlist"],
                  "vdd": f"{setup['vdd']}", "common": f"{level:.6f}",
                  "ref_level": f"{value_at(times, waves['v(ref_clk)'], moment):.6f}",
                  "points": str(NOISE_PER_DECADE), "start": f"{NOISE_START:.3e}",
                  "stop": f"{stop:.3e}",
                  **{name: f"{value:.6f}" for name, value in held.items()}}
        fill(SAMPLER_NOISE_DECK, run_dir, fields)
        run_ngspice(run_dir, "noise.txt")
        rows = read_noise(run_dir / "noise.txt")
        frequency, inoise, onoise = rows[0]
        if not (inoise > 0 and onoise > 0):
            fail(f"no noise gain at {frequency:.3g} Hz in {run_dir.name}")
        transconductances.append(onoise / inoise / DRAIN_SENSE)
        currents.append([(f, (out / DRAIN_SENSE) ** 2) for f, _, out in rows])

    # Input-referred density, log-log between the .noise points
    gm = sum(transconductances) / len(transconductances)
    grid = [f for f, _ in currents[0]]
    density = [sum(c[k][1] for c in currents) / len(currents) / gm ** 2
               for k in range(len(grid))]

    def at(f):
        k = min(max(1, sum(1 for g in grid if g <= f)), len(grid) - 1)
        share = math.log(f / grid[k - 1]) / math.log(grid[k] / grid[k - 1])
        return math.exp(math.log(density[k - 1])
                        + share * math.log(density[k] / density[k - 1]))

    # The sweep's own points up to a quarter of 1 / T, where sinc^2 is
    # smooth, then a step of 1 / (50 T) through the lobes
    points = [f for f in grid if f < 0.25 / integration]
    f = points[-1]
    while f < stop:
        f = min(f + 0.02 / integration, stop)
        points.append(f)
    variance = sum((high - low) / 2 * (at(low) * window_weight(low, integration)
                                       + at(high) * window_weight(high, integration))
                   for low, high in zip(points, points[1:]))
    return {"volts": math.sqrt(variance), "gm": gm,
            "white": math.sqrt(at(1 / integration))}


# ----------------------------------------------------------------------------
# Code delay bench
# ----------------------------------------------------------------------------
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


def code_bit_run(setup, run_dir, bank, node, tank_level):
    """One bank bit on its own held tank, stepped up at CODE_STEP_AT and
    down a window later; the waves' columns."""
    vdd = setup["vdd"]
    rise = CODE_STEP_AT
    fall = rise + CODE_WINDOW
    tank = f"tank_{node}"
    drives = [f"vlogic_{node} logic_{node} 0 pwl(0 0 {rise:.6e} 0 "
              f"{rise + CODE_EDGE:.6e} {vdd} {fall:.6e} {vdd} "
              f"{fall + CODE_EDGE:.6e} 0)",
              f"xdrive_{node} logic_{node} vss vss vdd vdd {node} {DRIVER_CELL}"]
    pins = [name if name == node else "vss" for name in CODE_NODES
            if name in BANK_PINS[bank]]
    ports = [f"xp_{tank}", f"xn_{tank}"] + (["m"] if bank == "coarse" else [])
    banks = [f"v{tank}_p xp_{tank} 0 {tank_level:.4f}",
             f"v{tank}_n xn_{tank} 0 {tank_level:.4f}",
             f"x{bank}_{node} {' '.join(ports)}",
             wrap(pins), f"+ vdd vss {bank}_bank"]
    saves = [f"v({node})", f"i(v{tank}_p)"]
    fill(CODE_DECK, run_dir,
         {"header": setup["header"], "netlist": setup["netlist"],
          "vdd": f"{vdd}", "banks": "\n".join(banks),
          "driver_cell": driver_cell_text(), "drives": "\n".join(drives),
          "saves": " ".join(saves),
          "stop": f"{CODE_STEP_AT + 2 * CODE_WINDOW:.6e}"})
    run_ngspice(run_dir)
    return read_waves(run_dir / "waves.txt", saves)


def code_delay_bench(setup, run_dir, tank_level):
    """Logic edge to the half of the bank's charge move, both directions."""
    vdd = setup["vdd"]
    delays = {}

    # One short deck a bit, because the banks do not interact and an idle
    # bank still costs its share of every time step
    for bank, node in CODE_BITS:
        columns = code_bit_run(setup, Path(run_dir) / node, bank, node, tank_level)
        times = columns["time"]
        current = columns[f"i(vtank_{node}_p)"]
        rise = CODE_STEP_AT
        for edge in (rise, rise + CODE_WINDOW):
            logic = edge + CODE_EDGE / 2
            charge = [0.0]
            window = [i for i, t in enumerate(times)
                      if edge - 0.2e-9 <= t <= edge + CODE_WINDOW - 0.2e-9]
            for i, j in zip(window, window[1:]):
                charge.append(charge[-1] + (current[i] + current[j]) / 2
                              * (times[j] - times[i]))
            total = charge[-1]
            if abs(total) < 1e-16:
                fail(f"bank bit {node} moved no charge")
            # Signed, so the driver's feedthrough of the other sign is passed
            half = next(k for k, q in enumerate(charge) if q / total >= 0.5)
            low, high = charge[half - 1] / total, charge[half] / total
            moment = (times[window[half - 1]] + (0.5 - low) / (high - low)
                      * (times[window[half]] - times[window[half - 1]]))
            pin = crossings(times, columns[f"v({node})"], vdd / 2,
                            edge == rise, edge, edge + CODE_WINDOW)
            if not pin:
                fail(f"bank pin {node} did not switch")
            late = next(k for k, i in enumerate(window)
                        if times[i] >= times[window[-1]] - 1e-9)
            tail = abs(1 - charge[late] / total)
            delays[(node, edge == rise)] = (moment - logic, pin[0] - logic, tail)
    return delays


def bank_delays(code_delays):
    """(delay, bit, still moving) for each bank and direction (True: on).

    A rising pin turns its unit on. The fine keys take the later of segment
    fs0 and bit fb0 in each direction, so one pair of keys covers both kinds
    of fine unit at the slower one's pace. A coarse
    edge whose charge still moves at the end of its window is given the
    window, because the band settles for SETTLE_CYCLES before any count and
    a later moment moves no loop figure."""
    chosen = {}
    for bank, node in CODE_BITS:
        for rising in (True, False):
            delay, _, tail = code_delays[node, rising]
            moving = tail > CODE_SETTLED
            if moving and bank != "coarse":
                fail(f"bank bit {node} still moved charge at the end of its "
                     "window")
            if moving:
                delay = CODE_WINDOW
            if (bank, rising) not in chosen or delay > chosen[bank, rising][0]:
                chosen[bank, rising] = (delay, node, moving)
    return chosen


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def inverse_square(freq):
    return 1.0 / (freq * freq)


def interpolate(points, code):
    """Linear interpolation in code over sorted (code, value) points."""
    for (low, low_value), (high, high_value) in zip(points, points[1:]):
        if low <= code <= high:
            return low_value + (code - low) / (high - low) * (high_value - low_value)
    fail(f"fine code {code} lies outside the measured curve")


def target_band(ends):
    """Band whose fine range holds the target frequency nearest its middle."""
    target = inverse_square(F_TARGET)
    inside = [band for band in range(BANDS)
              if ends[band, FINE_FULL] <= F_TARGET <= ends[band, 0]]
    if not inside:
        fail(f"no band reaches {F_TARGET / 1e9:.2f} GHz at fine 0 to {FINE_FULL}")
    return min(inside, key=lambda band: abs(
        (inverse_square(ends[band, 0]) + inverse_square(ends[band, FINE_FULL])) / 2
        - target))


def fit_table(ends, checks, curve):
    """f = 1 / (2 pi sqrt(L C)) with C = C_band + k_band C_fine(code), in
    units of 1/f^2. C_fine is the target band's curve. C_band and k_band
    come from each band's two ends, which the table therefore meets. The
    checks are read from the table as the model reads it."""
    base = inverse_square(curve[0])
    fine_curve = sorted((code, inverse_square(freq) - base)
                        for code, freq in curve.items())
    fine_grid = {code: interpolate(fine_curve, code) for code in FINE_GRID}
    span = fine_grid[FINE_FULL]
    band_capacitance = {band: inverse_square(ends[band, 0]) for band in range(BANDS)}
    scale = {band: (inverse_square(ends[band, FINE_FULL])
                    - band_capacitance[band]) / span for band in range(BANDS)}
    table = {(band, code): 1 / math.sqrt(band_capacitance[band]
                                         + scale[band] * fine_grid[code])
             for band in range(BANDS) for code in FINE_GRID}

    def read(band, code):
        return interpolate([(grid, table[band, grid]) for grid in FINE_GRID], code)

    errors = [(band, code, read(band, code) - freq)
              for (band, code), freq in checks.items()]

    # The same ends with one C_fine shared by every band
    shared = []
    for band in range(BANDS):
        common = (inverse_square(ends[band, 0])
                  + inverse_square(ends[band, FINE_FULL]) - span) / 2
        shared.append(abs(1 / math.sqrt(common) - ends[band, 0]))
    return table, errors, scale, max(shared)


# ----------------------------------------------------------------------------
# Fit file
# ----------------------------------------------------------------------------
def write_fit(path, corner, command, values, table):
    width = 23
    lines = [f"# generated by benches/model/model_stage.py at corner {corner}",
             f"# command: {command}"]

    def key(name, value, comment):
        lines.append(f"{name:<{width}}= {value:<14} # {comment}")

    key("corner", corner, "process corner of the kit")
    key("fref_hz", "1e8", "reference frequency")
    key("divide_ratio", str(DIVIDE_RATIO), "DCO cycles a divided cycle")
    key("divider_delay_s", f"{values['divider_delay']:.4e}",
        "tank zero crossing to the divided edge at the sampler input")
    key("sampler_flip_s", f"{values['flip']:.4e}",
        "time error where the decision flips")
    key("sampler_noise_s", f"{values['noise_s']:.3e}",
        "from .noise at bias points of the decision, over the window's sinc^2")
    key("meta_window_s", f"{values['meta_window']:.3e}",
        "decision unresolved at the capturing edge, from the regeneration fit")
    key("meta_delay_s", f"{values['meta_delay']:.4e}",
        "resolve delay past the nominal at the window edge")
    for bank in ("coarse", "fine", "dither"):
        for rising, direction in ((True, "on"), (False, "off")):
            delay, node, moving = values["switching"][bank, rising]
            source = (f"{node} still moving, the window" if moving
                      else f"{node} turning {direction}")
            key(f"{bank}_delay_{direction}_s", f"{delay:.4e}",
                f"logic edge through {DRIVER_CELL} to half the charge, {source}")
    key("dither_unit_lsb", f"{values['dither_unit']:.4f}",
        f"at band {values['band']}, fine {DITHER_CODE}")
    noise = values["noise"]
    if noise is None:
        key("dco_white_fm_dbc_1mhz", "none", "not measured in this stage")
    else:
        where = f"band {noise['band']}, fine {noise['fine']}"
        key("dco_white_fm_dbc_1mhz", f"{dco_noise.decibels(noise['white_1mhz']):.2f}",
            f"estimate from .noise and the ISF, white sources at 1 MHz, {where}")
        key("dco_flicker_corner_hz", f"{noise['corner']:.4e}",
            "estimate, offset where up-converted low-frequency noise equals white")
    key("deterministic_jitter_s", f"{values['scatter']:.3e}",
        "divided edge scatter of the transistor deck at fixed codes, not noise")
    lines.append("# band, fine code, frequency in Hz at the dither centre")
    for band in range(BANDS):
        for code in FINE_GRID:
            lines.append(f"dco {band} {code} {table[band, code]:.9e}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------
MODEL_FIGURES = ("lock_us", "lock_us_mean", "bandwidth_mhz", "peaking_db",
                 "ref_cycles_per_s")
# Printed by the model only when the fit holds the DCO noise and edge scatter
JITTER_FIGURES = ("jitter_est_ps", "jitter_model_ps", "jitter_ref_ps",
                  "jitter_dco_white_ps", "jitter_dco_flicker_ps",
                  "jitter_sampler_ps", "jitter_dithering_ps",
                  "jitter_deterministic_ps")


def run_model(fit_path):
    figures = {}
    for subcommand in ("lock", "transfer", "speed"):
        result = subprocess.run([str(MODEL), subcommand, "--fit", str(fit_path)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            fail(f"gondo_model {subcommand}: {result.stderr.strip()[-400:]}")
        for line in result.stdout.splitlines():
            name, equals, value = line.partition("=")
            if not equals:
                continue
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                fail(f"gondo_model {subcommand} printed an unparsed line: {line}")
    for name in MODEL_FIGURES:
        if name not in figures:
            fail(f"gondo_model did not print {name}")
    return figures


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------
CHECK_BANDS = (0, 31)


def stage_setup(vdd, header, netlist, temp=None, fit_only=False):
    """Checks the stage's inputs; the setup the benches take."""
    if temp is None:
        if "SIGNOFF_TEMP" not in os.environ:
            fail("no temperature (SIGNOFF_TEMP)")
        temp = float(os.environ["SIGNOFF_TEMP"])
    needed = [MEAS] + ([] if fit_only else [MODEL])
    for path in needed:
        if not path.exists():
            fail(f"{path.relative_to(ROOT)} is missing; build it first")
    for path in (header, netlist):
        if not path or not Path(path).exists():
            fail(f"missing input {path}")
    return {"header": str(Path(header).resolve()),
            "netlist": str(Path(netlist).resolve()),
            "vdd": vdd, "temp": temp}


def measure_bands(setup, base, parts=2):
    """Every band at both ends of the fine bank, `parts` runs side by side;
    the target band and the tank level with them."""
    started = time.time()
    size = BANDS // parts
    groups = [range(first, min(first + size, BANDS)) for first in range(0, BANDS, size)]
    with concurrent.futures.ThreadPoolExecutor(len(groups)) as pool:
        jobs = [pool.submit(dco_run, setup, base / f"dco_bands_{group[0]}",
                            band_codes(group, CHECK_BANDS), False)
                for group in groups]
        results = [job.result() for job in jobs]
    segments = [s for found, _ in results for s in found]
    ends = {(s["code"][0], s["code"][1]): s["freq"] for s in segments
            if s["code"][1] in (0, FINE_FULL)}
    columns = read_waves(results[0][1], ["v(xp)"])
    running = [v for t, v in zip(columns["time"], columns["v(xp)"])
               if t > FIRST_SEGMENT]
    return {"segments": segments, "ends": ends, "band": target_band(ends),
            "tank_level": sum(running) / len(running),
            "wall": time.time() - started}


def measure_curve(setup, base, band):
    """Fine curve and dither unit in the target band on the whole top."""
    codes = ([(band, code, DITHER_CENTRE) for code in FINE_CURVE]
             + [(band, DITHER_CODE, units) for units in (0, DITHER_UNITS)])
    return dco_run(setup, base / "dco_curve", codes, True)


def start_fine(curve_segments):
    """Fine code of the target frequency on the whole top's curve, from
    1/f^2 taken as linear between the measured codes."""
    points = sorted((s["code"][1], inverse_square(s["freq"])) for s in curve_segments
                    if s["code"][2] == DITHER_CENTRE)
    target = inverse_square(F_TARGET)
    for (low, low_value), (high, high_value) in zip(points, points[1:]):
        if min(low_value, high_value) <= target <= max(low_value, high_value):
            return round(low + (target - low_value) / (high_value - low_value) * (high - low))
    fail(f"{F_TARGET / 1e9:.2f} GHz lies outside the fine curve of the target band")


def run(corner, vdd, header, netlist, run_dir, temp=None, fit_only=False,
        command=None):
    """Measures the blocks at the corner, writes the fit file and runs the
    model. Returns the figures in print order."""
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup = stage_setup(vdd, header, netlist, temp, fit_only)
    base = Path(run_dir).resolve() / "model"
    bands = measure_bands(setup, base)

    # Fine curve, dither and divider in the target band on the whole top,
    # beside the sampler and code delay benches
    def blocks():
        sampler = sampler_bench(setup, base)
        return sampler, code_delay_bench(setup, base / "code_delay", bands["tank_level"])

    # The DCO's phase noise runs beside them
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        curve_job = pool.submit(measure_curve, setup, base, bands["band"])
        blocks_job = pool.submit(blocks)
        noise_job = pool.submit(dco_phase_noise, setup, base, bands)
        curve = curve_job.result()
        sampler, code_delays = blocks_job.result()
        noise = noise_job.result()
    figures = finish(corner, setup, base, bands, curve, sampler, code_delays,
                     command, fit_only, started, before, noise)

    figures["cpu_s"] = bench_cpu_seconds()
    return figures


def dco_phase_noise(setup, base, bands):
    """Phase noise of the DCO alone in the target band, at the fine code that
    the band's two ends and the tank equation give for the target."""
    band, ends = bands["band"], bands["ends"]
    low, high = inverse_square(ends[band, 0]), inverse_square(ends[band, FINE_FULL])
    fine = round((inverse_square(F_TARGET) - low) / (high - low) * FINE_FULL)
    fine = min(max(fine, 0), FINE_FULL)
    try:
        return dco_noise.measure(setup, base / "phase_noise", band, fine, "dht",
                                 period=1 / F_TARGET, symmetric=True)
    except dco_noise.NoiseError as error:
        fail(f"DCO phase noise: {error}")


def finish(corner, setup, base, bands, curve, sampler, code_delays, command,
           fit_only, started, before, noise=None):
    """Fit file and model from the block measurements; the figures in
    print order."""
    vdd = setup["vdd"]
    band_segments, ends, band = bands["segments"], bands["ends"], bands["band"]
    bands_wall = bands["wall"]
    curve_segments, curve_waves = curve

    # The bands ran without the divider and sampler; their load moves the
    # DCO a little, read at the target band's two ends
    curve = {s["code"][1]: s["freq"] for s in curve_segments
             if s["code"][2] == DITHER_CENTRE}
    dither = {s["code"][2]: s["freq"] for s in curve_segments
              if s["code"][2] != DITHER_CENTRE}
    ratios = [curve[code] / ends[band, code] for code in (0, FINE_FULL)]
    load_ratio = sum(ratios) / 2
    ends = {key: freq * load_ratio for key, freq in ends.items()}
    checks = {(s["code"][0], s["code"][1]): s["freq"] * load_ratio
              for s in band_segments if s["code"][1] not in (0, FINE_FULL)}
    checks.update({(band, code): freq for code, freq in curve.items()
                   if code not in FINE_GRID})
    table, errors, scale, shared_error = fit_table(ends, checks, curve)

    # Fine LSB and dither unit, as capacitance
    lsb_c = (inverse_square(curve[1280]) - inverse_square(curve[768])) / 512
    unit_c = (inverse_square(dither[DITHER_UNITS]) - inverse_square(dither[0])) \
        / DITHER_UNITS
    kfine = (curve[768] - curve[1280]) / 512

    # Divider delay at lock: measured with the sampler in precharge, plus its
    # load while it evaluates
    delays = divider_delays(curve_waves, vdd, RELEASE + 3e-9)
    precharge_delay = sum(row[0] for row in delays) / len(delays)
    unsettled = [(node, rising) for (node, rising), row in code_delays.items()
                 if row[2] > CODE_SETTLED]
    switching = bank_delays(code_delays)

    values = {"divider_delay": precharge_delay + sampler["load_shift"],
              "flip": sampler["flip"], "noise_s": sampler["noise_s"],
              "meta_window": sampler["meta_window"],
              "meta_delay": sampler["meta_delay"], "switching": switching,
              "dither_unit": unit_c / lsb_c, "band": band, "noise": noise,
              "scatter": divider_scatter(delays)}
    fit_path = base / "gondo.fit"
    write_fit(fit_path, corner,
              command or "python3 benches/loop/loop_bench.py --stage model",
              values, table)

    worst = max(errors, key=lambda row: abs(row[2]))
    drifts = [abs(s["drift"]) for s in band_segments + curve_segments]
    figures = {}
    if not fit_only:
        model = run_model(fit_path)
        figures.update({name if name != "ref_cycles_per_s"
                        else "model_ref_cycles_per_s": model[name]
                        for name in MODEL_FIGURES})
        figures.update({name: model[name] for name in JITTER_FIGURES
                        if name in model})
    coarse_settled = [d[0] for key, d in code_delays.items()
                      if key[0].startswith("co") and key not in unsettled]
    if noise is not None:
        figures["fit_dco_white_fm_dbc_1mhz"] = dco_noise.decibels(noise["white_1mhz"])
        figures["fit_dco_flicker_corner_khz"] = noise["corner"] / 1e3
        figures["fit_dco_noise_cpu_s"] = noise["cpu"]
        figures["fit_dco_noise_wall_s"] = noise["wall"]
    figures.update({
        "fit_target_band": band,
        "fit_kfine_khz": kfine / 1e3,
        "fit_dither_unit_lsb": unit_c / lsb_c,
        "fit_fmin_ghz": min(ends.values()) / 1e9,
        "fit_fmax_ghz": max(ends.values()) / 1e9,
        "fit_divider_delay_ps": values["divider_delay"] * 1e12,
        "fit_divider_precharge_ps": precharge_delay * 1e12,
        "fit_sampler_load_ps": sampler["load_shift"] * 1e12,
        "fit_buffer_delay_ps": sum(r[1] for r in delays) / len(delays) * 1e12,
        "fit_prescaler_delay_ps": sum(r[2] for r in delays) / len(delays) * 1e12,
        "fit_divider_spread_ps": (max(r[0] for r in delays)
                                  - min(r[0] for r in delays)) * 1e12,
        "fit_divider_scatter_fs": values["scatter"] * 1e15,
        "fit_sampler_flip_ps": sampler["flip"] * 1e12,
        "fit_sampler_overlap_ps": sampler["overlap"] * 1e12,
        "fit_sampler_noise_fs": sampler["noise_s"] * 1e15,
        "fit_sampler_noise_uv": sampler["noise_v"] * 1e6,
        "fit_sampler_gm_ms": sampler["gm"] * 1e3,
        "fit_sampler_noise_gm_ms": sampler["noise_gm"] * 1e3,
        "fit_sampler_noise_nv": sampler["noise_white"] * 1e9,
        "fit_sampler_integration_ps": sampler["integration"] * 1e12,
        "fit_sampler_resolve_ps": sampler["nominal"] * 1e12,
        "fit_meta_tau_ps": sampler["tau"] * 1e12,
        "fit_meta_window_log10_s": math.log10(sampler["meta_window"]),
        "fit_meta_delay_ps": sampler["meta_delay"] * 1e12,
        **{f"fit_{bank}_delay_{'on' if rising else 'off'}_ps": delay * 1e12
           for (bank, rising), (delay, *_) in sorted(switching.items())},
        "fit_divider_load_khz": (load_ratio - 1) * F_TARGET / 1e3,
        "table_error_khz": abs(worst[2]) / 1e3,
        "table_shared_error_khz": shared_error / 1e3,
        "table_scale_min": min(scale.values()),
        "table_scale_max": max(scale.values()),
        "table_error_band": worst[0],
        "table_error_code": worst[1],
        "table_rms_khz": math.sqrt(sum(e * e for *_, e in errors) / len(errors)) / 1e3,
        "table_checks": len(errors),
        "table_drift_khz": max(drifts) / 1e3,
    })
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update({
        "model_stage_cpu_s": (after.ru_utime + after.ru_stime)
        - (before.ru_utime + before.ru_stime),
        "model_stage_wall_s": time.time() - started,
        "model_stage_bands_wall_s": bands_wall,
    })
    # A coarse edge whose charge still moves at the end of its window has no
    # delay figure
    if coarse_settled:
        figures["fit_coarse_delay_ps"] = max(coarse_settled) * 1e12
    for node, rising in sorted(code_delays):
        if (node, rising) in unsettled:
            continue
        edge = "rise" if rising else "fall"
        figures[f"code_delay_{node}_{edge}_ps"] = code_delays[node, rising][0] * 1e12
    figures["code_unsettled_edges"] = len(unsettled)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--fit-only", action="store_true",
                        help="stop after the fit file, without the loop model")
    args = parser.parse_args()
    for name in ("dir", "header", "netlist", "corner", "vdd", "temp"):
        if getattr(args, name) is None:
            print(f"model_stage: no --{name} (or SIGNOFF_{name.upper()})",
                  file=sys.stderr)
            sys.exit(2)
    try:
        figures = run(args.corner, float(args.vdd), args.header, args.netlist,
                      args.dir, temp=float(args.temp), fit_only=args.fit_only,
                      command="python3 benches/model/model_stage.py"
                      + (" --fit-only" if args.fit_only else ""))
    except StageError as error:
        print(f"model_stage: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float)
              else f"{name} = {value}")


if __name__ == "__main__":
    main()
