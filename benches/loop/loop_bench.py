#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_bench.py : open-loop preset, then the closed loop in tracking
# ----------------------------------------------------------------------------
"""Loop bench. Prints name = number figures for signoff.

Run from the project root with the SIGNOFF_* variables set, or by hand with
--dir, --header and --netlist. --behavioural swaps the analog top for its
phase-domain stand-in.
"""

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

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "loop" / "loop_deck.sp"
SAMPLER_DECK = ROOT / "benches" / "loop" / "sampler_deck.sp"
MEAS = ROOT / "build" / "meas" / "gondo_meas"
COSIM = ROOT / "build" / "cosim" / "loop_cosim.so"

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
REF_PERIOD = 10e-9
F_TARGET = 1.6e9
FRAC_ONE = 4096              # integral word LSB in fraction counts
BETA = 9.5e3                 # tracking proportional step, Hz
BIAS_CYCLES = 13
PRESET_HOLD = 20             # open-loop cycles in each preset run
PRESET_ATTEMPTS = 2          # preset pairs at most; the last one's estimate stands
CLOSED_HOLD = 2              # open-loop cycles before tracking
TRACK_CYCLES = 300
START_ERROR = 10e-12         # divided edge late by this at loop closure
LAST = 100                   # cycles judged for lock
WRITE_CYCLES = 12            # register writes after reset, one a cycle

# Start band and fine code, from DCO runs at tt. The other corners wait for
# the band search of the logic.
START_CODES = {"tt": (12, 1538)}

# Bench timing, seconds. The band and start code are written by 40 ns, the
# run bit by 110 ns, and the hold starts near 260 ns. The DCO starts after the
# codes are written, so that its start-up is the same in every run.
DCO_START = 55e-9
BYPASS_OPEN = 220e-9
RELEASE = 230e-9

# Bank codes of the logic's outputs, in d_cosim bit order
CODE_NODES = ([f"co{i}" for i in range(5)] + [f"fb{i}" for i in range(11)]
              + [f"du{i}" for i in range(32)])
REGISTER_NODES = (["reg_write"] + [f"reg_address{k}" for k in range(4)]
                  + [f"reg_data{k}" for k in range(16)])
TRACE_BITS = 34


def fail(message):
    print(f"loop_bench: {message}", file=sys.stderr)
    sys.exit(1)


def wrap(items, prefix="+ ", width=12):
    return "\n".join(prefix + " ".join(items[i:i + width])
                     for i in range(0, len(items), width))


