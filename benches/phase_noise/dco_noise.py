# ----------------------------------------------------------------------------
# dco_noise.py : DCO phase noise estimate by source
# ----------------------------------------------------------------------------

import concurrent.futures
import math
import os
import string
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches"))
import bank_codes  # noqa: E402
import slots  # noqa: E402

ISF_DECK = HERE / "isf_deck.sp"
CODE_DECK = HERE / "code_deck.sp"
DEVICE_DECK = HERE / "device_noise_deck.sp"
BIAS_DECK = HERE / "bias_noise_deck.sp"
TANK_DECK = HERE / "tank_ac_deck.sp"
COMMON_DECK = HERE / "common_mode_deck.sp"
DCO_CELL = ROOT / "analog" / "dco.sp"
CORE_CELL = ROOT / "analog" / "dco_core.sp"

BOLTZMANN = 1.380649e-23
F_TARGET = 1.6e9
FINE_MAX = bank_codes.FINE_MAX
DITHER_CENTRE = bank_codes.DITHER_CENTRE
TANKS = ("dht", "plain")

# ----------------------------------------------------------------------------
# Code search settings, seconds
# ----------------------------------------------------------------------------
# Both band ends at mid fine code and both fine ends in the middle band fit
# 1/f^2 = a + b band + c fine, the tank equation with capacitance linear in
# each code
SEARCH_CODES = ((0, 1024), (16, 0), (16, 1024), (16, FINE_MAX), (31, 1024))
SEARCH_FIRST = 10e-9
SEARCH_SETTLE = 5e-9
SEARCH_MEASURE = 2.5e-9
CODE_EDGE = 60e-12

# ----------------------------------------------------------------------------
# ISF settings
# ----------------------------------------------------------------------------
START_KICK = 1e-9
# The swing settles with about 1.5 ns after the start kick; the copies are
# compared from here
KICKS_FROM = 16e-9
KICK_COUNT = 20
# The phase after a kick at the tail settles with about 1.5 ns; six
# periods between kicks leave under 10% of a kick's phase unsettled, and it
# is counted to the next kick, a twentieth of a period on
KICK_SPACING_PERIODS = 6
KICK_SHARE = 1e-3            # of the differential tank charge swing
KICK_HALF_WIDTH = 5e-12      # triangle, so the charge is its peak times this
READ_WINDOW = 2e-9           # crossings averaged before each kick
SAME_BEFORE = 2e-15          # copies must agree before the first kick
MATCH_LIMIT = 20e-12         # a kick moves a crossing by well under 1 ps
ISF_HARMONICS = 8
KICK_NODES = {"dht": ("xp", "xn", "tail", "m"), "plain": ("xp", "xn", "tail")}

# ----------------------------------------------------------------------------
# Noise settings
# ----------------------------------------------------------------------------
NOISE_PHASES = 32
WHITE_FROM = 300e6           # device noise above this is taken as white
OFFSETS = np.logspace(4, 8, 41)
OFFSET_1MHZ = 1e6
HARMONICS = 8


class NoiseError(Exception):
    pass


