#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_bench.py : model stage, open-loop preset, closed loop on transistors
# ----------------------------------------------------------------------------
"""Loop bench. Prints name = number figures for signoff.

Run from the project root with the SIGNOFF_* variables set, or by hand with
--dir, --header and --netlist.
"""

import argparse
import bisect
import concurrent.futures
import ctypes
import ctypes.util
import importlib.util
import math
import os
import resource
import string
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import bank_codes  # noqa: E402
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
# START lasts about twice the tt start-up to 90% of the final level (152 ns).
# With the mended tail filter ss takes 264 ns, so a loop at ss needs the
# register's reset value of 50 cycles.
START_CYCLES  = 32
PRESET_HOLD   = 8             # open-loop cycles fitted in each preset segment
PRESET_SKIP   = 20e-9         # tank settling after a code step, before the fit
CLOSE_FIT     = 4             # cycles fitted at the preset, and after the step
LIVE_CYCLES   = 1000          # reference edges laid out for the live run
PROGRESS_CYCLES = 50
HOLD_FOREVER  = 0xffff
PRESET_ROUNDS = 3
WIDE_STEP     = 32            # fine codes between the first pair's runs
CLOSED_HOLD   = 2             # HOLD_CYCLES written to end the hold
# The loop slews about 0.06 ps a cycle on its proportional step, and the
# integral winds up while it slews, so the settling grows faster than the
# start error. 4 ps is twice the flip-point clause, so a loop that does not
# pull in fails it. In a 300-cycle run at tt on the segmented bank the
# windows met every clause only from about cycle 190, so a 170-cycle run is
# judged while it still settles (design note 9.10); CI's time allows no more.
TRACK_CYCLES  = 170
START_ERROR   = 4e-12         # divided edge later than the flip point at closure
LAST          = 100           # cycles of each judged window
# Every window ending in the run's last END_WINDOWS cycles must meet every
# clause, so that the verdict does not hang on the cycle at which the run
# stops; a stationary window's fitted drift scatters by about 0.0009 ps a
# cycle at tt, under half its clause
END_WINDOWS   = 30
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

# Wall seconds a simulated nanosecond of the live loop run at tt, for the
# progress lines only: about 1 s in tracking, where the bank codes switch
# every cycle, and about 0.45 s open loop, on an otherwise quiet machine.
WALL_PER_NS   = 1.0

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
BIAS_REGISTER, START_REGISTER, HOLD_REGISTER, STATUS = 7, 8, 9, 14
RUN, STORED_GAIN, BAND_OVERRIDE, FINE_OVERRIDE, TRACK_ONLY = 1, 2, 4, 8, 16
START_STATE, HOLD_STATE, TRACK_STATE = 2, 7, 9
SETTLE_FIELD = 30 << 8        # reset values of the fields that share
NORM_FIELD = 1 << 12          # the COARSE and FINE registers
SLIP_SEEN = 1 << 11
LOCKED_FLAG = 1 << 7

# Logic outputs in d_cosim bit order
CODE_NODES = bank_codes.CODE_PINS
CONTROL_NODES = ["pd", "dco_en", "bypass", "div_rst"]
DRIVEN_NODES = CODE_NODES + CONTROL_NODES
REGISTER_NODES = (["reg_write"] + [f"reg_address{k}" for k in range(4)]
                  + [f"reg_data{k}" for k in range(16)])
INPUT_NODES = ["ref_d", "rst_d", "early_d", "div_clk_d", "div_q_d"] + REGISTER_NODES
TRACE_WIDTHS = (27, 25)
WAVES = ["v(ref_clk)", "v(xanalog.div_p)", "v(xanalog.div_n)", "v(clk_out)", "i(vdd)"]
WAVE_VECTORS = ["ref_clk", "xanalog.div_p", "xanalog.div_n", "clk_out", "vdd#branch"]
REF_RISE, REF_WIDTH = 100e-12, 4.9e-9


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
        (START_REGISTER, START_CYCLES),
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


def kick_lines(half, ticks):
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
.model kick_ticks d_source input_file="{ticks}"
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