def register_writes(coarse, fine_start, preset_word, track, kp=0):
    """Register writes in order: (address, data). Ki is Kp / 256."""
    fine, fraction = divmod(preset_word, FRAC_ONE)
    return [
        (1, coarse),
        (4, fine_start),
        (7, BIAS_CYCLES),
        (8, CLOSED_HOLD if track else 0xffff),
        (2, fine),
        (3, fraction),
        (5, kp),
        (6, round(kp / 256)),
        (0, 0b0011 if track else 0b0001),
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
    """d_source file: write strobe, address and data change between edges."""
    first = 2
    lines = ["* register port, written at the middle of each reference cycle"]
    idle = ["0s"] * len(REGISTER_NODES)
    lines.append("0.0 " + " ".join(idle))
    for number, (address, data) in enumerate(writes):
        moment = edges[first + number] + REF_PERIOD / 2
        bits = {"reg_write": 1}
        bits.update({f"reg_address{k}": (address >> k) & 1 for k in range(4)})
        bits.update({f"reg_data{k}": (data >> k) & 1 for k in range(16)})
        states = [f"{bits[node]}s" for node in REGISTER_NODES]
        lines.append(f"{moment:.6e} " + " ".join(states))
    moment = edges[first + len(writes)] + REF_PERIOD / 2
    lines.append(f"{moment:.6e} " + " ".join(idle))
    path.write_text("\n".join(lines) + "\n")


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
        if index < len(CODE_NODES):
            return f"logic_{CODE_NODES[index]}"
        return f"logic_control{index}"
    if port.startswith("trace_"):
        return f"trace{17 * int(port[-1]) + bit}"
    fail(f"unknown logic output {port}")


def input_node(bit):
    names = ["ref_d", "rst_d", "early_d"] + REGISTER_NODES
    return names[bit]


def write_deck(run_dir, args, edges, stop):
    vdd = args.vdd
    half = vdd / 2
    logic_outputs = [output_node(name, bit)
                     for name, msb, lsb in cosim_ports("outputs")
                     for bit in range(msb, lsb - 1, -1)]
    (name, msb, lsb), = cosim_ports("inputs")
    logic_inputs = [input_node(bit) for bit in range(msb, lsb - 1, -1)]
    if args.behavioural:
        cells = (f".include {ROOT}/benches/behavioural/analog_behavioural.sp")
        top = "analog_behavioural"
        # The stand-in's sampler holds from each reference edge's middle
        kick = ("vwindow ref_window 0 pwl("
                + pwl_points([e + 50e-12 for e in edges], 0, 1, 1e-12, 5e-9) + ")")
    else:
        cells = (f".include {args.netlist}\n"
                 f".include {ROOT}/analog/dco.sp\n"
                 f".include {ROOT}/analog/gondo_analog.sp")
        top = "gondo_analog"
        kick = ("* The simulator has no noise, so a 200 fC charge kick starts the DCO\n"
                f"ikick 0 xanalog.xp pulse(0 1m {DCO_START + 100e-12:.6e} "
                "20p 20p 200p 1)")
    fields = {
        "header": f".include {args.header}" if args.header else "",
        "cells": cells,
        "root": ROOT,
        "vdd": f"{vdd}",
        "half": f"{half}",
        "ref_points": pwl_points(edges, args.vdd, 0, 100e-12, 4.9e-9),
        "dco_start": f"{DCO_START:.6e}",
        "dco_start_edge": f"{DCO_START + 100e-12:.6e}",
        "bypass_open": f"{BYPASS_OPEN:.6e}",
        "bypass_open_edge": f"{BYPASS_OPEN + 100e-12:.6e}",
        "release": f"{RELEASE:.6e}",
        "release_edge": f"{RELEASE + 100e-12:.6e}",
        "code_nodes": wrap(CODE_NODES),
        "top": top,
        "kick": kick,
        "logic_outputs": " ".join(logic_outputs),
        "logic_inputs": " ".join(logic_inputs),
        "register_nodes": " ".join(REGISTER_NODES),
        "trace_nodes": " ".join(f"trace{bit}" for bit in range(TRACE_BITS)),
        "cosim": COSIM,
        "bridged_digital": " ".join(f"logic_{node}" for node in CODE_NODES),
        "bridged_analog": " ".join(CODE_NODES),
        "stop": f"{stop:.6e}",
    }
    text = string.Template(DECK.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    write_spiceinit(run_dir)


def write_spiceinit(run_dir):
    """One thread a run, and the kit's own compatibility settings."""
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def run_ngspice(run_dir):
    started = time.process_time()
    wall = time.time()
    result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                            cwd=run_dir, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT)
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in log.lower().replace("reltol", ""):
        bad = [line for line in log.splitlines() if "error" in line.lower()]
        fail(f"ngspice failed in {run_dir}: {bad[:5]}")
    if not (run_dir / "waves.txt").exists():
        fail(f"no waveform written in {run_dir}")
    return time.time() - wall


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
    """Logic state after each reference edge: (cycle, state, early, word, units)."""
    changes = read_vcd(run_dir / "trace.vcd")
    missing = [f"trace{bit}" for bit in range(TRACE_BITS)
               if f"trace{bit}" not in changes]
    if missing:
        fail(f"trace nodes missing from the VCD: {missing[:3]}")
    rows = []
    cycle = 1
    while cycle < len(edges) and edges[cycle] + 3e-9 < stop:
        moment = edges[cycle] + 3e-9
        bits = [value_at(changes[f"trace{bit}"], moment)
                for bit in range(TRACE_BITS)]
        word = sum(bit << k for k, bit in enumerate(bits))
        rows.append((cycle, word & 0x7, (word >> 26) & 1,
                     (word >> 3) & 0x7fffff, (word >> 27) & 0x3f))
        cycle += 1
    if not rows:
        fail("empty logic trace")
    return rows


def time_errors(run_dir, vdd, start, stop):
    path = run_dir / "time_error.csv"
    measure(["timeerr", str(run_dir / "waves.txt"),
             "--ref", "v(ref_clk)", "--ref-level", f"{vdd / 2}",
             "--div", "v(xanalog.div_p)", "--div-minus", "v(xanalog.div_n)",
             "--div-level", "0", "--from", f"{start:.6e}", "--to", f"{stop:.6e}",
             "--out", str(path)])
    return read_time_errors(path)


def hold_start_cycle(trace):
    """Reference edge that enters HOLD (state 2)."""
    for cycle, state, *_ in trace:
        if state == 2:
            return cycle
    fail("the sequencer never reached the hold state")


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
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--timing", action="store_true",
                        help="one open-loop run of 20 reference cycles")
    parser.add_argument("--coarse", type=int, default=None)
    parser.add_argument("--fine", type=int, default=None)
    parser.add_argument("--track-cycles", type=int, default=TRACK_CYCLES)
    args = parser.parse_args()
    if not args.dir:
        fail("no run folder (SIGNOFF_DIR)")
    if not args.behavioural and not args.header:
        fail("no model header (SIGNOFF_HEADER)")
    if not args.behavioural and not args.netlist:
        fail("no cell netlist (SIGNOFF_NETLIST)")
    for needed in (MEAS, COSIM):
        if not needed.exists():
            fail(f"{needed.relative_to(ROOT)} is missing; run make first")
    base = Path(args.dir).resolve()
    if args.header:
        args.header = str(Path(args.header).resolve())
    if args.netlist:
        args.netlist = str(Path(args.netlist).resolve())
    coarse, fine = start_codes(args)
    if args.timing:
        timing(args, base, coarse, fine)
        return

    # The sampler's flip point runs beside the open-loop preset
    pool = concurrent.futures.ThreadPoolExecutor(1)
    if args.behavioural:
        flip_future = pool.submit(lambda: 0.0)
    else:
        flip_future = pool.submit(sampler_flip, args, base)

    # Open-loop preset at fine code n with the dither bank at its centre, and
    # one dither unit above it. The code of zero drift between them is the
    # preset, and its fraction is delivered by exactly that unit, so no carry
    # of the fine bank lies inside the interpolation.
    preset_wall = 0.0
    step = (FRAC_ONE - 1) / FRAC_ONE
    for attempt in range(PRESET_ATTEMPTS):
        words = (fine * FRAC_ONE, fine * FRAC_ONE + FRAC_ONE - 1)
        lines, hold_cycle, wall = preset_pair(args, base, coarse, fine, words)
        preset_wall += wall
        drifts = [slope * REF_PERIOD for slope, _ in lines]
        if drifts[1] == drifts[0]:
            fail("the two preset runs gave the same frequency")
        weight = -drifts[0] / (drifts[1] - drifts[0])
        exact = fine + weight * step
        if -0.25 <= weight <= 1.25 or attempt == PRESET_ATTEMPTS - 1:
            break
        fine = math.floor(exact)

    # The time error moves by 16/f - Tref a reference cycle
    frequencies = [16 / (REF_PERIOD + drift) for drift in drifts]
    fine_lsb_hz = abs(frequencies[1] - frequencies[0]) / step
    preset_word = round(exact * FRAC_ONE)
    if not 0 <= preset_word < 2048 * FRAC_ONE:
        fail(f"preset code {exact:.2f} lies outside the fine bank")
    kp = round(BETA / fine_lsb_hz * FRAC_ONE)
    if not 0 < kp < FRAC_ONE:
        fail(f"proportional step of {kp} counts is out of range")

    # Phase step on the reference one cycle into the hold. Everything before
    # it is the same as in the preset runs, so the time error at closure
    # follows from them. A shift from time zero would change the solver's
    # step sequence during the DCO's start-up and move its phase.
    close_cycle = hold_cycle + CLOSED_HOLD + 1
    close_time = close_cycle * REF_PERIOD
    at_close = [slope * close_time + intercept for slope, intercept in lines]
    predicted = at_close[0] + weight * (at_close[1] - at_close[0])
    flip = flip_future.result()
    pool.shutdown()
    shift = predicted - (flip + START_ERROR)
    shift -= math.floor(shift / REF_PERIOD) * REF_PERIOD

    # Closed loop
    closed_dir = base / "closed"
    closed_dir.mkdir(parents=True, exist_ok=True)
    closed_stop = close_time + shift + (args.track_cycles + 1) * REF_PERIOD
    edges = reference_edges(closed_stop, hold_cycle + 1, shift)
    writes = register_writes(coarse, fine, preset_word, track=True, kp=kp)
    register_source(closed_dir / "registers.txt", writes, edges)
    write_deck(closed_dir, args, edges, closed_stop)
    closed_wall = run_ngspice(closed_dir)

    print(f"preset_pairs = {attempt + 1}")
    print(f"preset_weight = {weight:.3f}")
    report(args, closed_dir, edges, closed_stop, exact, preset_word, kp, flip,
           fine_lsb_hz, preset_wall, closed_wall)