def fail(message):
    raise NoiseError(message)


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------
def fill(template, run_dir, fields, extra=None):
    run_dir.mkdir(parents=True, exist_ok=True)
    text = string.Template(template.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    for name, content in (extra or {}).items():
        (run_dir / name).write_text(content)
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def run_ngspice(run_dir, outputs=("waves.txt",)):
    """Runs deck.sp in run_dir; returns the CPU seconds it took."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # Reaped with wait4 for this run's own CPU, because other threads run
    # ngspice at the same time
    process = slots.popen(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                          cwd=run_dir, stdout=subprocess.DEVNULL,
                          stderr=subprocess.STDOUT, env=environment)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if "error" in line.lower().replace("reltol", "")]
    if process.returncode != 0 or bad:
        fail(f"ngspice failed in {run_dir}: {bad[:5]}")
    for name in outputs:
        if not (run_dir / name).exists():
            fail(f"no {name} written in {run_dir}")
    return usage.ru_utime + usage.ru_stime


def read_columns(path, names=None):
    """Columns of a wrdata file with vector names, as arrays."""
    with open(path) as handle:
        header = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path} does not parse: {error}")
    if data.shape[0] < 1 or data.shape[1] != len(header):
        fail(f"{path} holds {data.shape} values under {len(header)} names")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in (names or []) if name not in columns]
    if missing:
        fail(f"{path} lacks columns {missing}")
    return columns


def crossings(times, values, rising=True):
    """Linearly interpolated zero crossings."""
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    share = values[index] / (values[index] - values[index + 1])
    return times[index] + share * (times[index + 1] - times[index])


# ----------------------------------------------------------------------------
# Assemblies from the product's dco cell
# ----------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def dco_cell():
    """Ports and instances (name, nodes, master) of the dco subcircuit."""
    ports, instances, inside = None, [], False
    for line in logical_lines(DCO_CELL.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "dco":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            instances.append((words[0], words[1:-1], words[-1]))
    if not ports or not instances:
        fail(f"no dco subcircuit in {DCO_CELL}")
    return ports, instances


def assemblies():
    """Text of the four deck-level assemblies: the product DCO and the
    plain LC DCO with the tail and m brought out, and both tanks without
    the core."""
    ports, instances = dco_cell()
    masters = {master for _, _, master in instances}
    for needed in ("dco_core", "coil_l1", "coil_l2", "tank_c2"):
        if needed not in masters:
            fail(f"dco holds no {needed}")
    tail = next(nodes[4] for _, nodes, master in instances if master == "dco_core")
    common = next(nodes[0] for _, nodes, master in instances if master == "coil_l2")
    codes = [port for port in ports if port in bank_codes.CODE_PINS]

    def subckt(name, extra, keep, rename):
        lines = [f".subckt {name} {' '.join(ports + extra)}"]
        for instance, nodes, master in instances:
            if keep(master):
                nodes = [rename.get(node, node) for node in nodes]
                lines.append(f"{instance} {' '.join(nodes)} {master}")
        lines.append(f".ends {name}")
        return lines

    def no_core(master):
        return master != "dco_core"

    def plain(master):
        return master not in ("coil_l2", "tank_c2")

    text = ["* Generated by dco_noise.py from the dco cell; not to be edited"]
    text += subckt("dco_dht", [tail, common], lambda master: True, {})
    text += subckt("dco_plain", [tail], plain, {common: "vss"})
    text += subckt("tank_dht", [tail, common], no_core, {})
    text += subckt("tank_plain", [tail], lambda master: no_core(master)
                   and plain(master), {common: "vss"})
    return "\n".join(text) + "\n", ports, codes


def copy_text(tank, index, ports, codes, kind="dco"):
    """Bias and DCO copy number index, nodes suffixed with the index."""
    suffix = f"_{index}"
    extra = ["tail", "m"] if tank == "dht" else ["tail"]
    shared = {"vdd": "vdd", "vss": "vss", "bypass": "bypass", "dco_en": "dco_en"}
    nodes = [shared.get(port, port + suffix) for port in ports + extra]
    lines = [f"iref{suffix}  vdd  iref{suffix}  20u",
             f"riref{suffix} vdd  iref{suffix}  10meg",
             f"xbias{suffix} vdd vss iref{suffix} pd vbias_dco{suffix} "
             f"vbias_cml{suffix}  bias"]
    lines += [f"r{code}{suffix}  code_{code}  {code}{suffix}  1k" for code in codes]
    body = " ".join(nodes)
    lines.append(f"x{kind}{suffix} {body} {kind}_{tank}")
    return "\n".join(lines)


def code_feeds(codes):
    return "\n".join(f"r{code}  code_{code}  {code}  1k" for code in codes)


def static_codes(codes, band, fine, vdd):
    levels = bank_codes.code_voltages(band, fine, DITHER_CENTRE, vdd)
    return "\n".join(f"v{code}  code_{code}  0  {levels[code]}" for code in codes)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------
# About 0.1% of the differential tank charge: 4.95 pF across xp-xn at
# 1.6 GHz with 2.0 nH, times a 1.1 V peak
KICK_CHARGE = 5e-15
TANK_INDUCTANCE = 2.0e-9     # across xp-xn, coil_l1
SAVED_NODES = ("xp", "xn", "tail", "m")


def kick_times(period):
    spacing = KICK_SPACING_PERIODS * period + period / KICK_COUNT
    return [KICKS_FROM + k * spacing for k in range(KICK_COUNT)], spacing


def kick_source(name, node, times, charge):
    peak = charge / KICK_HALF_WIDTH
    points = ["0 0"]
    for moment in times:
        points.append(f"{moment - KICK_HALF_WIDTH:.6e} 0 {moment:.6e} {peak:.6e} "
                      f"{moment + KICK_HALF_WIDTH:.6e} 0")
    return f"{name} 0 {node} pwl({' '.join(points)})"


def isf_run(setup, run_dir, tank, band, fine, period, max_step="{dco_tmax}",
            charge=KICK_CHARGE, nodes=None):
    """One deck: copy 0 unkicked, then one copy kicked at each node."""
    tanks_text, ports, codes = assemblies()
    nodes = list(nodes or KICK_NODES[tank])
    times, spacing = kick_times(period)
    copies, kicks = [], []
    for index in range(len(nodes) + 1):
        copies.append(copy_text(tank, index, ports, codes))
        kicks.append(f"ikstart_{index} 0 xp_{index} "
                     f"pulse(0 1m {START_KICK:.6e} 20p 20p 200p 1)")
    for index, node in enumerate(nodes, 1):
        kicks.append(kick_source(f"ikick_{index}", f"{node}_{index}", times, charge))
    saves = [f"v(xp_{i})" for i in range(len(nodes) + 1)]
    saves += [f"v(xn_{i})" for i in range(len(nodes) + 1)]
    saves += [f"v({node}_0)" for node in SAVED_NODES[2:] if node in KICK_NODES[tank]]
    saves += ["v(xdco_0.xcore.gate)"]
    stop = times[-1] + spacing
    fields = {
        "header": setup["header"], "netlist": setup["netlist"], "root": ROOT,
        "vdd": f"{setup['vdd']}",
        "code_sources": static_codes(codes, band, fine, setup["vdd"]),
        "copies": "\n\n".join(copies), "kicks": "\n".join(kicks),
        "saves": " ".join(saves), "stop": f"{stop:.6e}",
        "save_from": f"{KICKS_FROM - READ_WINDOW - 2e-9:.6e}",
        "max_step": max_step,
    }
    fill(ISF_DECK, run_dir, fields, {"tanks.sp": tanks_text})
    cpu = run_ngspice(run_dir)
    columns = read_columns(run_dir / "waves.txt", saves)
    return analyse_isf(columns, nodes, times, stop, charge), columns, cpu


def time_shift(columns, index, start, stop):
    """Mean crossing time of copy index less copy 0's, over a window; each
    crossing of copy 0 is paired with the nearest of copy index."""
    times = columns["time"]
    shifts = []
    for rising in (True, False):
        edges = []
        for copy in (0, index):
            difference = columns[f"v(xp_{copy})"] - columns[f"v(xn_{copy})"]
            edges.append(crossings(times, difference, rising))
        reference = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
        if len(reference) < 2 or len(edges[1]) < 2:
            fail(f"copy {index}: under two crossings in "
                 f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        nearest = np.clip(np.searchsorted(edges[1], reference), 1, len(edges[1]) - 1)
        pick = np.where(np.abs(edges[1][nearest - 1] - reference)
                        < np.abs(edges[1][nearest] - reference), nearest - 1, nearest)
        offset = edges[1][pick] - reference
        if np.max(np.abs(offset)) > MATCH_LIMIT:
            fail(f"copy {index} is {np.max(np.abs(offset)) * 1e12:.1f} ps off copy 0")
        shifts.extend(offset)
    return float(np.mean(shifts)), float(np.max(shifts) - np.min(shifts))


def analyse_isf(columns, nodes, times, stop, charge):
    """Phase shift of every kick in rad/C at its tank phase, for each node."""
    moments = columns["time"]
    reference = columns["v(xp_0)"] - columns["v(xn_0)"]
    rising = crossings(moments, reference)
    settled = rising[rising < times[0]]
    if len(settled) < 4:
        fail("the unkicked copy has under four periods before the first kick")
    period = float(np.mean(np.diff(settled[-4:])))
    window = (moments >= times[0] - READ_WINDOW) & (moments < times[0])
    swing = float(np.max(np.abs(reference[window])))
    result = {"period": period, "swing": swing, "nodes": {}}
    ends = times[1:] + [stop]
    for index, node in enumerate(nodes, 1):
        before, _ = time_shift(columns, index, times[0] - READ_WINDOW, times[0] - 50e-12)
        if abs(before) > SAME_BEFORE:
            fail(f"copy {index} is {before * 1e15:.1f} fs off before its first kick")
        shifts, spreads, phases = [before], [], []
        for moment, end in zip(times, ends):
            shift, spread = time_shift(columns, index, end - READ_WINDOW, end - 50e-12)
            shifts.append(shift)
            spreads.append(spread)
            last = rising[rising <= moment][-1]
            phases.append(((moment - last) / period) % 1.0)
        steps = np.diff(shifts)
        sensitivity = -2 * math.pi * steps / period / charge
        result["nodes"][node] = {"phase": np.array(phases),
                                 "isf": sensitivity,
                                 "spread": float(np.max(spreads))}
    return result


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------
def stepped_codes(codes, segments, vdd):
    """One PWL source a bank pin, changing at each segment start."""
    lines = []
    levels = [bank_codes.code_voltages(band, fine, DITHER_CENTRE, vdd)
              for band, fine in (segment["code"] for segment in segments)]
    for code in codes:
        points = [f"0 {levels[0][code]}"]
        for before, after, segment in zip(levels, levels[1:], segments[1:]):
            if before[code] != after[code]:
                points.append(f"{segment['start']:.6e} {before[code]} "
                              f"{segment['start'] + CODE_EDGE:.6e} {after[code]}")
        lines.append(f"v{code}  code_{code}  0  pwl({' '.join(points)})")
    return "\n".join(lines)


def segment_frequency(times, difference, start, stop):
    edges = crossings(times, difference)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        fail(f"under three periods in {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def search_codes(setup, run_dir, tank):
    """Band and fine code nearest F_TARGET from a few measured codes and the
    tank equation. Returns (band, fine, predicted Hz, cpu s)."""
    tanks_text, ports, codes = assemblies()
    segments, moment = [], SEARCH_FIRST
    for code in SEARCH_CODES:
        segments.append({"code": code, "start": moment,
                         "from": moment + SEARCH_SETTLE,
                         "to": moment + SEARCH_SETTLE + SEARCH_MEASURE})
        moment += SEARCH_SETTLE + SEARCH_MEASURE
    fields = {
        "header": setup["header"], "netlist": setup["netlist"], "root": ROOT,
        "vdd": f"{setup['vdd']}",
        "code_sources": stepped_codes(codes, segments, setup["vdd"]),
        "copies": copy_text(tank, 0, ports, codes),
        "kick_at": f"{START_KICK:.6e}", "stop": f"{moment + 0.1e-9:.6e}",
    }
    fill(CODE_DECK, run_dir, fields, {"tanks.sp": tanks_text})
    cpu = run_ngspice(run_dir)
    columns = read_columns(run_dir / "waves.txt", ["v(xp_0)", "v(xn_0)"])
    difference = columns["v(xp_0)"] - columns["v(xn_0)"]
    rows = []
    for segment in segments:
        frequency = segment_frequency(columns["time"], difference,
                                      segment["from"], segment["to"])
        rows.append((1.0, segment["code"][0], segment["code"][1], frequency ** -2))
    matrix = np.array([row[:3] for row in rows])
    values = np.array([row[3] for row in rows])
    (offset, per_band, per_fine), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    target = F_TARGET ** -2
    # The band whose fine range holds the target nearest its middle
    band = int(round((target - offset - per_fine * 1024) / per_band))
    band = min(max(band, 0), 31)
    fine = int(round((target - offset - per_band * band) / per_fine))
    fine = min(max(fine, 0), FINE_MAX)
    predicted = (offset + per_band * band + per_fine * fine) ** -0.5
    measured = {segment["code"]: row[3] ** -0.5 for segment, row in zip(segments, rows)}
    return {"band": band, "fine": fine, "predicted": predicted,
            "measured": measured, "cpu": cpu}


# ----------------------------------------------------------------------------
# Device noise at points of the cycle
# ----------------------------------------------------------------------------
# Core devices, the tank node each drain drives and the nodes of its gate
# and source
CORE_DEVICES = {"xmpair_p": ("xp", "xn", "vss"), "xmpair_n": ("xn", "xp", "vss"),
                "xmtail": ("tail", "gate", "vdd")}


def core_devices(netlist):
    """Kit model and parameters of the core devices, from the netlist."""
    found, inside = {}, False
    for line in logical_lines(Path(netlist).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == "dco_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() in CORE_DEVICES:
            plain = [word for word in words[1:] if "=" not in word]
            found[words[0].lower()] = (plain[4], " ".join(
                word for word in words[1:] if "=" in word))
    missing = set(CORE_DEVICES) - set(found)
    if missing:
        fail(f"dco_core in the netlist lacks {sorted(missing)}")
    return found


def cycle_points(columns, tank, before):
    """Node voltages of the unkicked copy at NOISE_PHASES points of the last
    whole period before a moment, phase 0 at the rising crossing."""
    times = columns["time"]
    edges = crossings(times, columns["v(xp_0)"] - columns["v(xn_0)"])
    edges = edges[edges < before]
    if len(edges) < 2:
        fail("no whole period before the first kick")
    start, period = edges[-2], edges[-1] - edges[-2]
    moments = start + period * np.arange(NOISE_PHASES) / NOISE_PHASES
    names = {"xp": "v(xp_0)", "xn": "v(xn_0)", "tail": "v(tail_0)",
             "gate": "v(xdco_0.xcore.gate)"}
    if tank == "dht":
        names["m"] = "v(m_0)"
    return {node: np.interp(moments, times, columns[name])
            for node, name in names.items()}


def device_noise(setup, run_dir, points):
    """Drain noise current density of every core device at every phase, A^2/Hz
    over frequency, and the tail's gm at every phase."""
    models = core_devices(setup["netlist"])
    vdd = setup["vdd"]
    lines, analyses, outputs = [], [], []
    for phase in range(NOISE_PHASES):
        level = {node: values[phase] for node, values in points.items()}
        level.update({"vss": 0.0, "vdd": vdd})
        for device, (drain, gate, source) in CORE_DEVICES.items():
            tag = f"{device[2:]}_{phase}"
            model, parameters = models[device]
            body = "vdd" if source == "vdd" else "0"
            lines += [f"* {device} at phase {phase}",
                      f"vd_{tag}  d_{tag}  0  {level[drain]:.6f}",
                      f"vm_{tag}  d_{tag}  n_{tag}  0",
                      f"vg_{tag}  g_{tag}  0  {level[gate]:.6f}  ac 1",
                      f"x_{tag}  n_{tag} g_{tag} {body} {body}  {model}  {parameters}",
                      f"f_{tag}  0  o_{tag}  vm_{tag}  1",
                      f"r_{tag}  o_{tag}  0  1  noisy=0"]
            analyses += [f"noise v(o_{tag}) vin dec 5 1e3 1e10", "setplot noise1",
                         f"wrdata noise_{tag}.txt onoise_spectrum", "destroy all"]
            outputs.append(f"noise_{tag}.txt")
    gm_names = [f"o_tail_{phase}" for phase in range(NOISE_PHASES)]
    currents = " ".join(f"i(vm_tail_{phase})" for phase in range(NOISE_PHASES))
    analyses = (["set wr_singlescale", "set wr_vecnames", "set numdgt=10", "op",
                 f"wrdata current.txt {currents}", "ac lin 2 1e3 2e3",
                 "wrdata gm.txt " + " ".join(f"vm({name})" for name in gm_names)]
                + analyses)
    fields = {"header": setup["header"], "vdd": f"{vdd}",
              "devices": "\n".join(lines), "analyses": "\n".join(analyses)}
    fill(DEVICE_DECK, run_dir, fields)
    cpu = run_ngspice(run_dir, ["gm.txt", "current.txt"] + outputs)
    spectra, frequency = {}, None
    for device in CORE_DEVICES:
        rows = []
        for phase in range(NOISE_PHASES):
            columns = read_columns(run_dir / f"noise_{device[2:]}_{phase}.txt")
            names = list(columns)
            frequency = columns[names[0]]
            rows.append(columns[names[1]] ** 2)
        spectra[device] = np.array(rows)
    gm_columns = read_columns(run_dir / "gm.txt")
    gm = np.array([gm_columns[f"vm({name})"][0] for name in gm_names])
    return {"frequency": frequency, "spectra": spectra, "gm_tail": gm,
            "tail_current": tail_current(run_dir), "cpu": cpu}


def tail_current(run_dir):
    columns = read_columns(run_dir / "current.txt")
    values = [abs(columns[name][0]) for name in columns if name.startswith("i(")]
    if len(values) != NOISE_PHASES:
        fail(f"{len(values)} tail currents in {run_dir}")
    return float(np.mean(values))


# ----------------------------------------------------------------------------
# Bias noise through the filter
# ----------------------------------------------------------------------------
def core_probe(netlist):
    """dco_core with its filter nodes as ports, and the kit resistor lines
    of the filter and gate resistors."""
    body, ports, inside, resistors = [], None, False, {}
    for line in logical_lines(Path(netlist).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "dco_core":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
            if words[0].lower() in ("xrfilter", "xrgate"):
                resistors[words[0].lower()] = words
    if not ports or set(resistors) != {"xrfilter", "xrgate"}:
        fail("dco_core in the netlist lacks its filter or gate resistor")
    internal = {node for words in resistors.values() for node in words[1:3]}
    if internal != {"filter_in", "hold", "gate"}:
        fail(f"filter resistors join {sorted(internal)}, not filter_in, hold, gate")
    text = ["* Generated by dco_noise.py from dco_core; not to be edited",
            f".subckt dco_core_probe {' '.join(ports)} filter_in hold gate"]
    text += body + [".ends dco_core_probe"]

    def copy(words, node):
        parameters = " ".join(word for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        return f"{words[0]}_copy {node} 0 0 {plain[3]} {parameters}"

    return ("\n".join(text) + "\n", copy(resistors["xrfilter"], "filter_a"),
            copy(resistors["xrgate"], "gate_a"))


def bias_noise(setup, run_dir, levels):
    """Gate noise of the bias mirrors and of the two resistors, V^2/Hz."""
    probe, filter_copy, gate_copy = core_probe(setup["netlist"])
    fields = {"header": setup["header"], "netlist": setup["netlist"],
              "vdd": f"{setup['vdd']}", "filter_copy": filter_copy,
              "gate_copy": gate_copy,
              **{node: f"{levels[node]:.6f}" for node in ("xp", "xn", "tail")}}
    fill(BIAS_DECK, run_dir, fields, {"core_probe.sp": probe})
    outputs = ["resistors.txt", "noise_filter.txt", "noise_gate.txt", "noise_input.txt"]
    cpu = run_ngspice(run_dir, outputs)
    values = read_columns(run_dir / "resistors.txt")
    resistance = {}
    for name, column in (("filter", "i(vfilter_value)"), ("gate", "i(vgate_value)")):
        current = abs(values[column][0])
        if not current > 0:
            fail(f"no current through the {name} resistor copy")
        resistance[name] = 0.1 / current
    kelvin = setup["temp"] + 273.15
    spectra = {}
    for name in ("filter", "gate"):
        columns = read_columns(run_dir / f"noise_{name}.txt")
        frequency = columns["frequency"]
        output, referred = columns["onoise_spectrum"], columns["inoise_spectrum"]
        # inoise is onoise over the probe's transfer to the gate
        transfer = (output / referred) ** 2
        spectra[name] = 4 * BOLTZMANN * kelvin / resistance[name] * transfer
        spectra["mirrors"] = output ** 2
    input_noise = read_columns(run_dir / "noise_input.txt")["onoise_spectrum"] ** 2
    return {"frequency": frequency, "spectra": spectra, "input": input_noise,
            "resistance": resistance, "cpu": cpu}


# ----------------------------------------------------------------------------
# Passive tank and common mode
# ----------------------------------------------------------------------------
def tank_ports(tank):
    return ["xp", "xn", "tail", "m"] if tank == "dht" else ["xp", "xn", "tail"]


def tank_instance(tank, ports):
    unused = {"vbias_dco": "vss", "bypass": "vss", "dco_en": "vss"}
    nodes = [unused.get(port, port) for port in ports] + tank_ports(tank)[2:]
    lines = [f"xtank {' '.join(nodes[:12])}"]
    lines += [f"+ {' '.join(nodes[i:i + 12])}" for i in range(12, len(nodes), 12)]
    return "\n".join(lines + [f"+ tank_{tank}"])


def tank_admittance(setup, run_dir, tank, band, fine, frequency, tail_level):
    """Node admittance matrix of the tank without the core at each harmonic
    of the running frequency, {n: matrix}."""
    tanks_text, ports, codes = assemblies()
    nodes = tank_ports(tank)
    sources = [f"iport_{node}  0  {node}  dc 0  ac 0" for node in nodes]
    analyses = []
    for harmonic in range(1, HARMONICS + 1):
        point = harmonic * frequency
        for node in nodes:
            analyses += [f"alter iport_{other} acmag = {1 if other == node else 0}"
                         for other in nodes]
            analyses.append(f"ac lin 1 {point:.6e} {point:.6e}")
            names = []
            for seen in nodes:
                analyses += [f"let re_{seen} = real(v({seen}))",
                             f"let im_{seen} = imag(v({seen}))"]
                names += [f"re_{seen}", f"im_{seen}"]
            analyses += [f"wrdata port_{harmonic}_{node}.txt {' '.join(names)}",
                         "destroy all"]
    fields = {"header": setup["header"], "netlist": setup["netlist"],
              "vdd": f"{setup['vdd']}",
              "code_sources": static_codes(codes, band, fine, setup["vdd"]) + "\n"
              + code_feeds(codes),
              "tail": f"{tail_level:.6f}",
              "tank_instance": tank_instance(tank, ports),
              "port_sources": "\n".join(sources),
              "analyses": "\n".join(analyses)}
    fill(TANK_DECK, run_dir, fields, {"tanks.sp": tanks_text})
    outputs = [f"port_{n}_{node}.txt" for n in range(1, HARMONICS + 1) for node in nodes]
    cpu = run_ngspice(run_dir, outputs)
    matrices = {}
    for harmonic in range(1, HARMONICS + 1):
        impedance = np.zeros((len(nodes), len(nodes)), complex)
        for column, node in enumerate(nodes):
            values = read_columns(run_dir / f"port_{harmonic}_{node}.txt")
            for row, seen in enumerate(nodes):
                impedance[row, column] = (values[f"re_{seen}"][0]
                                          + 1j * values[f"im_{seen}"][0])
        matrices[harmonic] = np.linalg.inv(impedance)
    return matrices, cpu


COMMON_POINTS = 601
COMMON_SPAN = (1.2, 3.6)     # of the running frequency


def common_mode(setup, run_dir, tank, band, fine, frequency):
    """Frequency of least common-mode impedance of the whole DCO, over twice
    the running frequency."""
    tanks_text, ports, codes = assemblies()
    fields = {"header": setup["header"], "netlist": setup["netlist"], "root": ROOT,
              "vdd": f"{setup['vdd']}",
              "code_sources": static_codes(codes, band, fine, setup["vdd"]),
              "copies": copy_text(tank, 0, ports, codes),
              "points": COMMON_POINTS,
              "start": f"{COMMON_SPAN[0] * frequency:.6e}",
              "stop": f"{COMMON_SPAN[1] * frequency:.6e}"}
    fill(COMMON_DECK, run_dir, fields, {"tanks.sp": tanks_text})
    cpu = run_ngspice(run_dir, ["common_mode.txt"])
    columns = read_columns(run_dir / "common_mode.txt", ["frequency", "zcm"])
    least = int(np.argmin(columns["zcm"]))
    if least in (0, len(columns["zcm"]) - 1):
        fail(f"the common-mode impedance has no minimum in "
             f"{COMMON_SPAN[0]} to {COMMON_SPAN[1]} f0 ({tank})")
    return {"ratio": columns["frequency"][least] / (2 * frequency),
            "least_ohm": float(columns["zcm"][least]),
            "at_2f0_ohm": float(np.interp(2 * frequency, columns["frequency"],
                                          columns["zcm"])),
            "cpu": cpu}


# ----------------------------------------------------------------------------
# Phase noise from the ISF and the sources
# ----------------------------------------------------------------------------
def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    """Complex coefficients H_n, n = 0..harmonics, of h(x) = sum H_n e^(j n x)
    with H_-n = conj(H_n), by least squares over the kick phases (cycles)."""
    angle = 2 * math.pi * np.asarray(phases)
    columns = [np.ones_like(angle)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * angle), np.sin(n * angle)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)
    coefficients = [complex(solution[0])]
    for n in range(1, harmonics + 1):
        a, b = solution[2 * n - 1], solution[2 * n]
        coefficients.append(complex(a, -b) / 2)
    residual = values - np.array(columns).T @ solution
    return np.array(coefficients), float(np.sqrt(np.mean(residual ** 2)))


def evaluate(coefficients, phases):
    angle = 2 * math.pi * np.asarray(phases)
    result = np.full(angle.shape, coefficients[0].real)
    for n, value in enumerate(coefficients[1:], 1):
        result += 2 * (value * np.exp(1j * n * angle)).real
    return result


def shifted(coefficients, share):
    """Coefficients of h(x + share cycles)."""
    return np.array([value * np.exp(2j * math.pi * n * share)
                     for n, value in enumerate(coefficients)])


def spectrum_at(frequency, values, points):
    """Log-log interpolation of a density over frequency."""
    return np.exp(np.interp(np.log(points), np.log(frequency),
                            np.log(np.maximum(values, 1e-40))))


def phase_noise(isf, devices, bias, admittance, tank, kelvin, offsets=OFFSETS):
    """L(f) in dBc/Hz by group at the offsets, white and low-frequency parts."""
    phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    sensitivity = {node: evaluate(coefficients, phases)
                   for node, coefficients in isf.items()}
    radian = (2 * math.pi * offsets) ** 2
    frequency = devices["frequency"]
    spectra = devices["spectra"]

    def device_parts(device, node):
        rows = spectra[device]
        white = np.array([spectrum_at(frequency, row, [WHITE_FROM])[0] for row in rows])
        flicker = np.array([np.maximum(spectrum_at(frequency, row, offsets) - level, 0)
                            for row, level in zip(rows, white)])
        h = sensitivity[node]
        white_part = np.mean(h ** 2 * white) / 2 / radian
        low_part = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2 / 2 / radian
        return white_part, low_part

    pair_white, pair_low = [a + b for a, b in zip(device_parts("xmpair_p", "xp"),
                                                  device_parts("xmpair_n", "xn"))]
    tail_white, tail_low = device_parts("xmtail", "tail")

    # Gate noise reaches the tail current through gm at each phase, and only
    # its baseband matters, because the filter holds the gate at the harmonics
    gain = np.mean(sensitivity["tail"] * devices["gm_tail"]) ** 2
    gate = {name: spectrum_at(bias["frequency"], values, offsets)
            for name, values in bias["spectra"].items()}
    resistor_low = gain * (gate["filter"] + gate["gate"]) / 2 / radian
    bias_low = gain * gate["mirrors"] / 2 / radian

    # Twiss: port noise currents with 4kT Re(Y) at each harmonic
    nodes = tank_ports(tank)
    passive = 0.0
    for harmonic, matrix in admittance.items():
        vector = np.array([isf[node][harmonic] if harmonic < len(isf[node]) else 0
                           for node in nodes])
        density = 2 * BOLTZMANN * kelvin * (matrix.real + matrix.real.T)
        passive += float(np.real(np.conj(vector) @ density @ vector))
    passive_white = passive / radian

    groups = {"pair": pair_white + pair_low,
              "tail": tail_white + tail_low + resistor_low,
              "bias": bias_low,
              "passive": passive_white}
    white = pair_white + tail_white + passive_white
    low = pair_low + tail_low + resistor_low + bias_low
    return {"groups": groups, "white": white, "low": low, "total": white + low}


def decibels(value):
    return 10 * math.log10(value)


def corner(offsets, white, low):
    """Offset where the up-converted low-frequency sources equal the white
    ones, from the log-log crossing of their ratio."""
    ratio = np.log(low / white)
    below = np.nonzero((ratio[:-1] >= 0) & (ratio[1:] < 0))[0]
    if not len(below):
        fail("the low-frequency sources never cross the white ones in "
             f"{offsets[0]:.0e} to {offsets[-1]:.0e} Hz")
    i = below[-1]
    share = ratio[i] / (ratio[i] - ratio[i + 1])
    return float(np.exp(np.log(offsets[i]) + share * np.log(offsets[i + 1] / offsets[i])))


def at_offset(values, offset=OFFSET_1MHZ, offsets=OFFSETS):
    return float(np.exp(np.interp(math.log(offset), np.log(offsets), np.log(values))))


def xn_from_xp(coefficients):
    return shifted(coefficients, 0.5)


def measure(setup, folder, band, fine, tank="dht", period=1 / F_TARGET,
            symmetric=False, max_step="{dco_tmax}"):
    """Phase noise of one tank at one code. With symmetric set, the xn ISF
    is the xp ISF half a period on, and xn gets no copy of its own."""
    started = time.time()
    base = Path(folder)
    nodes = [node for node in KICK_NODES[tank] if not (symmetric and node == "xn")]
    found, columns, isf_cpu = isf_run(setup, base / f"isf_{tank}", tank, band,
                                      fine, period, max_step, nodes=nodes)
    period = found["period"]
    frequency = 1 / period
    isf, residuals = {}, {}
    for node, row in found["nodes"].items():
        isf[node], residuals[node] = fourier_fit(row["phase"], row["isf"])
    measured_xn = isf.get("xn")
    if symmetric or measured_xn is None:
        isf["xn"] = xn_from_xp(isf["xp"])
    times, _ = kick_times(period)
    points = cycle_points(columns, tank, times[0])
    levels = {node: float(np.mean(values)) for node, values in points.items()}
    devices = device_noise(setup, base / f"devices_{tank}", points)
    bias = bias_noise(setup, base / f"bias_{tank}", levels)
    admittance, tank_cpu = tank_admittance(setup, base / f"tank_{tank}", tank, band,
                                           fine, frequency, levels["tail"])
    kelvin = setup["temp"] + 273.15
    noise = phase_noise(isf, devices, bias, admittance, tank, kelvin)
    result = {
        "tank": tank, "band": band, "fine": fine, "frequency": frequency,
        "swing": found["swing"], "tail_current": devices["tail_current"],
        "isf": isf, "isf_residual": residuals, "noise": noise, "bias": bias,
        "kick_share": KICK_CHARGE * (2 * math.pi * frequency) ** 2
        * TANK_INDUCTANCE / found["swing"],
        "spread": max(row["spread"] for row in found["nodes"].values()),
        "white_1mhz": at_offset(noise["white"]),
        "total_1mhz": at_offset(noise["total"]),
        "groups_1mhz": {name: at_offset(values)
                        for name, values in noise["groups"].items()},
        "corner": corner(OFFSETS, noise["white"], noise["low"]),
        "isf_rms": {node: float(np.sqrt(np.mean(evaluate(c, np.arange(64) / 64) ** 2)))
                    for node, c in isf.items()},
        "isf_mean": {node: float(c[0].real) for node, c in isf.items()},
    }
    if measured_xn is not None:
        expected = xn_from_xp(isf["xp"])
        grid = np.arange(64) / 64
        result["xn_asymmetry"] = float(
            np.sqrt(np.mean((evaluate(measured_xn, grid) - evaluate(expected, grid)) ** 2))
            / result["isf_rms"]["xp"])
    if tank == "dht":
        result["common_mode"] = common_mode(setup, base / f"common_{tank}", tank,
                                            band, fine, frequency)
    result["cpu"] = isf_cpu + devices["cpu"] + bias["cpu"] + tank_cpu + \
        result.get("common_mode", {}).get("cpu", 0.0)
    result["wall"] = time.time() - started
    return result
