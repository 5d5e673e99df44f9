#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_bench.py : model stage, open-loop preset, closed loop on transistors
# ----------------------------------------------------------------------------
"""Loop bench. Prints name = number figures for signoff.

Run from the project root with the SIGNOFF_* variables set, or by hand with
--dir, --header and --netlist.
"""

import argparse
import concurrent.futures
import importlib.util
import math
import os
import resource
import string
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "loop" / "loop_deck.sp"
MODEL_STAGE = ROOT / "benches" / "model" / "model_stage.py"
MEAS = ROOT / "build" / "meas" / "gondo_meas"
COSIM = ROOT / "build" / "cosim" / "loop_cosim.so"
MODEL = ROOT / "build" / "model" / "gondo_model"

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
REF_PERIOD    = 10e-9
F_TARGET      = 1.6e9
FRAC_ONE      = 4096          # integral word LSB in fraction counts
BETA          = 9.5e3         # tracking proportional step, Hz
BIAS_CYCLES   = 13
START_CYCLES  = 50            # reset value, used for run estimates only
PRESET_HOLD   = 16            # open-loop cycles fitted in each preset run
PRESET_SKIP   = 20e-9         # divider restart settling before the fit
PRESET_ROUNDS = 3
WIDE_STEP     = 32            # fine codes between the first pair's runs
CLOSED_HOLD   = 2             # open-loop cycles before tracking
TRACK_CYCLES  = 230           # about 115 to settle from 10 ps, then LAST judged
START_ERROR   = 10e-12        # divided edge later than the flip point at closure
LAST          = 100           # cycles judged for lock
MODEL_STEP_CYCLES = 1000      # the model's step runs 200 cycles at least
TIMING_CYCLES = 20
TIMING_CODES  = (16, 1024)    # register reset values
BEHAVIOURAL_CODES = (20, 316) # 1.6 GHz in the phase-domain stand-in

# Lock clauses over the last LAST cycles
TE_BAND       = 1e-12         # about the mean
WORD_MOVE     = 1.0           # integral word, LSB
PRESET_BAND   = 0.5           # preset against the code held, LSB
FLIP_BAND     = 2e-12         # mean against the sampler flip point
DRIFT_LIMIT   = 0.002e-12     # fitted drift, s a cycle

# CPU seconds a simulated nanosecond of the whole loop deck at tt, from the
# preset runs with the machine shared, for the progress estimates. The step
# count is set by the 12.5 ps maximum step whether or not the DCO runs, so
# the cost follows simulated time.
CPU_PER_NS    = 1.2

# sky130_fd_sc_hd__buf_2 driving a bank input, from the tt Liberty tables
# (slope of the 20-80% transition against load, and the unloaded edge). The
# resistor gives the output resistance and the bridge edge the intrinsic one.
DRIVER_OHMS   = 2500
DRIVER_EDGE   = 30e-12

# Kick into xp once the tail gate is within KICK_BAND of the mirror diode,
# on the next tick of a KICK_TICK grid
KICK_BAND     = 150e-3
KICK_TICK     = 1e-9
KICK_CURRENT  = 1e-3
KICK_WIDTH    = 200e-12

# Register map and sequencer states
CONTROL, COARSE, FINE, FRACTION, GAIN = 0, 1, 2, 3, 4
BIAS_REGISTER, HOLD_REGISTER, STATUS = 7, 9, 14
RUN, STORED_GAIN, BAND_OVERRIDE, FINE_OVERRIDE, TRACK_ONLY = 1, 2, 4, 8, 16
START_STATE, HOLD_STATE, TRACK_STATE = 2, 7, 9
SETTLE_FIELD = 30 << 8        # reset values of the fields that share
NORM_FIELD = 1 << 12          # the COARSE and FINE registers
SLIP_SEEN = 1 << 11
LOCKED_FLAG = 1 << 7

# Logic outputs in d_cosim bit order
CODE_NODES = ([f"co{i}" for i in range(5)] + [f"fb{i}" for i in range(11)]
              + [f"du{i}" for i in range(32)])
CONTROL_NODES = ["pd", "dco_en", "bypass", "div_rst"]
DRIVEN_NODES = CODE_NODES + CONTROL_NODES
REGISTER_NODES = (["reg_write"] + [f"reg_address{k}" for k in range(4)]
                  + [f"reg_data{k}" for k in range(16)])
INPUT_NODES = ["ref_d", "rst_d", "early_d", "div_clk_d", "div_q_d"] + REGISTER_NODES
TRACE_WIDTHS = (27, 25)


def fail(message):
    print(f"loop_bench: {message}", file=sys.stderr)
    sys.exit(1)


def progress(message):
    print(f"loop_bench: {message}", file=sys.stderr, flush=True)