def preset_pair(args, base, coarse, fine, words):
    """Open-loop runs at two integral words; time-error lines over the hold."""
    run_dirs = [base / f"preset_{coarse}_{word}" for word in words]
    stop = (WRITE_CYCLES + BIAS_CYCLES + PRESET_HOLD + 4) * REF_PERIOD + 20e-9
    edges = reference_edges(stop)
    for run_dir, word in zip(run_dirs, words):
        run_dir.mkdir(parents=True, exist_ok=True)
        writes = register_writes(coarse, fine, word, track=False)
        register_source(run_dir / "registers.txt", writes, edges)
        write_deck(run_dir, args, edges, stop)
    started = time.time()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        list(pool.map(run_ngspice, run_dirs))
    wall = time.time() - started

    hold_cycle = hold_start_cycle(read_trace(run_dirs[0], edges, stop))
    lines = []
    for run_dir in run_dirs:
        rows = time_errors(run_dir, args.vdd, edges[hold_cycle] + 20e-9, stop)
        if len(rows) < PRESET_HOLD - 4:
            fail(f"only {len(rows)} divided edges in {run_dir.name}")
        lines.append(fit_line([(t, e) for _, t, e in rows]))
    return lines, hold_cycle, wall


def sampler_run(args, run_dir, edges, stop):
    """One run of the sampler deck with reference source edges at given times."""
    run_dir.mkdir(parents=True, exist_ok=True)
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge:.6e} 0 {edge + 100e-12:.6e} {args.vdd} "
                      f"{edge + 5e-9:.6e} {args.vdd} {edge + 5.1e-9:.6e} 0")
    fields = {"header": args.header, "netlist": args.netlist,
              "vdd": f"{args.vdd}", "ref_points": " ".join(points),
              "stop": f"{stop:.6e}"}
    text = string.Template(SAMPLER_DECK.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    write_spiceinit(run_dir)
    run_ngspice(run_dir)
    rows = []
    path = run_dir / "time_error.csv"
    measure(["timeerr", str(run_dir / "waves.txt"), "--ref", "v(ref_clk)",
             "--ref-level", f"{args.vdd / 2}", "--div", "v(div_p)",
             "--div-minus", "v(div_n)", "--div-level", "0", "--out", str(path)])
    times = [float(line.split()[0]) for line in
             (run_dir / "waves.txt").read_text().splitlines()[1:]]
    early = [float(line.split()[4]) for line in
             (run_dir / "waves.txt").read_text().splitlines()[1:]]
    for _, t_ref, error in read_time_errors(path):
        moment = t_ref + 3e-9
        index = next(i for i, t in enumerate(times) if t >= moment)
        rows.append((error, early[index] > args.vdd / 2))
    return rows


def sampler_flip(args, base):
    """Time error at which the sampler's decision flips, seconds.

    The divider runs from its own clock, so its edges do not move with the
    reference; a first run finds them, and two sweeps of reference edges
    around them find the flip, coarse and then fine.
    """
    first = sampler_run(args, base / "sampler_edges",
                        [20e-9 + k * REF_PERIOD for k in range(4)], 60e-9)
    # Divided edges from the first run, and the buffer's delay to ref_clk
    edges_csv = read_time_errors(base / "sampler_edges" / "time_error.csv")
    divided = [t + e for _, t, e in edges_csv]
    ref_delay = edges_csv[0][1] - 20e-9
    start = divided[-1]

    def sweep(name, offsets):
        edges = [start + (k + 1) * REF_PERIOD - offset - ref_delay
                 for k, offset in enumerate(offsets)]
        rows = sampler_run(args, base / name, edges,
                           edges[-1] + REF_PERIOD)
        early_side = [e for e, early in rows if early]
        late_side = [e for e, early in rows if not early]
        if not early_side or not late_side:
            fail(f"the sampler did not flip in the {name} sweep")
        return (max(early_side) + min(late_side)) / 2, max(early_side), min(late_side)

    coarse, _, _ = sweep("sampler_coarse",
                         [(-100 + 20 * k) * 1e-12 for k in range(21)])
    flip, below, above = sweep("sampler_fine",
                               [coarse + (-12 + k) * 1e-12 for k in range(25)])
    if abs(above - below) > 3e-12:
        fail(f"the sampler flip is not sharp: {below * 1e12:.2f} to "
             f"{above * 1e12:.2f} ps")
    return flip


def timing(args, base, coarse, fine):
    """Device count and CPU seconds a DCO cycle over 20 reference cycles."""
    run_dir = base / "timing"
    run_dir.mkdir(parents=True, exist_ok=True)
    writes = register_writes(coarse, fine, fine * FRAC_ONE, track=False)
    stop = DCO_START + 20 * REF_PERIOD
    edges = reference_edges(stop)
    register_source(run_dir / "registers.txt", writes, edges)
    write_deck(run_dir, args, edges, stop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = run_ngspice(run_dir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if seconds <= 0:
        fail("no CPU time was recorded for the timing run")
    dco_cycles = (stop - DCO_START) * F_TARGET
    files = [Path(args.netlist), ROOT / "analog" / "dco.sp",
             ROOT / "analog" / "gondo_analog.sp"]
    print(f"devices = {device_count(files, 'gondo_analog')}")
    print(f"cpu_s_per_dco_cycle = {seconds / dco_cycles:.4f}")
    print(f"timing_wall_s = {wall:.1f}")
    # CPU of the loop bench from this rate: one closed run and a preset pair
    closed = (WRITE_CYCLES + BIAS_CYCLES + CLOSED_HOLD + TRACK_CYCLES) * REF_PERIOD
    preset = (WRITE_CYCLES + BIAS_CYCLES + PRESET_HOLD + 4) * REF_PERIOD + 20e-9
    print(f"loop_cpu_estimate_min = {seconds / stop * (closed + 2 * preset) / 60:.1f}")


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


def start_codes(args):
    """Band and fine code to start the preset from at this corner."""
    if args.coarse is not None and args.fine is not None:
        return args.coarse, args.fine
    if args.behavioural:
        return 20, 316
    if args.corner not in START_CODES:
        fail(f"no start codes for corner {args.corner}: the transistor loop "
             "runs at tt only until the band search is built")
    return START_CODES[args.corner]


def fit_line(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def report(args, run_dir, edges, stop, exact, preset_word, kp, flip,
           fine_lsb_hz, preset_wall, closed_wall):
    trace = read_trace(run_dir, edges, stop)
    tracking = [row for row in trace if row[1] == 3]
    if len(tracking) < LAST + 10:
        fail(f"the loop tracked for only {len(tracking)} cycles")
    first_track = tracking[0][0]
    after = [row for row in trace if row[0] >= first_track]
    stayed = all(row[1] == 3 for row in after)

    # Time error at the sampler input, from closure on
    close_time = edges[first_track]
    rows = time_errors(run_dir, args.vdd, close_time - 2e-9, 1.0)
    errors = [e for _, _, e in rows]
    if len(errors) < LAST + 10:
        fail(f"only {len(errors)} divided edges after closure")
    last = errors[-LAST:]
    lock_point = sum(last) / len(last)
    deviation = [e - lock_point for e in last]
    peak = max(abs(d) for d in deviation)
    rms = math.sqrt(sum(d * d for d in deviation) / len(deviation))
    settle = next((i for i in range(len(errors))
                   if all(abs(e - lock_point) <= 1e-12 for e in errors[i:])), -1)

    words = [row[3] for row in tracking[-LAST:]]
    word_move = (max(words) - min(words)) / FRAC_ONE
    decisions = [1 if row[2] else -1 for row in tracking[-LAST:]]
    mean_word = sum(words) / len(words) / FRAC_ONE
    balance = sum(decisions) / len(decisions)
    preset_error = mean_word + kp / FRAC_ONE * balance - preset_word / FRAC_ONE

    locked = int(stayed and peak <= 1e-12 and word_move <= 1.0
                 and abs(preset_error) <= 0.5)

    # Power and spur over the last ten reference cycles
    end = rows[-1][1]
    start = end - 10 * REF_PERIOD
    waves = str(run_dir / "waves.txt")
    power = measure(["power", waves, "--current", "i(vdd)", "--vdd",
                     f"{args.vdd}", "--from", f"{start:.6e}", "--to", f"{end:.6e}"])
    spur = measure(["spur", waves, "--signal", "v(clk_out)", "--from",
                    f"{start:.6e}", "--cycles", "10", "--fref", "1e8"])

    print(f"locked = {locked}")
    print(f"preset_error_lsb = {abs(preset_error):.4f}")
    print(f"preset_code = {exact:.4f}")
    print(f"fine_lsb_khz = {fine_lsb_hz / 1e3:.3f}")
    print(f"sampler_flip_ps = {flip * 1e12:.3f}")
    print(f"start_error_ps = {(errors[0] - lock_point) * 1e12:.3f}")
    print(f"static_offset_ps = {lock_point * 1e12:.3f}")
    print(f"settle_cycles = {settle}")
    print(f"te_rms_ps = {rms * 1e12:.4f}")
    print(f"te_peak_ps = {peak * 1e12:.4f}")
    print(f"integral_move_lsb = {word_move:.4f}")
    print(f"decision_balance = {balance:.3f}")
    print(f"power_mw = {power['power_mw']:.3f}")
    print(f"spur_dbc = {spur['spur_dbc']:.2f}")
    print(f"preset_wall_s = {preset_wall:.1f}")
    print(f"closed_wall_s = {closed_wall:.1f}")


if __name__ == "__main__":
    main()