def write_deck(run_dir, args, edges, stop, live=False):
    """The loop deck. A batch deck (the timing run) has the reference as a
    PWL source, the register port as a d_source file and its own .control
    block; in a live deck the reference is an external source and the
    register port a set of sources that the bench alters between halts of
    the libngspice run, with no .control block."""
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
        if live:
            kick = "vwindow ref_window 0 dc 0 external"
        else:
            kick = ("vwindow ref_window 0 pwl("
                    + pwl_points([e + 50e-12 for e in edges], 0, 1, 1e-12, 5e-9) + ")")
        traced = trace_nodes()
    else:
        cells = (f".include {args.netlist}\n"
                 f".include {ROOT}/analog/dco.sp\n"
                 f".include {ROOT}/analog/gondo_analog.sp")
        top = "gondo_analog"
        kick = kick_lines(half, run_dir / "kick_ticks.txt")
        kick_ticks(run_dir / "kick_ticks.txt", stop)
        traced = trace_nodes() + ["kick_on"]
    resistors = [f"rdrive_{node} drive_{node} {node} {DRIVER_OHMS}"
                 for node in DRIVEN_NODES]
    if live:
        ref_source = "vref   ref_source  0  dc 0 external"
        sources = [f"vport_{node} port_{node} 0 dc 0" for node in REGISTER_NODES]
        register_source = "\n".join(sources) + (
            f"\naregisters [{' '.join('port_' + node for node in REGISTER_NODES)}] "
            f"[{' '.join(REGISTER_NODES)}] to_logic")
        control = ""
    else:
        ref_source = f"vref   ref_source  0  pwl({pwl_points(edges, vdd, 0, 100e-12, 4.9e-9)})"
        register_source = (f"aregisters [{' '.join(REGISTER_NODES)}] register_source\n"
                           '.model register_source d_source input_file="registers.txt"')
        control = "\n".join([
            ".control", "run", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"wrdata waves.txt {' '.join(WAVES)}",
            f"eprvcd {' '.join(traced)} > trace.vcd", ".endc"])
    fields = {
        "header": f".include {args.header}" if args.header else "",
        "cells": cells,
        "root": ROOT,
        "vdd": f"{vdd}",
        "half": f"{half}",
        "ref_source": ref_source,
        "code_nodes": wrap(CODE_NODES),
        "top": top,
        "kick": kick,
        "logic_outputs": " ".join(logic_outputs),
        "logic_inputs": " ".join(logic_inputs),
        "register_source": register_source,
        "cosim": COSIM,
        "bridged_digital": " ".join(f"logic_{node}" for node in DRIVEN_NODES),
        "bridged_drive": " ".join(f"drive_{node}" for node in DRIVEN_NODES),
        "driver_edge": f"{DRIVER_EDGE:.3e}",
        "driver_resistors": "\n".join(resistors),
        "stop": f"{stop:.6e}",
        "control": control,
    }
    text = string.Template(DECK.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    write_spiceinit(run_dir)
    return text, traced


def write_spiceinit(run_dir):
    """One thread a run, and the kit's own compatibility settings."""
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


# ----------------------------------------------------------------------------
# Live run through libngspice
# ----------------------------------------------------------------------------
class Reference:
    """Reference edges, moved from a given cycle on by a phase step, and the
    PWL value of the pulse train that the external source vref gives."""

    def __init__(self, vdd, cycles):
        self.vdd = vdd
        self.edges = [k * REF_PERIOD for k in range(cycles)]

    def shift(self, cycle, amount):
        for k in range(cycle, len(self.edges)):
            self.edges[k] += amount

    def cycle_after(self, moment):
        """First cycle whose edge lies after moment."""
        return bisect.bisect_right(self.edges, moment)

    def value(self, moment):
        k = bisect.bisect_right(self.edges, moment) - 1
        if k < 0:
            return 0.0
        x = moment - self.edges[k]
        if x < REF_RISE:
            return self.vdd * x / REF_RISE
        if x < REF_WIDTH:
            return self.vdd
        if x < REF_WIDTH + REF_RISE:
            return self.vdd * (1 - (x - REF_WIDTH) / REF_RISE)
        return 0.0

    def window(self, moment):
        """The behavioural sampler's window: low for 5 ns from 50 ps after
        each edge."""
        k = bisect.bisect_right(self.edges, moment - 50e-12) - 1
        return 0.0 if k >= 0 and moment - self.edges[k] - 50e-12 < 5e-9 else 1.0

    def corners(self, start, stop):
        points = []
        for edge in self.edges[max(self.cycle_after(start - REF_PERIOD) - 1, 0):]:
            if edge > stop:
                break
            points += [edge, edge + REF_RISE, edge + REF_WIDTH, edge + REF_WIDTH + REF_RISE]
        return [t for t in points if start < t <= stop]


class RegisterPort:
    """Writes to the logic's register port, one a reference cycle from the
    middle of a cycle, as levels of the sources vport_*, which the bench
    alters at a halt at each moment (an external source would call back into
    Python at every time point)."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.moments = [0.0]
        self.levels = [self.bits(0, 0, 0)]
        self.applied = 0

    @staticmethod
    def bits(strobe, address, data):
        bits = {"reg_write": strobe}
        bits.update({f"reg_address{k}": (address >> k) & 1 for k in range(4)})
        bits.update({f"reg_data{k}": (data >> k) & 1 for k in range(16)})
        return bits

    def write(self, moment, writes):
        """Writes from moment on, one a reference period; the address is then
        left on STATUS so that the read port carries it."""
        if moment <= self.moments[-1]:
            fail("register writes out of order")
        for number, (address, data) in enumerate(writes + [(STATUS, None)]):
            self.moments.append(moment + number * REF_PERIOD)
            self.levels.append(self.bits(int(data is not None), address, data or 0))
        return moment + len(writes) * REF_PERIOD

    def changes(self, k):
        """Source settings that take the port from level k - 1 to level k."""
        return [f"alter vport_{node} dc={self.vdd * bit}"
                for node, bit in self.levels[k].items()
                if bit != self.levels[k - 1][node]]


class Spice:
    """One transient of ngspice as a library. It halts at the times the
    bench asks for, so that the bench can read the waves, write registers and
    move the reference before it goes on; the sources named in `sources`
    take their values from Python functions of time."""

    def __init__(self, run_dir, text, sources):
        path = ctypes.util.find_library("ngspice")
        if not path:
            fail("libngspice is missing")
        # One thread a run: the library's OpenMP device loading reads this
        # when it loads, and 'set num_threads' comes too late for it
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lib = ctypes.CDLL(path)
        self.run_dir = run_dir
        self.sources = sources
        self.log = open(run_dir / "ngspice.log", "w")
        self.errors = []
        self.lines = []
        self.exited = None
        self.idle = threading.Event()
        self.started = False
        integer, double, text_p, void = (ctypes.c_int, ctypes.c_double,
                                         ctypes.c_char_p, ctypes.c_void_p)
        printer = ctypes.CFUNCTYPE(integer, text_p, integer, void)
        status = ctypes.CFUNCTYPE(integer, text_p, integer, void)
        leave = ctypes.CFUNCTYPE(integer, integer, ctypes.c_bool, ctypes.c_bool,
                                 integer, void)
        running = ctypes.CFUNCTYPE(integer, ctypes.c_bool, integer, void)
        source = ctypes.CFUNCTYPE(integer, ctypes.POINTER(double), double,
                                  text_p, integer, void)
        # Kept on the object so that the callbacks outlive this call
        self.callbacks = [printer(self.printed), status(lambda *_: 0),
                          leave(self.left), running(self.running),
                          source(self.source)]
        self.lib.ngSpice_SetBkpt.argtypes = [double]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1],
                              self.callbacks[2], None, None, self.callbacks[3], None)
        self.lib.ngSpice_Init_Sync(self.callbacks[4], None, None, None, None)
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
            self.command(line)
        lines = [line.encode() for line in text.splitlines()] + [None]
        self.lib.ngSpice_Circ((ctypes.c_char_p * len(lines))(*lines))
        self.check("loading the deck")

    def printed(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        self.lines.append(line)
        if line.startswith("stderr") and "error" in line.lower().replace("reltol", ""):
            self.errors.append(line)
        return 0

    def left(self, status, unload, quit_, ident, user):
        self.exited = status
        self.idle.set()
        return 0

    def running(self, no_thread, ident, user):
        if no_thread:
            self.idle.set()
        return 0

    def source(self, value, moment, name, ident, user):
        value[0] = self.sources[name.decode().lower()](moment)
        return 0

    def check(self, what):
        self.log.flush()
        if self.errors or self.exited is not None:
            fail(f"ngspice failed {what} in {self.run_dir}: {self.errors[:5]}")

    def command(self, line):
        if self.lib.ngSpice_Command(line.encode()) != 0:
            self.check(f"at '{line}'")
            fail(f"ngspice refused '{line}' in {self.run_dir}")

    def now(self):
        if not self.started:
            return 0.0
        info = self.lib.ngGet_Vec_Info(b"time")
        return info.contents.v_realdata[info.contents.v_length - 1]

    def run_to(self, moment, breakpoints):
        """Runs on until the first time point after moment, with a time
        point at each of the given times."""
        for point in sorted(breakpoints):
            if point > self.now():
                self.lib.ngSpice_SetBkpt(point)
        # 'delete all' would also drop the deck's .save list, which shares
        # the numbering of stops, and every node would then be kept
        self.lines.clear()
        self.command("status")
        for line in list(self.lines):
            words = line.split()
            if len(words) > 3 and words[2:4] == ["stop", "when"]:
                self.command(f"delete {words[1]}")
        self.command(f"stop when time > {moment:.9e}")
        self.idle.clear()
        self.command("bg_resume" if self.started else "bg_run")
        self.started = True
        self.idle.wait()
        self.check("in the transient")
        if self.now() < moment:
            fail(f"the transient stopped at {self.now():.4e} s, before {moment:.4e} s")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            fail(f"ngspice has no vector {name}")
        return info.contents.v_realdata[:info.contents.v_length]

    def window(self, path, start, stop):
        """The waves from start to stop, as wrdata writes them."""
        times = self.vector("time")
        first = max(bisect.bisect_left(times, start) - 1, 0)
        last = bisect.bisect_right(times, stop) + 1
        columns = [times[first:last]] + [self.vector(name)[first:last]
                                         for name in WAVE_VECTORS]
        with open(path, "w") as handle:
            handle.write(" ".join(["time"] + WAVES) + "\n")
            written = -1.0
            for row in zip(*columns):
                # A breakpoint set on one of the simulator's own can give two
                # points less than a digit apart; the first is kept
                if row[0] - written < 1e-20:
                    continue
                written = row[0]
                handle.write(" ".join(f"{x:.15e}" for x in row) + "\n")

    def finish(self):
        """The whole run's waves, as the batch deck writes them."""
        self.window(self.run_dir / "waves.txt", 0.0, self.now())
        self.check("writing the results")
        self.log.close()


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]