def wrap(items, prefix="+ ", width=12):
    return "\n".join(prefix + " ".join(items[i:i + width])
                     for i in range(0, len(items), width))


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def register_writes(coarse, preset_word, hold, kp):
    """Register writes in order: (address, data)."""
    fine, fraction = divmod(preset_word, FRAC_ONE)
    control = RUN | STORED_GAIN | BAND_OVERRIDE | FINE_OVERRIDE | TRACK_ONLY
    return [
        (COARSE, SETTLE_FIELD | coarse),
        (FINE, NORM_FIELD | fine),
        (FRACTION, fraction),
        (GAIN, kp),
        (BIAS_REGISTER, BIAS_CYCLES),
        (HOLD_REGISTER, hold),
        (CONTROL, control),
    ]


def reference_edges(stop, step_cycle=None, shift=0.0):
    """Start times of the reference's rising edges. From step_cycle on, the
    edges are later by shift, a phase step applied once the DCO runs."""
    edges, cycle = [], 0
    while cycle * REF_PERIOD < stop + REF_PERIOD:
        late = shift if step_cycle is not None and cycle >= step_cycle else 0.0
        edges.append(cycle * REF_PERIOD + late)
        cycle += 1
    return edges


def pwl_points(edges, high, low, rise, width):
    """PWL points of a pulse train: low, then high for width from each edge."""
    points = [] if edges and edges[0] <= 0 else [f"0 {low}"]
    for edge in edges:
        points.append(f"{edge:.6e} {low} {edge + rise:.6e} {high} "
                      f"{edge + width:.6e} {high} {edge + width + rise:.6e} {low}")
    return "\n+ ".join(points)


def register_source(path, writes, edges):
    """d_source file: write strobe, address and data change between edges.
    The address is left on STATUS so that the read port carries it."""
    first = 2
    lines = ["* register port, written at the middle of each reference cycle"]
    lines.append("0.0 " + " ".join(["0s"] * len(REGISTER_NODES)))
    for number, (address, data) in enumerate(writes + [(STATUS, None)]):
        moment = edges[first + number] + REF_PERIOD / 2
        bits = {"reg_write": int(data is not None)}
        bits.update({f"reg_address{k}": (address >> k) & 1 for k in range(4)})
        bits.update({f"reg_data{k}": ((data or 0) >> k) & 1 for k in range(16)})
        states = [f"{bits[node]}s" for node in REGISTER_NODES]
        lines.append(f"{moment:.6e} " + " ".join(states))
    path.write_text("\n".join(lines) + "\n")


def schedule(writes):
    """Estimated reference cycles of the DCO start and of the hold's start."""
    dco_start = 2 + len(writes) + 1 + BIAS_CYCLES
    return dco_start, dco_start + START_CYCLES + 2


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def cosim_ports(kind):
    """Port names and widths in the order the d_cosim shim takes them."""
    ports = []
    header = COSIM.parent / "_obj_dir" / f"{kind}.h"
    if not header.exists():
        fail(f"{header.relative_to(ROOT)} is missing; run make first")
    for line in header.read_text().splitlines():
        if line.startswith("VL_DATA("):
            _, name, msb, lsb = line[len("VL_DATA("):].rstrip(")").split(",")
            ports.append((name, int(msb), int(lsb)))
    if not ports:
        fail(f"no ports in {header.name}")
    return ports


def output_node(port, bit):
    if port.startswith("codes_"):
        index = 28 * int(port[-1]) + bit
        if index < len(DRIVEN_NODES):
            return f"logic_{DRIVEN_NODES[index]}"
        return f"logic_flag{index}"
    if port.startswith("trace_"):
        return f"trace{port[-1]}_{bit}"
    fail(f"unknown logic output {port}")


def trace_nodes():
    return [f"trace{k}_{bit}" for k, width in enumerate(TRACE_WIDTHS)
            for bit in range(width)]


def kick_lines(half):
    """Start kick, armed by the tail gate as the tail current comes up."""
    gate = "v(xanalog.xdco.xcore.gate)"
    diode = "v(xanalog.vbias_dco)"
    return f"""\
* The simulator has no noise, so the symmetric pair is kicked once. A kick at
* dco_en rings down in about 2 ns, long before the tail conducts, and a kick
* after the tail has settled comes after the pair has started from numerical
* residue. The kick is armed as the tail gate comes within {KICK_BAND * 1e3:.0f} mV of the
* mirror diode, shortly before the pair reaches its start-up gain.
btail tail_near 0 v = (v(dco_en) > {half} && {gate} - {diode} < {KICK_BAND}) ? 1 : 0
akick_sense [tail_near] [tail_near_d] kick_sense
.model kick_sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
akick_high kick_high kick_pullup
.model kick_pullup d_pullup
akick_low kick_low kick_pulldown
.model kick_pulldown d_pulldown
akick_ready kick_high tail_near_d kick_low kick_low kick_ready kick_ready_bar kick_latch
.model kick_latch d_dff clk_delay=1p set_delay=1p reset_delay=1p
* The bridge sees the threshold one time step late at most, so the kick fires
* on a tick of a fixed grid to keep its time off the step sequence
aticks [kick_tick] kick_ticks
.model kick_ticks d_source input_file="kick_ticks.txt"
akick_armed kick_ready kick_tick kick_low kick_low kick_armed kick_armed_bar kick_latch
akick_width kick_armed kick_end kick_width
.model kick_width d_buffer rise_delay={KICK_WIDTH:.3e} fall_delay=1p
akick_pulse [kick_armed ~kick_end] kick_on kick_and
.model kick_and d_and rise_delay=1p fall_delay=1p
akick_bridge [kick_on] [kick_level] kick_bridge
.model kick_bridge dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
gkick 0 xanalog.xp kick_level 0 {KICK_CURRENT}"""


