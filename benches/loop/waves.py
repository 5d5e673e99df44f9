# ----------------------------------------------------------------------------
# waves.py : logic trace, time errors and supply current
# ----------------------------------------------------------------------------

import subprocess

from deck import trace_nodes
from settings import MEAS, REF_PERIOD, TRACE_WIDTHS, fail


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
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


def cycle_currents(path, starts, names=("i(vdd)",)):
    """Mean of each named current over each reference cycle from the given
    starts, one list a name."""
    with open(path) as handle:
        header = handle.readline().split()
        for name in names:
            if name not in header:
                fail(f"no {name} column in {path}")
        columns = [header.index(name) for name in names]
        sums = [[0.0] * len(starts) for _ in names]
        previous = None
        window = 0
        for line in handle:
            fields = line.split()
            moment = float(fields[0])
            currents = [float(fields[column]) for column in columns]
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
                    for total, before, now in zip(sums, previous[1], currents):
                        total[window] += (high - low) * (before + now) / 2
            previous = (moment, currents)
    if previous is None or previous[0] < starts[-1] + REF_PERIOD * 0.99:
        fail(f"{path.name} ends before the last judged cycle")
    return [[total / REF_PERIOD for total in named] for named in sums]


def fit_line(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x