# ----------------------------------------------------------------------------
# Runs and measurements
# ----------------------------------------------------------------------------
def run_ngspice(run_dir, stop):
    """One ngspice run of the loop deck, announced with its expected time."""
    expected = stop * 1e9 * WALL_PER_NS / 60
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


def time_errors(run_dir, vdd, start, stop, waves="waves.txt"):
    path = run_dir / "time_error.csv"
    measure(["timeerr", str(run_dir / waves),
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
def zero_weight(lines, low, high):
    """Where the drift crosses zero between two words, 0 at low and 1 at high."""
    drifts = [lines[word][0] * REF_PERIOD for word in (low, high)]
    if drifts[1] == drifts[0]:
        fail("two preset segments gave the same frequency")
    return -drifts[0] / (drifts[1] - drifts[0]), drifts


def preset_search(live, fine):
    """Zero-drift preset word from at most PRESET_ROUNDS rounds of open-loop
    segments in the live run.

    The unit pair holds fine code n with the dither bank at its centre and
    one dither unit above it, so the preset's fraction is delivered by
    exactly the unit that was measured and no carry of the fine bank lies
    inside the interpolation. The model's start can be tens of LSB off the
    transistor top's, so the first round adds a segment WIDE_STEP codes
    above, which places the next unit pair when the zero lies outside the
    first.
    """
    unit = FRAC_ONE - 1
    wide = WIDE_STEP * FRAC_ONE
    tried = []
    started = time.time()
    for attempt in range(PRESET_ROUNDS):
        if fine < 0 or fine + WIDE_STEP > bank_codes.FINE_MAX:
            fail(f"preset round at fine {fine} lies outside the fine bank")
        low = fine * FRAC_ONE
        words = [low, low + unit] + ([low + wide] if attempt == 0 else [])
        lines = {word: live.segment(word) for word in words}
        weight, drifts = zero_weight(lines, low, low + unit)
        tried.append(f"fine {fine} (unit weight {weight:.2f})")
        progress(f"preset round {attempt + 1}: fine {fine}, unit weight {weight:.3f}")
        if -0.25 <= weight <= 1.25:
            return {"exact": fine + weight * unit / FRAC_ONE, "weight": weight,
                    "wall": time.time() - started, "rounds": attempt + 1,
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
    writes = register_writes(coarse, fine * FRAC_ONE, HOLD_FOREVER, 0)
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

    # The live loop run at this rate: the start to HOLD, five preset
    # segments (two rounds), the closure and the tracking cycles
    _, hold = schedule(writes)
    segments = 5 * ((PRESET_HOLD + 6) * REF_PERIOD + PRESET_SKIP)
    closure = (2 * CLOSE_FIT + 10) * REF_PERIOD
    live = hold * REF_PERIOD + segments + closure + TRACK_CYCLES * REF_PERIOD
    print(f"loop_cpu_estimate_min = {per_ns * 1e9 * live / 60:.1f}")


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
# Live loop run: start, preset segments, closure and tracking in one transient
# ----------------------------------------------------------------------------
class LiveLoop:
    """The whole loop deck in one ngspice transient. The DCO starts once; the
    bench halts the run to step the open-loop code (HOLD with the fine
    override follows the FINE and FRACTION registers), to set the
    reference's phase, and to close the loop."""

    def __init__(self, args, base):
        self.args = args
        self.run_dir = base / "loop"
        self.run_dir.mkdir(parents=True, exist_ok=True)
        for old in ("waves.txt", "trace.vcd", "window.txt"):
            (self.run_dir / old).unlink(missing_ok=True)
        self.reference = Reference(args.vdd, LIVE_CYCLES)
        self.port = RegisterPort(args.vdd)
        self.stop = self.reference.edges[-1]
        text, self.traced = write_deck(self.run_dir, args, self.reference.edges,
                                       self.stop, live=True)
        sources = {"vref": self.reference.value}
        if args.behavioural:
            sources["vwindow"] = self.reference.window
        self.spice = Spice(self.run_dir, text, sources)
        self.fine = None
        self.segments = 0

    def run_to(self, moment):
        """Runs on to moment, halting at each register write on the way."""
        port = self.port
        while (port.applied + 1 < len(port.moments)
               and port.moments[port.applied + 1] <= moment):
            port.applied += 1
            self.halt_at(port.moments[port.applied])
            for line in port.changes(port.applied):
                self.spice.command(line)
        if self.spice.now() < moment:
            self.halt_at(moment)

    def halt_at(self, moment):
        self.spice.run_to(moment, self.reference.corners(self.spice.now(), moment))

    def write(self, writes):
        """Writes from the middle of the next whole cycle; the cycle whose
        edge takes the last of them."""
        now = max(self.spice.now(), self.port.moments[-1])
        cycle = self.reference.cycle_after(now - REF_PERIOD / 2 + 1e-9)
        self.port.write(self.reference.edges[cycle] + REF_PERIOD / 2, writes)
        return cycle + len(writes)

    def time_error_line(self, start, cycles):
        """Runs over `cycles` reference cycles from start and fits the time
        error against the reference edge time."""
        first = self.reference.cycle_after(start)
        stop = self.reference.edges[first + cycles] - REF_PERIOD / 2
        self.run_to(stop + 1e-9)
        rows = self.errors(start, stop)
        if len(rows) < cycles - 1:
            fail(f"only {len(rows)} divided edges in a fit of {cycles} cycles")
        return fit_line([(t, e) for _, t, e in rows]), rows

    def errors(self, start, stop):
        self.spice.window(self.run_dir / "window.txt", start - 2e-9, stop + 1e-9)
        return time_errors(self.run_dir, self.args.vdd, start, stop, "window.txt")

    def trace(self):
        self.spice.command(f"eprvcd {' '.join(self.traced)} > {self.run_dir / 'trace.vcd'}")
        rows, _ = read_trace(self.run_dir, self.reference.edges, self.spice.now())
        return rows

    def start(self, codes):
        """Writes the sequencer's counts, halts while the logic is idle until
        `codes` (a future) gives the start band and fine code, then runs the
        bias, the DCO start and the restart into an open-loop HOLD at those
        codes. The codes must be in place before RUN: BIAS loads the fine
        code, and a band or fine step once the bypass has opened would
        settle with the tail filter's 20 us time constant. Returns what the
        future gave."""
        writes = [(BIAS_REGISTER, BIAS_CYCLES), (START_REGISTER, START_CYCLES),
                  (HOLD_REGISTER, HOLD_FOREVER)]
        self.run_to(self.port.write(self.reference.edges[2] + REF_PERIOD / 2, writes))
        waiting = time.time()
        result = codes.result()
        self.waited = time.time() - waiting
        (coarse, fine), _, _ = result
        self.fine = fine
        control = RUN | STORED_GAIN | BAND_OVERRIDE | FINE_OVERRIDE | TRACK_ONLY
        taken = self.write([(COARSE, SETTLE_FIELD | coarse), (FINE, NORM_FIELD | fine),
                            (FRACTION, 0), (CONTROL, control)])
        hold = taken + 1 + BIAS_CYCLES + START_CYCLES + 3
        progress(f"DCO start at band {coarse}, fine {fine}, about "
                 f"{self.minutes(self.reference.edges[hold] - self.spice.now()):.0f} min to HOLD")
        self.run_to(self.reference.edges[hold] + 1e-9)
        states = self.trace()
        if states[-1]["state"] != HOLD_STATE:
            fail(f"the sequencer is in state {states[-1]['state']}, not HOLD, "
                 f"at cycle {states[-1]['cycle']}")
        self.hold_cycle = state_cycle(states, HOLD_STATE)
        progress(f"HOLD from cycle {self.hold_cycle}")
        return result

    def set_code(self, word, extra=()):
        """Writes the open-loop code; the time from which it holds."""
        fine, fraction = divmod(word, FRAC_ONE)
        writes = []
        if fine != self.fine:
            writes.append((FINE, NORM_FIELD | fine))
        writes += [(FRACTION, fraction)] + list(extra)
        self.fine = fine
        taken = self.write(writes)
        # HOLD loads the word at the edge after the register takes it, and
        # the slowest bank input follows within two nanoseconds
        return self.reference.edges[taken + 1] + 2e-9

    def segment(self, word):
        """Time-error line of one open-loop code."""
        held = self.set_code(word)
        line, _ = self.time_error_line(held + PRESET_SKIP, PRESET_HOLD)
        self.segments += 1
        return line

    def close(self, word, kp, flip, start_error):
        """Holds the preset, steps the reference so that the divided edge
        lags the flip point by start_error, checks the step on the edges
        that follow and trims it, then starts tracking."""
        held = self.set_code(word, [(GAIN, kp)])
        (slope, intercept), _ = self.time_error_line(held + PRESET_SKIP, CLOSE_FIT)
        target = flip + start_error
        cycle = self.reference.cycle_after(self.spice.now() + 2e-9)
        predicted = slope * self.reference.edges[cycle] + intercept
        shift = predicted - target
        shift -= math.floor(shift / REF_PERIOD) * REF_PERIOD
        self.reference.shift(cycle, shift)
        # The sampler loads the divider more while it evaluates, so the step
        # moves the divided edge by more than the shift; the next edges show
        # by how much
        start = self.reference.edges[cycle + 1] - REF_PERIOD / 2
        self.run_to(self.reference.edges[cycle + CLOSE_FIT] + 1e-9)
        rows = self.errors(start, self.reference.edges[cycle + CLOSE_FIT] - REF_PERIOD / 2)
        if not rows:
            fail("no divided edge after the reference step")
        trim = sum(e for _, _, e in rows) / len(rows) - target
        self.reference.shift(self.reference.cycle_after(self.spice.now() + 2e-9), trim)
        taken = self.write([(HOLD_REGISTER, CLOSED_HOLD)])
        return taken + 1, shift, trim

    def track(self, first, cycles):
        """Runs tracking for `cycles` reference cycles from cycle `first`,
        with a progress line every PROGRESS_CYCLES."""
        stop = self.reference.edges[first] + (cycles + 1) * REF_PERIOD
        progress(f"tracking for {cycles} cycles, about {self.minutes(stop - self.spice.now()):.0f} min")
        for done in range(PROGRESS_CYCLES, cycles, PROGRESS_CYCLES):
            self.run_to(self.reference.edges[first + done])
            progress(f"tracking cycle {done} of {cycles}")
        self.run_to(stop)
        self.trace()
        self.spice.finish()
        return stop

    def minutes(self, seconds):
        return seconds * 1e9 * WALL_PER_NS / 60


def window_clauses(errors, tracking, back, preset_word, kp, flip):
    """Lock clauses of the LAST cycles that end back cycles before the last
    edge; time errors and tracking rows are aligned at the end."""
    end = len(errors) - back
    last = errors[end - LAST:end]
    rows = tracking[len(tracking) - back - LAST:len(tracking) - back]
    lock_point = sum(last) / len(last)
    peak = max(abs(e - lock_point) for e in last)
    rms = math.sqrt(sum((e - lock_point) ** 2 for e in last) / len(last))
    drift, _ = fit_line(list(enumerate(last)))
    words = [row["word"] for row in rows]
    word_move = (max(words) - min(words)) / FRAC_ONE
    decisions = [1 if row["early"] else -1 for row in rows]
    mean_word = sum(words) / len(words) / FRAC_ONE
    balance = sum(decisions) / len(decisions)
    preset_error = mean_word + kp / FRAC_ONE * balance - preset_word / FRAC_ONE
    clauses = {
        "te_peak": peak <= TE_BAND,
        "integral_move": word_move <= WORD_MOVE,
        "preset_error": abs(preset_error) <= PRESET_BAND,
        "flip_offset": abs(lock_point - flip) <= FLIP_BAND,
        "te_drift": abs(drift) <= DRIFT_LIMIT,
    }
    values = {"lock_point": lock_point, "peak": peak, "rms": rms,
              "drift": drift, "preset_error": preset_error,
              "word_move": word_move, "balance": balance}
    return clauses, values


def judge(args, run_dir, edges, stop, preset, preset_word, kp, flip):
    """Lock clauses and figures of the closed run."""
    trace, kick = read_trace(run_dir, edges, stop)
    tracking = [row for row in trace if row["state"] == TRACK_STATE]
    if len(tracking) < LAST + END_WINDOWS:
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
    clauses, values = window_clauses(errors, tracking, 0, preset_word, kp, flip)
    lock_point, peak, rms, drift, preset_error, word_move = (
        values[name] for name in ("lock_point", "peak", "rms", "drift",
                                  "preset_error", "word_move"))
    start_error = errors[0] - lock_point
    band = 0.1 * abs(start_error)
    settle = next((i for i in range(len(errors))
                   if all(abs(e - lock_point) <= band for e in errors[i:])), -1)
    balance = values["balance"]
    clauses["tracking_stayed"] = stayed
    clauses["slip_free"] = slip_free

    # Windows met, those wholly after the settling, and the end windows
    # that decide the verdict
    windows = min(len(errors), len(tracking)) - LAST + 1
    met = [all(window_clauses(errors, tracking, back, preset_word, kp,
                              flip)[0].values()) for back in range(windows)]
    late = [back for back in range(windows)
            if len(errors) - back - LAST >= max(settle, 0)]
    missed = [back for back in late if not met[back]]
    ending = range(min(END_WINDOWS, windows))
    end_missed = [back for back in ending if not met[back]]
    locked = stayed and slip_free and not end_missed

    # Supply current drift, the worst of the same end windows
    starts = [t for _, t, _ in rows if t + REF_PERIOD <= stop][-(LAST + len(ending) - 1):]
    currents = cycle_currents(run_dir / "waves.txt", starts)
    supply_drift = 0.0
    for back in ending:
        window = currents[len(currents) - back - LAST:len(currents) - back]
        slope, _ = fit_line(list(enumerate(window)))
        supply_drift = max(supply_drift, abs(slope) * LAST)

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
        "late_windows": len(late),
        "late_windows_missed": len(missed),
        "end_windows": len(ending),
        "end_windows_missed": len(end_missed),
    }
    if missed:
        figures["last_missed_window_end"] = len(errors) - min(missed)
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
        failed = [name for name, held in clauses.items() if not held]
        progress(f"not locked ({len(end_missed)} of {len(ending)} windows ending "
                 f"in the last {END_WINDOWS} cycles missed; the last window "
                 f"missed: {', '.join(failed) or 'none'}), so power_mw and "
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
    parser.add_argument("--start-error", type=float,
                        default=float(os.environ.get("LOOP_START_ERROR_PS", START_ERROR * 1e12)),
                        help="intended start error at closure, ps")
    parser.add_argument("--track-cycles", type=int,
                        default=int(os.environ.get("LOOP_TRACK_CYCLES", TRACK_CYCLES)))
    args = parser.parse_args()
    args.start_error *= 1e-12
    if not args.dir:
        fail("no run folder (SIGNOFF_DIR)")
    if not args.behavioural and not args.header:
        fail("no model header (SIGNOFF_HEADER)")
    if not args.behavioural and not args.netlist:
        fail("no cell netlist (SIGNOFF_NETLIST)")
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

    # The model stage runs while the live run waits with the logic idle; the
    # start codes come from the model's band search and the sampler's flip
    # point from the same stage. Hand-set codes skip the stage, so the flip
    # point is then measured by the sampler sweep alone.
    pool = concurrent.futures.ThreadPoolExecutor(1)
    if args.behavioural:
        stage_future = pool.submit(lambda: ((args.coarse, args.fine)
                                            if args.coarse is not None
                                            else BEHAVIOURAL_CODES, 0.0, None))
    elif args.coarse is not None:
        stage_future = pool.submit(lambda: ((args.coarse, args.fine),
                                            sampler_flip(args, base), None))
    else:
        def stage_codes():
            stage, fit = model_stage(args, base)
            coarse, fine, model_preset = model_search(fit)
            return (coarse, fine), stage["fit_sampler_flip_ps"] * 1e-12, (fit, model_preset)
        stage_future = pool.submit(stage_codes)

    live = LiveLoop(args, base)
    (coarse, fine), flip, model = live.start(stage_future)
    pool.shutdown()
    print(f"search_band = {coarse}")
    print(f"search_fine = {fine}")

    preset = preset_search(live, fine)
    preset_word = round(preset["exact"] * FRAC_ONE)
    if not 0 <= preset_word < 2048 * FRAC_ONE:
        fail(f"preset code {preset['exact']:.2f} lies outside the fine bank")
    kp = round(BETA / preset["unit_hz"] * FRAC_ONE)
    if not 0 < kp < FRAC_ONE:
        fail(f"proportional step of {kp} counts is out of range")

    closing = time.time()
    first, shift, trim = live.close(preset_word, kp, flip, args.start_error)
    stop = live.track(first, args.track_cycles)
    figures, start_error, settle = judge(args, live.run_dir, live.reference.edges,
                                         stop, preset, preset_word, kp, flip)
    figures["preset_rounds"] = preset["rounds"]
    figures["preset_segments"] = live.segments
    figures["preset_weight"] = preset["weight"]
    figures["kp_counts"] = kp
    figures["reference_step_ns"] = shift * 1e9
    figures["reference_trim_ps"] = trim * 1e12
    figures["model_stage_wait_s"] = live.waited
    figures["preset_wall_s"] = preset["wall"]
    figures["closed_wall_s"] = time.time() - closing
    figures["simulated_ns"] = stop * 1e9
    fit, model_preset = model if model is not None else (None, None)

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

    figures["bench_cpu_s"] = sum(
        use.ru_utime + use.ru_stime
        for use in (resource.getrusage(resource.RUSAGE_SELF),
                    resource.getrusage(resource.RUSAGE_CHILDREN)))
    figures["bench_wall_s"] = time.time() - started
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