def kick_ticks(path, stop):
    lines = ["* kick grid"]
    for k in range(1, int(stop / KICK_TICK) + 2):
        lines.append(f"{(k - 0.5) * KICK_TICK:.6e} 1s")
        lines.append(f"{k * KICK_TICK:.6e} 0s")
    path.write_text("\n".join(lines) + "\n")


def write_deck(run_dir, args, edges, stop):
    vdd = args.vdd
    half = vdd / 2
    logic_outputs = [output_node(name, bit)
                     for name, msb, lsb in cosim_ports("outputs")
                     for bit in range(msb, lsb - 1, -1)]
    (name, msb, lsb), = cosim_ports("inputs")
    if msb - lsb + 1 != len(INPUT_NODES):
        fail(f"the logic takes {msb - lsb + 1} input bits, the deck drives "
             f"{len(INPUT_NODES)}")
    logic_inputs = [INPUT_NODES[bit] for bit in range(msb, lsb - 1, -1)]
    if args.behavioural:
        cells = f".include {ROOT}/benches/behavioural/analog_behavioural.sp"
        top = "analog_behavioural"
        # The stand-in's sampler holds from each reference edge's middle
        kick = ("vwindow ref_window 0 pwl("
                + pwl_points([e + 50e-12 for e in edges], 0, 1, 1e-12, 5e-9) + ")")
        traced = trace_nodes()
    else:
        cells = (f".include {args.netlist}\n"
                 f".include {ROOT}/analog/dco.sp\n"
                 f".include {ROOT}/analog/gondo_analog.sp")
        top = "gondo_analog"
        kick = kick_lines(half)
        kick_ticks(run_dir / "kick_ticks.txt", stop)
        traced = trace_nodes() + ["kick_on"]
    resistors = [f"rdrive_{node} drive_{node} {node} {DRIVER_OHMS}"
                 for node in DRIVEN_NODES]
    fields = {
        "header": f".include {args.header}" if args.header else "",
        "cells": cells,
        "root": ROOT,
        "vdd": f"{vdd}",
        "half": f"{half}",
        "ref_points": pwl_points(edges, args.vdd, 0, 100e-12, 4.9e-9),
        "code_nodes": wrap(CODE_NODES),
        "top": top,
        "kick": kick,
        "logic_outputs": " ".join(logic_outputs),
        "logic_inputs": " ".join(logic_inputs),
        "register_nodes": " ".join(REGISTER_NODES),
        "trace_nodes": " ".join(traced),
        "cosim": COSIM,
        "bridged_digital": " ".join(f"logic_{node}" for node in DRIVEN_NODES),
        "bridged_drive": " ".join(f"drive_{node}" for node in DRIVEN_NODES),
        "driver_edge": f"{DRIVER_EDGE:.3e}",
        "driver_resistors": "\n".join(resistors),
        "stop": f"{stop:.6e}",
    }
    text = string.Template(DECK.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    write_spiceinit(run_dir)


def write_spiceinit(run_dir):
    """One thread a run, and the kit's own compatibility settings."""
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


# ----------------------------------------------------------------------------
# Runs and measurements
# ----------------------------------------------------------------------------
def run_ngspice(run_dir, stop):
    """One ngspice run of the loop deck, announced with its expected time."""
    expected = stop * 1e9 * CPU_PER_NS / 60
    progress(f"start {run_dir.name}, about {expected:.0f} min")
    wall = time.time()
    result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                            cwd=run_dir, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT)
    wall = time.time() - wall
    progress(f"end {run_dir.name} after {wall / 60:.1f} min")
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in log.lower().replace("reltol", ""):
        bad = [line for line in log.splitlines() if "error" in line.lower()]
        fail(f"ngspice failed in {run_dir}: {bad[:5]}")
    if not (run_dir / "waves.txt").exists():
        fail(f"no waveform written in {run_dir}")
    return wall


def measure(arguments):
    result = subprocess.run([str(MEAS)] + arguments, capture_output=True,
                            text=True)
    if result.returncode != 0:
        fail(f"gondo_meas {' '.join(arguments[:2])}: {result.stderr.strip()}")
    return parse_figures(result.stdout, "gondo_meas")


def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            fail(f"{source} printed an unparsed line: {line!r}")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            fail(f"{source} printed an unparsed line: {line!r}")
    return figures


def read_time_errors(path):
    rows = []
    with open(path) as handle:
        next(handle)
        for line in handle:
            index, t_ref, error = line.strip().split(",")
            rows.append((int(index), float(t_ref), float(error) * 1e-12))
    return rows


