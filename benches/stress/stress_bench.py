#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stress_bench.py : bank device voltages over a settled DCO cycle
# ----------------------------------------------------------------------------
"""Stress bench. Prints name = number figures for signoff.

Run from the project root with the SIGNOFF_* variables set, or by hand with
--dir, --header and --netlist.
"""

import argparse
import os
import resource
import string
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import bank_codes  # noqa: E402
import slots  # noqa: E402
from priority import yield_cpu  # noqa: E402
from usage import bench_cpu_seconds  # noqa: E402
DECK = ROOT / "benches" / "stress" / "stress_deck.sp"
BANKS = ("coarse_bank", "fine_bank", "dither_bank")
MOSFETS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
# Coarse 0 at fine 0 has the largest swing (1.29 V peak differential at tt,
# against 0.98 V at coarse 31 and fine full scale) with every coarse switch
# node and every fine unit off. With every bit on, the switch gates are
# lifted above vdd through the switch overlap, so coarse 31 at fine full
# scale is run as well. Coarse 12 at fine 1024, the band the loop runs in at
# tt, pulls m and the on switch nodes furthest below ground (0.032 V at tt,
# against 0.030 V at coarse 31). The DCO alone took about 0.16 s of CPU a
# DCO cycle at tt, so a corner takes about five minutes.
CODES = ((0, 0), (12, 1024), (31, 2047))
DITHER_ON = bank_codes.DITHER_CENTRE
ENABLE = 20e-9
START_STOP = 500e-9          # start run with the tank shorted
START_STEP = 1e-9            # nothing oscillates in the start run
CONDUCTING = 0.9             # kick at this share of the settled supply current
SETTLED = 0.01               # bypass opens once within this of its final value
KICK_TO_STOP = 80e-9         # the swing check below confirms it has settled
OPEN_TO_STOP = 20e-9
SAVED = 12e-9                # waveform kept before the stop
CYCLE_WINDOW = 2e-9          # judged window at the end, three DCO cycles
SWING_DRIFT = 0.01           # peak swing change allowed over the last 10 ns


def fail(message):
    print(f"stress_bench: {message}", file=sys.stderr)
    sys.exit(1)


def logical_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, master), ...])} from netlist files."""
    circuits, current = {}, None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                circuits[current] = (words[2:], [])
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] == "x":
                plain = [w for w in words[1:] if "=" not in w]
                circuits[current][1].append((words[0].lower(), plain[:-1],
                                             plain[-1]))
    return circuits


def bank_devices(circuits):
    """Every MOSFET of the banks with its d, g, s, b node names in the deck."""
    if "dco" not in circuits:
        fail("subcircuit dco is not defined")
    dco_ports, dco_instances = circuits["dco"]
    top_ports = (["vdd", "vss", "xp", "xn", "vbias_dco", "bypass", "dco_en"]
                 + code_nodes())
    if len(dco_ports) != len(top_ports):
        fail(f"dco has {len(dco_ports)} ports, the deck wires {len(top_ports)}")
    dco_map = dict(zip(dco_ports, top_ports))

    def in_dco(node):
        return dco_map.get(node, f"xdco.{node}")

    devices = []
    for instance, nodes, master in dco_instances:
        if master not in BANKS:
            continue
        if master not in circuits:
            fail(f"subcircuit {master} is not in the netlist")
        ports, members = circuits[master]
        if len(ports) != len(nodes):
            fail(f"{instance} wires {len(nodes)} nodes to {len(ports)} ports")
        bank_map = {port: in_dco(node) for port, node in zip(ports, nodes)}
        for name, pins, device in members:
            if device.startswith("sky130_fd_pr__") and "fet" in device:
                if device not in MOSFETS:
                    fail(f"{master}.{name}: device {device} is not judged")
                if len(pins) != 4:
                    fail(f"{master}.{name} has {len(pins)} pins")
                full = [bank_map.get(pin, f"xdco.{instance}.{pin}")
                        for pin in pins]
                devices.append((f"{master}.{name}", MOSFETS[device], full))
    if not devices:
        fail("no bank devices found")
    return devices


def code_nodes():
    return bank_codes.CODE_PINS


def code_levels(coarse, fine, vdd):
    return bank_codes.code_voltages(coarse, fine, DITHER_ON, vdd)


def write_spiceinit(run_dir):
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def write_deck(run_dir, args, coarse, fine, stop, save_from, max_step,
               kick_at, bypass_open, vectors):
    levels = code_levels(coarse, fine, args.vdd)
    sources = "\n".join(
        f"v{node}  {node}_source  0  {level}\nr{node}  {node}_source  {node}  1k"
        for node, level in levels.items())
    nodes = code_nodes()
    if kick_at is None:
        kick = ("* A differential short keeps the start run from growing out of\n"
                "* numerical residue; the tail's DC current does not see it.\n"
                "rdamp xp xn 1")
    else:
        kick = ("* The simulator has no noise, so a 200 fC charge kick starts "
                "the DCO\n"
                f"ikick 0 xp pulse(0 1m {kick_at:.6e} 20p 20p 200p 1)")
    fields = {
        "header": f".include {args.header}",
        "netlist": args.netlist,
        "root": ROOT,
        "vdd": f"{args.vdd}",
        "enable": f"{ENABLE:.6e}",
        "enable_edge": f"{ENABLE + 100e-12:.6e}",
        "bypass_open": f"{bypass_open:.6e}",
        "bypass_open_edge": f"{bypass_open + 100e-12:.6e}",
        "kick": kick,
        "code_sources": sources,
        "code_nodes": "\n".join("+ " + " ".join(nodes[i:i + 12])
                                for i in range(0, len(nodes), 12)),
        "stop": f"{stop:.6e}",
        "save_from": f"{save_from:.6e}",
        "max_step": max_step,
        "saves": "\n".join("save " + " ".join(vectors[i:i + 8])
                           for i in range(0, len(vectors), 8)),
        "waves": "waves.txt",
        "vectors": " ".join(vectors),
    }
    text = string.Template(DECK.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    write_spiceinit(run_dir)


def run_ngspice(run_dir):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = slots.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                       cwd=run_dir, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if "error" in line.lower() and "reltol" not in line.lower()]
    if result.returncode != 0 or bad:
        fail(f"ngspice failed in {run_dir}: {bad[:5]}")
    if not (run_dir / "waves.txt").exists():
        fail(f"no waveform written in {run_dir}")
    return (after.ru_utime + after.ru_stime
            - before.ru_utime - before.ru_stime)


def read_waves(path, names):
    """Columns of a wrdata file by name: {name: [values]} and the times."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    wanted = ["time"] + list(dict.fromkeys(names))
    index = {}
    for name in wanted:
        if name not in header:
            fail(f"column {name} is missing from {path}")
        index[name] = header.index(name)
    columns = {name: [] for name in wanted}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(header):
            fail(f"{path} line {number}: {len(values)} columns, "
                 f"header has {len(header)}")
        try:
            for name in wanted:
                columns[name].append(float(values[index[name]]))
        except ValueError:
            fail(f"{path} line {number} does not parse")
    times = columns.pop("time")
    if len(times) < 10:
        fail(f"only {len(times)} rows in {path}")
    if any(b <= a for a, b in zip(times, times[1:])):
        fail(f"time does not increase in {path}")
    return times, columns