def read_vcd(path):
    """Value changes of one-bit nodes: {name: [(time, value), ...]}."""
    if not path.exists():
        fail(f"{path.name} was not written")
    scale, names, changes, now = 1.0, {}, {}, 0.0
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    tokens = path.read_text().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "$timescale":
            text = ""
            index += 1
            while tokens[index] != "$end":
                text += tokens[index]
                index += 1
            number = text.rstrip("munpfs") or "1"
            scale = float(number) * units[text[len(number):]]
        elif token == "$var":
            code, name = tokens[index + 3], tokens[index + 4]
            names[code] = name
            changes[name] = []
            index += 5
        elif token.startswith("#"):
            now = float(token[1:]) * scale
        elif token[0] in "01xzXZ" and token[1:] in names:
            value = 1 if token[0] == "1" else 0
            changes[names[token[1:]]].append((now, value))
        index += 1
    return changes


def value_at(changes, moment):
    value = 0
    for when, level in changes:
        if when > moment:
            break
        value = level
    return value


def read_trace(run_dir, edges, stop):
    """Logic state 3 ns after each reference edge, one dict a cycle."""
    changes = read_vcd(run_dir / "trace.vcd")
    missing = [node for node in trace_nodes() if node not in changes]
    if missing:
        fail(f"trace nodes missing from the VCD: {missing[:3]}")
    rows = []
    cycle = 1
    while cycle < len(edges) and edges[cycle] + 3e-9 < stop:
        moment = edges[cycle] + 3e-9
        words = []
        for k, width in enumerate(TRACE_WIDTHS):
            bits = [value_at(changes[f"trace{k}_{bit}"], moment)
                    for bit in range(width)]
            words.append(sum(bit << n for n, bit in enumerate(bits)))
        rows.append({"cycle": cycle, "state": words[0] & 0xf,
                     "word": words[0] >> 4, "gear": words[1] & 0x3,
                     "early": (words[1] >> 2) & 1,
                     "units": (words[1] >> 3) & 0x3f,
                     "status": words[1] >> 9})
        cycle += 1
    if not rows:
        fail("empty logic trace")
    return rows, changes.get("kick_on", [])


def state_cycle(trace, state):
    """First reference edge after which the sequencer is in state."""
    for row in trace:
        if row["state"] == state:
            return row["cycle"]
    fail(f"the sequencer never reached state {state}")


def time_errors(run_dir, vdd, start, stop):
    path = run_dir / "time_error.csv"
    measure(["timeerr", str(run_dir / "waves.txt"),
             "--ref", "v(ref_clk)", "--ref-level", f"{vdd / 2}",
             "--div", "v(xanalog.div_p)", "--div-minus", "v(xanalog.div_n)",
             "--div-level", "0", "--from", f"{start:.6e}", "--to", f"{stop:.6e}",
             "--out", str(path)])
    return read_time_errors(path)


def cycle_currents(path, starts):
    """Mean of i(vdd) over each reference cycle from the given starts."""
    with open(path) as handle:
        names = handle.readline().split()
        if "i(vdd)" not in names:
            fail(f"no i(vdd) column in {path}")
        column = names.index("i(vdd)")
        sums = [0.0] * len(starts)
        previous = None
        window = 0
        for line in handle:
            fields = line.split()
            moment, current = float(fields[0]), float(fields[column])
            if previous is not None:
                while window < len(starts) and previous[0] >= starts[window] + REF_PERIOD:
                    window += 1
                if window == len(starts):
                    break
                low = max(previous[0], starts[window])
                high = min(moment, starts[window] + REF_PERIOD)
                if high > low:
                    # Steps are short against a cycle, so a step that
                    # straddles a window edge is split at its mean value
                    sums[window] += (high - low) * (previous[1] + current) / 2
            previous = (moment, current)
    if previous is None or previous[0] < starts[-1] + REF_PERIOD * 0.99:
        fail(f"{path.name} ends before the last judged cycle")
    return [total / REF_PERIOD for total in sums]


def fit_line(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


# ----------------------------------------------------------------------------
# Model stage
# ----------------------------------------------------------------------------
def load_model_stage():
    if not MODEL_STAGE.exists():
        fail(f"{MODEL_STAGE.relative_to(ROOT)} is missing")
    spec = importlib.util.spec_from_file_location("model_stage", MODEL_STAGE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_stage(args, base):
    """Block benches, fit and model at this corner; prints their figures
    and returns them with the fit file."""
    if args.temp is None:
        fail("no temperature (SIGNOFF_TEMP)")
    module = load_model_stage()
    command = "python3 benches/loop/loop_bench.py " + " ".join(sys.argv[1:])
    progress("start model stage (block benches, fit and model)")
    started = time.time()
    try:
        figures = module.run(args.corner, args.vdd, args.header, args.netlist,
                             base, temp=args.temp, command=command.strip())
    except module.StageError as error:
        fail(f"model stage: {error}")
    progress(f"end model stage after {(time.time() - started) / 60:.1f} min")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float)
              else f"{name} = {value}")
    fit = base / "model" / "gondo.fit"
    if not fit.exists():
        fail(f"the model stage wrote no {fit.name}")
    return figures, fit