def rising_crossings(times, values):
    """Times where values cross zero upwards, linearly interpolated."""
    found = []
    for i in range(1, len(values)):
        if values[i - 1] < 0 <= values[i]:
            share = -values[i - 1] / (values[i] - values[i - 1])
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


# ----------------------------------------------------------------------------
# Start run: when the tail conducts and when it has settled
# ----------------------------------------------------------------------------
def start_times(args, base):
    run_dir = base / "start"
    run_dir.mkdir(parents=True, exist_ok=True)
    coarse, fine = CODES[0]
    write_deck(run_dir, args, coarse, fine, START_STOP, 0.0, f"{START_STEP:.3e}",
               None, START_STOP, ["i(vdd)"])
    cpu = run_ngspice(run_dir)
    times, columns = read_waves(run_dir / "waves.txt", ["i(vdd)"])
    current = [-value for value in columns["i(vdd)"]]
    final = current[-1]
    tail = [c for t, c in zip(times, current) if t > START_STOP - 50e-9]
    if final <= 0 or (max(tail) - min(tail)) > SETTLED * final:
        fail(f"the supply current did not settle within {START_STOP * 1e9:.0f} ns")
    idle = current[next(i for i, t in enumerate(times) if t >= ENABLE) - 1]
    conducting = next(t for t, c in zip(times, current)
                      if t > ENABLE and c - idle >= CONDUCTING * (final - idle))
    last_out = max(t for t, c in zip(times, current)
                   if abs(c - final) > SETTLED * final)
    return conducting, last_out, final, cpu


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
    parser.add_argument("--code", action="append", default=None,
                        metavar="COARSE,FINE", help="codes to run instead")
    args = parser.parse_args()
    yield_cpu()
    for name in ("dir", "header", "netlist"):
        if not getattr(args, name):
            fail(f"no {name} (SIGNOFF_{name.upper()})")
    base = Path(args.dir).resolve()
    args.header = str(Path(args.header).resolve())
    args.netlist = str(Path(args.netlist).resolve())
    for path in (args.header, args.netlist):
        if not Path(path).exists():
            fail(f"{path} is missing")
    codes = CODES
    if args.code:
        try:
            codes = [tuple(int(x) for x in code.split(",")) for code in args.code]
        except ValueError:
            fail(f"codes must read COARSE,FINE: {args.code}")
        if any(len(c) != 2 or not 0 <= c[0] < 32 or not 0 <= c[1] < 2048
               for c in codes):
            fail(f"codes out of range: {args.code}")

    circuits = read_subcircuits([args.netlist, ROOT / "analog" / "dco.sp"])
    devices = bank_devices(circuits)
    nodes = sorted({node for _, _, pins in devices for node in pins
                    if node != "vss"})
    vectors = [f"v({node})" for node in nodes if node not in ("xp", "xn")]

    conducting, settled, supply, start_cpu = start_times(args, base)
    kick_at = conducting
    bypass_open = settled + 10e-9
    stop = max(kick_at + KICK_TO_STOP, bypass_open + OPEN_TO_STOP)
    print(f"tail_conducting_ns = {(conducting - ENABLE) * 1e9:.1f}")
    print(f"tail_settled_ns = {(settled - ENABLE) * 1e9:.1f}")
    print(f"supply_ma = {supply * 1e3:.3f}")

    worst_v = (None, -1.0, "")
    worst_forward = (None, -10.0, "")
    cpu_total = start_cpu
    for coarse, fine in codes:
        run_dir = base / f"code_{coarse}_{fine}"
        run_dir.mkdir(parents=True, exist_ok=True)
        late = stop - SAVED
        write_deck(run_dir, args, coarse, fine, stop, late, "{dco_tmax}",
                   kick_at, bypass_open, ["v(xp)", "v(xn)"] + vectors)
        cpu_total += run_ngspice(run_dir)
        times, columns = read_waves(run_dir / "waves.txt",
                                    ["v(xp)", "v(xn)"] + vectors)
        differential = [p - n for p, n in zip(columns["v(xp)"], columns["v(xn)"])]
        early = max(d for t, d in zip(times, differential)
                    if t <= late + CYCLE_WINDOW)
        final = max(d for t, d in zip(times, differential)
                    if t >= stop - CYCLE_WINDOW)
        if final < 0.2:
            fail(f"code {coarse},{fine}: the DCO did not start "
                 f"(peak {final:.3f} V)")
        if abs(final - early) > SWING_DRIFT * final:
            fail(f"code {coarse},{fine}: the swing moved from {early:.4f} to "
                 f"{final:.4f} V over the last {SAVED * 1e9:.0f} ns")
        window = [i for i, t in enumerate(times) if t >= stop - CYCLE_WINDOW]
        crossings = rising_crossings(times, differential)
        if sum(1 for t in crossings if t >= stop - CYCLE_WINDOW) < 2:
            fail(f"code {coarse},{fine}: under two cycles in the judged window")
        frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])

        def wave(node):
            if node == "vss":
                return [0.0] * len(window)
            values = columns[f"v({node})"]
            return [values[i] for i in window]

        code_v = (None, -1.0, "")
        code_forward = (None, -10.0, "")
        for name, kind, pins in devices:
            drain, gate, source, body = (wave(pin) for pin in pins)
            pairs = {"Vds": (drain, source), "Vgs": (gate, source),
                     "Vgd": (gate, drain)}
            for label, (a, b) in pairs.items():
                value = max(abs(x - y) for x, y in zip(a, b))
                if value > code_v[1]:
                    code_v = (name, value, label)
            sign = 1 if kind == "p" else -1
            for label, terminal in (("drain", drain), ("source", source)):
                value = max(sign * (t - k) for t, k in zip(terminal, body))
                if value > code_forward[1]:
                    code_forward = (name, value, label)
        print(f"code_{coarse}_{fine}_swing_v = {final:.4f}")
        print(f"code_{coarse}_{fine}_freq_mhz = {frequency / 1e6:.3f}")
        print(f"code_{coarse}_{fine}_v_max = {code_v[1]:.4f}")
        print(f"code_{coarse}_{fine}_forward_v = {code_forward[1]:.4f}")
        print(f"# code {coarse},{fine}: {code_v[0]} {code_v[2]}, "
              f"{code_forward[0]} {code_forward[2]}")
        if code_v[1] > worst_v[1]:
            worst_v = code_v + ((coarse, fine),)
        if code_forward[1] > worst_forward[1]:
            worst_forward = code_forward + ((coarse, fine),)

    print(f"# bank_v_max set by {worst_v[0]} {worst_v[2]} at code "
          f"{worst_v[3][0]},{worst_v[3][1]}")
    print(f"# bank_forward_v set by {worst_forward[0]} {worst_forward[2]} "
          f"junction at code {worst_forward[3][0]},{worst_forward[3][1]}")
    print(f"bank_v_max = {worst_v[1]:.4f}")
    print(f"bank_forward_v = {worst_forward[1]:.4f}")
    print(f"stress_cpu_s = {cpu_total:.1f}")
    print(f"cpu_s = {bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