def sampler_flip(args, base):
    """Flip point from the model stage's own sampler sweep, seconds."""
    if args.temp is None:
        fail("no temperature (SIGNOFF_TEMP)")
    module = load_model_stage()
    setup = {"header": args.header, "netlist": args.netlist, "vdd": args.vdd,
             "temp": args.temp, "cpu": 0.0}
    progress("start sampler sweep")
    try:
        flip = module.sampler_bench(setup, base / "model")["flip"]
    except module.StageError as error:
        fail(f"sampler sweep: {error}")
    progress("end sampler sweep")
    return flip


def run_model(subcommand, arguments):
    if not MODEL.exists():
        fail(f"{MODEL.relative_to(ROOT)} is missing; run make first")
    result = subprocess.run([str(MODEL), subcommand] + arguments,
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"gondo_model {subcommand}: {result.stderr.strip()}")
    return parse_figures(result.stdout, f"gondo_model {subcommand}")


def model_search(fit):
    figures = run_model("search", ["--fit", str(fit)])
    for name in ("band", "fine_preset", "fraction_preset"):
        if name not in figures:
            fail(f"gondo_model search printed no {name}")
    preset = figures["fine_preset"] + figures["fraction_preset"] / FRAC_ONE
    return int(figures["band"]), int(figures["fine_preset"]), preset


# ----------------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------------
def preset_round(args, base, coarse, words, hold_guess):
    """Open-loop runs side by side at given integral words; the time-error
    line of each over the hold, and the hold's first cycle."""
    run_dirs = [base / f"preset_{coarse}_{word}" for word in words]
    writes = register_writes(coarse, words[0], 0xffff, 0)
    _, hold_estimate = schedule(writes)
    hold_cycle = hold_guess or hold_estimate + 1
    stop = hold_cycle * REF_PERIOD + PRESET_SKIP + (PRESET_HOLD + 1) * REF_PERIOD
    edges = reference_edges(stop)
    for run_dir, word in zip(run_dirs, words):
        run_dir.mkdir(parents=True, exist_ok=True)
        writes = register_writes(coarse, word, 0xffff, 0)
        register_source(run_dir / "registers.txt", writes, edges)
        write_deck(run_dir, args, edges, stop)
    started = time.time()
    with concurrent.futures.ThreadPoolExecutor(len(run_dirs)) as pool:
        list(pool.map(lambda folder: run_ngspice(folder, stop), run_dirs))
    wall = time.time() - started

    trace, _ = read_trace(run_dirs[0], edges, stop)
    hold_cycle = state_cycle(trace, HOLD_STATE)
    lines = {}
    for run_dir, word in zip(run_dirs, words):
        rows = time_errors(run_dir, args.vdd, edges[hold_cycle] + PRESET_SKIP, stop)
        if len(rows) < PRESET_HOLD - 2:
            fail(f"only {len(rows)} divided edges in the hold of {run_dir.name}")
        lines[word] = fit_line([(t, e) for _, t, e in rows])
    return lines, hold_cycle, wall


def zero_weight(lines, low, high):
    """Where the drift crosses zero between two runs, 0 at low and 1 at high."""
    drifts = [lines[word][0] * REF_PERIOD for word in (low, high)]
    if drifts[1] == drifts[0]:
        fail("two preset runs gave the same frequency")
    return -drifts[0] / (drifts[1] - drifts[0]), drifts


def preset_search(args, base, coarse, fine, spare_core):
    """Zero-drift preset word from at most PRESET_ROUNDS open-loop rounds.

    The unit pair holds fine code n with the dither bank at its centre and
    one dither unit above it, so the preset's fraction is delivered by
    exactly the unit that was measured and no carry of the fine bank lies
    inside the interpolation. The model's start can be tens of LSB off the
    transistor top's, so the first round adds a run WIDE_STEP codes above,
    which places the next unit pair when the zero lies outside the first.
    With no spare core the first round is the wide pair alone.
    """
    unit = FRAC_ONE - 1
    wide = WIDE_STEP * FRAC_ONE
    hold_cycle, wall, tried = None, 0.0, []
    for attempt in range(PRESET_ROUNDS):
        if fine < 0 or fine + WIDE_STEP > 2047:
            fail(f"preset round at fine {fine} lies outside the fine bank")
        low = fine * FRAC_ONE
        if attempt == 0:
            words = [low, low + unit, low + wide] if spare_core else [low, low + wide]
        else:
            words = [low, low + unit]
        lines, hold_cycle, seconds = preset_round(args, base, coarse, words,
                                                  hold_cycle)
        wall += seconds
        if low + unit in lines:
            weight, drifts = zero_weight(lines, low, low + unit)
            tried.append(f"fine {fine} (unit weight {weight:.2f})")
            progress(f"preset round {attempt + 1}: fine {fine}, unit weight {weight:.3f}")
            if -0.25 <= weight <= 1.25:
                return {"exact": fine + weight * unit / FRAC_ONE, "weight": weight,
                        "lines": [lines[low], lines[low + unit]],
                        "hold_cycle": hold_cycle, "wall": wall,
                        "rounds": attempt + 1,
                        "unit_hz": unit_frequency(drifts, unit / FRAC_ONE)}
            estimate = fine + weight * unit / FRAC_ONE
        if low + wide in lines:
            weight, _ = zero_weight(lines, low, low + wide)
            tried.append(f"fine {fine} (wide weight {weight:.2f})")
            progress(f"preset round {attempt + 1}: fine {fine}, wide weight {weight:.3f}")
            estimate = fine + weight * WIDE_STEP
        fine = math.floor(estimate)
    fail("the preset did not converge in " + ", ".join(tried))


def unit_frequency(drifts, step):
    """Frequency of one fine LSB from the unit pair; the time error moves by
    16/f - Tref a reference cycle."""
    frequencies = [16 / (REF_PERIOD + drift) for drift in drifts]
    return abs(frequencies[1] - frequencies[0]) / step


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def timing(args, base):
    """Device count and CPU rate over TIMING_CYCLES cycles of running DCO."""
    run_dir = base / "timing"
    run_dir.mkdir(parents=True, exist_ok=True)
    coarse, fine = TIMING_CODES
    writes = register_writes(coarse, fine * FRAC_ONE, 0xffff, 0)
    dco_start, _ = schedule(writes)
    stop = (dco_start + TIMING_CYCLES) * REF_PERIOD
    edges = reference_edges(stop)
    register_source(run_dir / "registers.txt", writes, edges)
    write_deck(run_dir, args, edges, stop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = run_ngspice(run_dir, stop)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if seconds <= 0:
        fail("no CPU time was recorded for the timing run")
    files = [Path(args.netlist), ROOT / "analog" / "dco.sp",
             ROOT / "analog" / "gondo_analog.sp"]
    per_ns = seconds / (stop * 1e9)
    print(f"devices = {device_count(files, 'gondo_analog')}")
    print(f"cpu_s_per_dco_cycle = {per_ns * 1e9 / F_TARGET:.4f}")
    print(f"cpu_s_per_ns = {per_ns:.4f}")
    print(f"timing_wall_s = {wall:.1f}")

    # Loop bench at this rate: two preset rounds of two runs side by side,
    # then the closed run
    _, hold = schedule(writes)
    preset = (hold + PRESET_HOLD + 1) * REF_PERIOD + PRESET_SKIP
    closed = (hold + CLOSED_HOLD + 2 + TRACK_CYCLES) * REF_PERIOD
    print(f"loop_cpu_estimate_min = {per_ns * 1e9 * (4 * preset + closed) / 60:.1f}")
    print(f"loop_wall_estimate_min = {per_ns * 1e9 * (2 * preset + closed) / 60:.1f}")


def device_count(files, top):
    """Kit devices under top, counted through the subcircuit hierarchy."""
    bodies, current = {}, None
    for path in files:
        logical = []
        for line in path.read_text().splitlines():
            line = line.split("$")[0].split(";")[0].rstrip()
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                logical.append(line)
        for line in logical:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                bodies[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xX":
                master = next(w for w in reversed(words) if "=" not in w)
                bodies[current].append(master)

    def count(name):
        if name.startswith("sky130_fd_pr__"):
            return 1
        if name not in bodies:
            fail(f"subcircuit {name} is not defined")
        return sum(count(master) for master in bodies[name])
    return count(top)


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
def closed_run(args, base, coarse, preset, kp, flip):
    """Closed run: the preset run up to one cycle into the hold, then a phase
    step on the reference that puts the divided edge START_ERROR later than
    the flip point, then tracking."""
    hold_cycle = preset["hold_cycle"]
    lines, weight = preset["lines"], preset["weight"]
    close_time = (hold_cycle + CLOSED_HOLD + 1) * REF_PERIOD
    at_close = [slope * close_time + intercept for slope, intercept in lines]
    predicted = at_close[0] + weight * (at_close[1] - at_close[0])
    shift = predicted - (flip + START_ERROR)
    shift -= math.floor(shift / REF_PERIOD) * REF_PERIOD

    run_dir = base / "closed"
    run_dir.mkdir(parents=True, exist_ok=True)
    stop = close_time + shift + (args.track_cycles + 1) * REF_PERIOD
    edges = reference_edges(stop, hold_cycle + 1, shift)
    preset_word = round(preset["exact"] * FRAC_ONE)
    writes = register_writes(coarse, preset_word, CLOSED_HOLD, kp)
    register_source(run_dir / "registers.txt", writes, edges)
    write_deck(run_dir, args, edges, stop)
    wall = run_ngspice(run_dir, stop)
    return run_dir, edges, stop, wall


def judge(args, run_dir, edges, stop, preset, preset_word, kp, flip):
    """Lock clauses and figures of the closed run."""
    trace, kick = read_trace(run_dir, edges, stop)
    tracking = [row for row in trace if row["state"] == TRACK_STATE]
    if len(tracking) < LAST + 10:
        fail(f"the loop tracked for only {len(tracking)} cycles")
    first_track = tracking[0]["cycle"]
    after = [row for row in trace if row["cycle"] >= first_track]
    stayed = all(row["state"] == TRACK_STATE for row in after)
    slip_free = all(row["status"] & SLIP_SEEN == after[0]["status"] & SLIP_SEEN
                    for row in after)

    # Time error at the sampler input, from closure on
    rows = time_errors(run_dir, args.vdd, edges[first_track] - 2e-9, 1.0)
    errors = [e for _, _, e in rows]
    if len(errors) < LAST + 10:
        fail(f"only {len(errors)} divided edges after closure")
    last = errors[-LAST:]
    lock_point = sum(last) / len(last)
    peak = max(abs(e - lock_point) for e in last)
    rms = math.sqrt(sum((e - lock_point) ** 2 for e in last) / len(last))
    drift, _ = fit_line(list(enumerate(last)))
    start_error = errors[0] - lock_point
    band = 0.1 * abs(start_error)
    settle = next((i for i in range(len(errors))
                   if all(abs(e - lock_point) <= band for e in errors[i:])), -1)

    words = [row["word"] for row in tracking[-LAST:]]
    word_move = (max(words) - min(words)) / FRAC_ONE
    decisions = [1 if row["early"] else -1 for row in tracking[-LAST:]]
    mean_word = sum(words) / len(words) / FRAC_ONE
    balance = sum(decisions) / len(decisions)
    preset_error = mean_word + kp / FRAC_ONE * balance - preset_word / FRAC_ONE

    clauses = {
        "tracking_stayed": stayed,
        "slip_free": slip_free,
        "te_peak": peak <= TE_BAND,
        "integral_move": word_move <= WORD_MOVE,
        "preset_error": abs(preset_error) <= PRESET_BAND,
        "flip_offset": abs(lock_point - flip) <= FLIP_BAND,
        "te_drift": abs(drift) <= DRIFT_LIMIT,
    }
    locked = all(clauses.values())

    # Supply current over the last LAST whole reference cycles
    starts = [t for _, t, _ in rows if t + REF_PERIOD <= stop][-LAST:]
    currents = cycle_currents(run_dir / "waves.txt", starts)
    slope, _ = fit_line(list(enumerate(currents)))
    supply_drift = abs(slope) * LAST

    # Kick against the DCO enable
    enable = edges[state_cycle(trace, START_STATE)]
    kicked = [moment for moment, level in kick if level == 1]
    if not kicked and not args.behavioural:
        fail("the start kick never fired")

    figures = {
        "locked": int(locked),
        "tracking_stayed": int(stayed),
        "slip_free": int(slip_free),
        "te_peak_ps": peak * 1e12,
        "integral_move_lsb": word_move,
        "preset_error_lsb": abs(preset_error),
        "flip_offset_ps": (lock_point - flip) * 1e12,
        "te_drift_ps_per_cycle": drift * 1e12,
        "preset_code": preset["exact"],
        "fine_lsb_khz": preset["unit_hz"] / 1e3,
        "sampler_flip_ps": flip * 1e12,
        "start_error_ps": start_error * 1e12,
        "static_offset_ps": lock_point * 1e12,
        "settle_cycles": settle,
        "te_rms_ps": rms * 1e12,
        "decision_balance": balance,
        "supply_drift_ua": supply_drift * 1e6,
        "logic_locked": int(bool(trace[-1]["status"] & LOCKED_FLAG)),
    }
    if kicked:
        figures["kick_after_enable_ns"] = (kicked[0] - enable) * 1e9

    # Spur and power only from a locked loop, because a loop that slews or
    # runs free makes no periodic correction and looks clean
    if locked:
        end = rows[-1][1]
        start = end - 10 * REF_PERIOD
        waves = str(run_dir / "waves.txt")
        power = measure(["power", waves, "--current", "i(vdd)", "--vdd",
                         f"{args.vdd}", "--from", f"{start:.6e}", "--to",
                         f"{end:.6e}"])
        spur = measure(["spur", waves, "--signal", "v(clk_out)", "--from",
                        f"{start:.6e}", "--cycles", "10", "--fref", "1e8"])
        figures["power_mw"] = power["power_mw"]
        figures["spur_dbc"] = spur["spur_dbc"]
    else:
        failed = [name for name, met in clauses.items() if not met]
        progress("not locked (" + ", ".join(failed) + "), so power_mw and "
                 "spur_dbc are not printed")
    return figures, start_error, settle


def compare(fit, base, coarse, preset_word, kp, start_error):
    """Settling of the model from the same start, or None with the reason
    on stderr when the model cannot run it."""
    result = subprocess.run([
        str(MODEL), "step", "--fit", str(fit), "--band", str(coarse),
        "--preset-word", str(preset_word), "--step-ps",
        f"{start_error * 1e12:.4f}", "--kp", str(kp), "--cycles",
        str(MODEL_STEP_CYCLES), "--out", str(base / "model_step.csv")],
        capture_output=True, text=True)
    if result.returncode != 0:
        progress(f"gondo_model step failed, so step_error_pct is not printed: "
                 f"{result.stderr.strip()}")
        return None
    figures = parse_figures(result.stdout, "gondo_model step")
    if "settle_cycles" not in figures:
        fail("gondo_model step printed no settle_cycles")
    return figures["settle_cycles"]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vdd", type=float,
                        default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--stage", choices=("loop", "model"), default="loop")
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--timing", action="store_true",
                        help="one open-loop run of 20 reference cycles")
    parser.add_argument("--coarse", type=int, default=None,
                        help="start band, in place of the model's search")
    parser.add_argument("--fine", type=int, default=None,
                        help="start fine code, in place of the model's search")
    parser.add_argument("--jobs", type=int,
                        default=int(os.environ.get("LOOP_JOBS", "3")),
                        help="ngspice runs at once, 2 or more")
    parser.add_argument("--track-cycles", type=int,
                        default=int(os.environ.get("LOOP_TRACK_CYCLES", TRACK_CYCLES)))
    args = parser.parse_args()
    if not args.dir:
        fail("no run folder (SIGNOFF_DIR)")
    if not args.behavioural and not args.header:
        fail("no model header (SIGNOFF_HEADER)")
    if not args.behavioural and not args.netlist:
        fail("no cell netlist (SIGNOFF_NETLIST)")
    if args.jobs < 2:
        fail("the preset needs two runs at once (--jobs 2 or more)")
    if (args.coarse is None) != (args.fine is None):
        fail("--coarse and --fine go together")
    started = time.time()
    base = Path(args.dir).resolve()
    base.mkdir(parents=True, exist_ok=True)
    if args.header:
        args.header = str(Path(args.header).resolve())
    if args.netlist:
        args.netlist = str(Path(args.netlist).resolve())

    if args.stage == "model":
        model_stage(args, base)
        return
    if args.corner != "tt" and not args.behavioural:
        fail(f"the whole transistor loop runs at tt only so far, not at "
             f"{args.corner}; bench model covers that corner")
    for needed in (MEAS, COSIM):
        if not needed.exists():
            fail(f"{needed.relative_to(ROOT)} is missing; run make first")
    if args.timing:
        timing(args, base)
        return

    # Start codes from the model's band search, and the sampler's flip point
    # from the same stage. Hand-set codes skip the stage, so the flip point is
    # then measured beside the preset.
    pool = concurrent.futures.ThreadPoolExecutor(1)
    fit = None
    spare_core = args.jobs >= 3
    if args.behavioural:
        coarse, fine = (args.coarse, args.fine) if args.coarse is not None \
            else BEHAVIOURAL_CODES
        flip_future = pool.submit(lambda: 0.0)
    elif args.coarse is not None:
        coarse, fine = args.coarse, args.fine
        flip_future = pool.submit(sampler_flip, args, base)
        spare_core = args.jobs >= 4
    else:
        stage, fit = model_stage(args, base)
        coarse, fine, model_preset = model_search(fit)
        flip_future = pool.submit(lambda: stage["fit_sampler_flip_ps"] * 1e-12)
    print(f"search_band = {coarse}")
    print(f"search_fine = {fine}")

    preset = preset_search(args, base, coarse, fine, spare_core)
    preset_word = round(preset["exact"] * FRAC_ONE)
    if not 0 <= preset_word < 2048 * FRAC_ONE:
        fail(f"preset code {preset['exact']:.2f} lies outside the fine bank")
    kp = round(BETA / preset["unit_hz"] * FRAC_ONE)
    if not 0 < kp < FRAC_ONE:
        fail(f"proportional step of {kp} counts is out of range")
    flip = flip_future.result()
    pool.shutdown()

    run_dir, edges, stop, closed_wall = closed_run(args, base, coarse, preset,
                                                   kp, flip)
    figures, start_error, settle = judge(args, run_dir, edges, stop, preset,
                                         preset_word, kp, flip)
    figures["preset_rounds"] = preset["rounds"]
    figures["preset_weight"] = preset["weight"]
    figures["kp_counts"] = kp
    figures["preset_wall_s"] = preset["wall"]
    figures["closed_wall_s"] = closed_wall

    # Model against transistors from the same start
    if fit is not None:
        figures["model_preset_offset_lsb"] = preset["exact"] - model_preset
        model_settle = None
        if settle <= 0:
            progress("the transistor loop never settled, so step_error_pct "
                     "is not printed")
        else:
            model_settle = compare(fit, base, coarse, preset_word, kp, start_error)
        if model_settle is not None:
            figures["model_settle_cycles"] = model_settle
            figures["step_error_pct"] = abs(model_settle - settle) / settle * 100

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["bench_cpu_s"] = used.ru_utime + used.ru_stime
    figures["bench_wall_s"] = time.time() - started
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
