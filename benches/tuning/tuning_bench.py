#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tuning_bench.py : DCO range, band overlap and band-step settling
# ----------------------------------------------------------------------------
"""Tuning bench. Prints name = number figures for signoff.

Run from the project root with the SIGNOFF_* variables set, or by hand with
--dir, --header and --netlist.
"""

import argparse
import bisect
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
DECK = ROOT / "benches" / "tuning" / "tuning_deck.sp"
MEAS = ROOT / "build" / "meas" / "gondo_meas"
CURVES = "tuning_curves.csv"

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
BANDS         = 1 << bank_codes.COARSE_BITS
FINE_FULL     = bank_codes.FINE_MAX
DITHER        = bank_codes.DITHER_CENTRE
SEARCH_FINE   = 1024
# Band steps from the reset band: the search's first two, and 16 to 15 and
# back, which toggle every coarse bit. Each step starts from a settled band.
SEARCH_ROUTE  = (16, 24, 16, 15, 16, 8)
F_TARGET      = 1.6e9

# ----------------------------------------------------------------------------
# Run settings, seconds
# ----------------------------------------------------------------------------
KICK_AT       = 1e-9
FIRST_STEP    = 10e-9
CODE_EDGE     = 60e-12
# After a code step the tank level settles with a time constant of about
# 1.5 ns. A coarse bit that turns off leaves its switch nodes to rise to
# vdd/2 through the off-node dividers, and the frequency follows them by
# about 0.4 MHz for each LSB of the bit at tt (0.6 MHz at ss) with a time
# constant near 26 ns (41 ns at ss). The sweep waits longer after such a
# step, in proportion to the bit's index.
BAND_SETTLE   = 5e-9
OFF_SETTLE    = 20e-9          # a bit index, after a coarse bit turns off
BAND_MEASURE  = 2.5e-9
# The slowest band step settled to 100 kHz in 137 ns at tt and 169 ns at
# ss, so the dwell holds the settled span after it with room to spare
PREPARE_DWELL = 100e-9
SEARCH_DWELL  = 250e-9
ON_DWELL      = 100e-9         # settled in 8 ns at ss, final 4 kHz off 250 ns
WINDOW        = 5e-9
WINDOW_STRIDE = 1e-9
FINAL_WINDOW  = 10e-9
# 100 kHz is about a sixteenth of the 1.56 MHz that one count of the
# preset's 1024-cycle count stands for
SETTLE_BAND   = 100e3
SETTLED_SPAN  = 50e-9          # in band this long before the dwell ends
CHECK_SETTLE  = 15e-9
CHECK_MEASURE = 10e-9
LOWEST_FREQ   = 1.0e9          # a window with fewer crossings is a failed run


class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
def sweep_codes():
    """Bands in Gray order at both ends of the fine bank. The fine code is
    kept across each band change, so only one coarse bit moves at a time."""
    codes, low_first = [], True
    for number in range(BANDS):
        band = number ^ (number >> 1)
        fines = [0, FINE_FULL] if low_first else [FINE_FULL, 0]
        codes += [(band, fine) for fine in fines]
        low_first = not low_first
    return codes


def plan():
    """Segments of one run: the band sweep, then the search steps. A step
    that turns no coarse bit off settles within a few ns, so it dwells less."""
    segments, moment, coarse = [], FIRST_STEP, 0
    for code in sweep_codes():
        dropped = coarse & ~code[0]
        settle = BAND_SETTLE + OFF_SETTLE * max(dropped.bit_length() - 1, 0)
        segments.append({"code": code, "start": moment, "kind": "sweep",
                         "from": moment + settle,
                         "to": moment + settle + BAND_MEASURE})
        moment += settle + BAND_MEASURE
        coarse = code[0]
    for number, band in enumerate(SEARCH_ROUTE):
        if number == 0:
            dwell = PREPARE_DWELL
        elif coarse & ~band:
            dwell = SEARCH_DWELL
        else:
            dwell = ON_DWELL
        segments.append({"code": (band, SEARCH_FINE), "start": moment,
                         "kind": "search", "from": moment + dwell
                         - FINAL_WINDOW, "to": moment + dwell})
        moment += dwell
        coarse = band
    return segments


# ----------------------------------------------------------------------------
# Deck and simulator
# ----------------------------------------------------------------------------
def pin_levels(code, segments_off):
    levels = bank_codes.code_levels(code[0], code[1], DITHER)
    if segments_off:
        levels = [0 if pin.startswith("fs") else level
                  for pin, level in zip(bank_codes.CODE_PINS, levels)]
    return levels


def code_sources(segments, vdd, segments_off):
    """One PWL source a bank pin, with an edge at each change."""
    levels = [pin_levels(s["code"], segments_off) for s in segments]
    lines = []
    for index, pin in enumerate(bank_codes.CODE_PINS):
        points = [f"0 {levels[0][index] * vdd}"]
        for before, after, segment in zip(levels, levels[1:], segments[1:]):
            if before[index] != after[index]:
                start = segment["start"]
                points.append(f"{start:.6e} {before[index] * vdd} "
                              f"{start + CODE_EDGE:.6e} {after[index] * vdd}")
        lines.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def write_deck(run_dir, setup, segments, stop, max_step):
    run_dir.mkdir(parents=True, exist_ok=True)
    pins = bank_codes.CODE_PINS
    fields = {
        "header": setup["header"], "netlist": setup["netlist"], "root": ROOT,
        "vdd": f"{setup['vdd']}",
        "kick_at": f"{KICK_AT:.6e}",
        "code_sources": code_sources(segments, setup["vdd"],
                                     setup["segments_off"]),
        "code_nodes": "\n".join("+ " + " ".join(pins[i:i + 12])
                                for i in range(0, len(pins), 12)),
        "saves": "v(xp) v(xn)",
        "stop": f"{stop:.6e}",
        "max_step": max_step,
    }
    text = string.Template(DECK.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def start_ngspice(run_dir):
    return slots.popen(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                       cwd=run_dir, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))


def finish_ngspice(process, run_dir):
    """Waits for a run of deck.sp; returns its CPU seconds. Each run is
    reaped with its own usage, because runs may overlap."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if "error" in line.lower() and "reltol" not in line.lower()]
    if process.returncode != 0 or bad:
        fail(f"ngspice failed in {run_dir.name} (exit {process.returncode}): "
             f"{bad[:5]}")
    if not (run_dir / "waves.txt").exists():
        fail(f"no waveform written in {run_dir.name}")
    return usage.ru_utime + usage.ru_stime


def run_ngspice(run_dirs):
    """Runs deck.sp in each folder side by side; returns the CPU seconds."""
    processes = [start_ngspice(run_dir) for run_dir in run_dirs]
    try:
        return sum(finish_ngspice(process, run_dir)
                   for process, run_dir in zip(processes, run_dirs))
    finally:
        for process in processes:
            if process.returncode is None:
                process.kill()
                process.wait()


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def check_waves(path, stop):
    """Header, row shape and time order of a wrdata file."""
    with open(path) as handle:
        header = handle.readline().split()
        for name in ("time", "v(xp)", "v(xn)"):
            if name not in header:
                fail(f"{path.name} lacks column {name}")
        last, rows = -1.0, 0
        for number, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(header):
                fail(f"{path.name} line {number} has {len(words)} fields, "
                     f"the header {len(header)}")
            try:
                moment = float(words[0])
                for word in words[1:]:
                    float(word)
            except ValueError:
                fail(f"{path.name} line {number} does not parse")
            if moment <= last:
                fail(f"time does not increase at {path.name} line {number}")
            last, rows = moment, rows + 1
    if rows < 10 or last < stop * (1 - 1e-6):
        fail(f"{path.name} ends at {last:.4e} s with {rows} rows, "
             f"short of {stop:.4e} s")


def slice_waves(path, target, start, stop):
    """Rows of a wrdata file between two times, header kept, so that the
    many short windows of one step read a small file."""
    with open(path) as source, open(target, "w") as sink:
        sink.write(source.readline())
        for line in source:
            moment = float(line.split(maxsplit=1)[0])
            if moment > stop:
                break
            if moment >= start:
                sink.write(line)
    return target


def read_rows(path):
    """Header, rows and row times of a wrdata file."""
    with open(path) as handle:
        header = handle.readline()
        rows = handle.readlines()
    times = [float(row.split(maxsplit=1)[0]) for row in rows]
    return {"path": path, "header": header, "rows": rows, "times": times}


def window_frequency(table, start, stop):
    """Frequency in one window, from a file of its rows and one row more at
    each end. That file holds every crossing that the window has in the whole
    waveform, and gondo_meas reads it many times faster."""
    first = max(bisect.bisect_left(table["times"], start) - 1, 0)
    last = bisect.bisect_right(table["times"], stop) + 1
    path = table["path"]
    window = path.with_name(f"{path.stem}_window.txt")
    window.write_text(table["header"] + "".join(table["rows"][first:last]))
    return frequency(window, start, stop)


def frequency(waves, start, stop):
    result = subprocess.run(
        [str(MEAS), "freq", str(waves), "--signal", "v(xp)", "--minus",
         "v(xn)", "--level", "0", "--from", f"{start:.6e}", "--to",
         f"{stop:.6e}"], capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"gondo_meas freq {waves.name} {start:.4e} to {stop:.4e}: "
             f"{result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            fail(f"gondo_meas printed an unparsed line: {line}")
    for name in ("freq_hz", "crossings"):
        if name not in figures:
            fail(f"gondo_meas freq did not print {name}")
    if figures["crossings"] < LOWEST_FREQ * (stop - start):
        fail(f"only {figures['crossings']:.0f} crossings from {start:.4e} to "
             f"{stop:.4e} s in {waves.name}; the DCO stopped or never started")
    return figures["freq_hz"]


def settling(waves, edge, end):
    """Time from the code edge to the end of the last window whose frequency
    lies outside SETTLE_BAND of the final value, and that final value."""
    table = read_rows(waves)
    final = window_frequency(table, end - FINAL_WINDOW, end)
    last_out, start = edge, edge
    while start + WINDOW <= end + 1e-15:
        if (abs(window_frequency(table, start, start + WINDOW) - final)
                > SETTLE_BAND):
            last_out = start + WINDOW
        start += WINDOW_STRIDE
    if last_out > end - SETTLED_SPAN:
        fail(f"no settled stretch of {SETTLED_SPAN * 1e9:.0f} ns within the "
             f"{(end - edge) * 1e9:.0f} ns dwell in {waves.name}: last window "
             f"outside {SETTLE_BAND / 1e3:.0f} kHz ends "
             f"{(last_out - edge) * 1e9:.1f} ns after the edge")
    return last_out - edge, final


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def band_ranges(segments):
    ends = {}
    for segment in segments:
        if segment["kind"] == "sweep":
            ends[segment["code"]] = segment["freq"]
    missing = [(band, fine) for band in range(BANDS) for fine in (0, FINE_FULL)
               if (band, fine) not in ends]
    if missing:
        fail(f"codes not measured: {missing[:4]}")
    return {band: (ends[band, FINE_FULL], ends[band, 0])
            for band in range(BANDS)}


def overlaps(ranges):
    """Overlap of each adjacent pair as a share of the wider of the two fine
    ranges, which gives the smaller share. A gap is negative."""
    shares = {}
    for band in range(BANDS - 1):
        (low_a, high_a), (low_b, high_b) = ranges[band], ranges[band + 1]
        widths = (high_a - low_a, high_b - low_b)
        if min(widths) <= 0:
            fail(f"band {band} or {band + 1} has no fine range: "
                 f"{widths[0] / 1e6:.3f} and {widths[1] / 1e6:.3f} MHz")
        common = min(high_a, high_b) - max(low_a, low_b)
        shares[band] = 100 * common / max(widths)
    return shares


def check_band(ranges):
    """Band nearest F_TARGET at SEARCH_FINE, from each band's two ends with
    the fine capacitance taken as linear in the code."""
    share = SEARCH_FINE / FINE_FULL

    def middle(band):
        low, high = ranges[band]
        inverse = high ** -2 + share * (low ** -2 - high ** -2)
        return inverse ** -0.5

    return min(range(BANDS), key=lambda band: abs(middle(band) - F_TARGET))


def write_curves(path, segments, setup):
    """Every measured code, with the run's conditions above."""
    lines = [f"# corner = {setup['corner']}",
             f"# vdd_v = {setup['vdd']:g}",
             f"# temp_c = {setup['temp']:g}",
             f"# dither_units_on = {DITHER}",
             "# fine_segments = "
             + ("held off" if setup["segments_off"] else "driven"),
             "band,fine,freq_hz"]
    points = {}
    for segment in segments:
        points[segment["code"]] = segment["freq"]
    for (band, fine), freq in sorted(points.items()):
        lines.append(f"{band},{fine},{freq:.0f}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main_run(setup, base):
    segments = plan()
    stop = segments[-1]["to"]
    run_dir = base / "codes"
    write_deck(run_dir, setup, segments, stop, "{dco_tmax}")
    cpu = run_ngspice([run_dir])
    waves = run_dir / "waves.txt"
    check_waves(waves, stop)

    table = read_rows(waves)
    for segment in segments:
        if segment["kind"] == "sweep":
            segment["freq"] = window_frequency(table, segment["from"],
                                               segment["to"])
    steps = []
    search = [s for s in segments if s["kind"] == "search"]
    search[0]["freq"] = window_frequency(table, search[0]["from"],
                                         search[0]["to"])
    for before, after in zip(search, search[1:]):
        edge, end = after["start"], after["to"]
        name = f"{before['code'][0]}_{after['code'][0]}"
        part = slice_waves(waves, run_dir / f"step_{name}.txt",
                           edge - 1e-9, end)
        settle, final = settling(part, edge, end)
        after["freq"] = final
        steps.append((name, settle, final - before["freq"]))
    return segments, steps, cpu


def step_check(setup, base, band):
    """One band at SEARCH_FINE at the include's maximum step and at half of
    it, in two short runs side by side that start as the main one does."""
    segments = [{"code": (0, 0), "start": 0.0},
                {"code": (band, SEARCH_FINE), "start": FIRST_STEP}]
    stop = FIRST_STEP + CHECK_SETTLE + CHECK_MEASURE
    run_dirs = [base / "step_50", base / "step_100"]
    for run_dir, max_step in zip(run_dirs, ("{dco_tmax}", "{dco_tmax/2}")):
        write_deck(run_dir, setup, segments, stop, max_step)
    cpu = run_ngspice(run_dirs)
    frequencies = []
    for run_dir in run_dirs:
        waves = run_dir / "waves.txt"
        check_waves(waves, stop)
        frequencies.append(frequency(waves, stop - CHECK_MEASURE, stop))
    return frequencies, cpu


def run(setup, base):
    cpu_before = cpu_of_children()
    own_before = resource.getrusage(resource.RUSAGE_SELF)
    figures, notes = {}, []

    segments, steps, main_cpu = main_run(setup, base)
    ranges = band_ranges(segments)
    write_curves(base / CURVES, segments, setup)
    every = [segment["freq"] for segment in segments]
    figures["fmin_ghz"] = min(every) / 1e9
    figures["fmax_ghz"] = max(every) / 1e9
    shares = overlaps(ranges)
    least = min(shares, key=shares.get)
    figures["overlap_pct"] = shares[least]
    figures["overlap_band"] = least
    widths = [high - low for low, high in ranges.values()]
    figures["fine_range_min_mhz"] = min(widths) / 1e6
    figures["fine_range_max_mhz"] = max(widths) / 1e6
    notes.append(f"least overlap between bands {least} and {least + 1}, "
                 "as a share of the wider fine range of the two")

    worst = max(steps, key=lambda step: step[1])
    for name, settle, jump in steps:
        figures[f"settle_{name}_ns"] = settle * 1e9
        figures[f"step_{name}_mhz"] = jump / 1e6
    figures["band_settle_ns"] = worst[1] * 1e9
    notes.append("band_settle_ns set by the step from band "
                 f"{worst[0].replace('_', ' to ')}")
    figures["main_run_cpu_s"] = main_cpu

    band = check_band(ranges)
    (at_50, at_100), check_cpu = step_check(setup, base, band)
    figures["step_check_band"] = band
    figures["step_check_50_ghz"] = at_50 / 1e9
    figures["step_check_100_ghz"] = at_100 / 1e9
    figures["step_check_khz"] = (at_100 - at_50) / 1e3
    figures["step_check_cpu_s"] = check_cpu

    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = (cpu_of_children() - cpu_before
                        + own.ru_utime + own.ru_stime
                        - own_before.ru_utime - own_before.ru_stime)
    return figures, notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float,
                        default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float,
                        default=os.environ.get("SIGNOFF_TEMP"))
    held = os.environ.get("TUNING_SEGMENTS_OFF") == "1"
    parser.add_argument("--segments-off", action="store_true", default=held,
                        help="hold every fine segment off, which leaves "
                        "the binary bits' 127 LSB (also TUNING_SEGMENTS_OFF=1)")
    args = parser.parse_args()
    yield_cpu()
    for name in ("dir", "header", "netlist", "corner", "vdd", "temp"):
        if getattr(args, name) is None:
            print(f"tuning_bench: no --{name} (or SIGNOFF_{name.upper()})",
                  file=sys.stderr)
            sys.exit(2)
    try:
        for path in (args.header, args.netlist, MEAS):
            if not Path(path).exists():
                fail(f"{path} is missing")
        setup = {"header": str(Path(args.header).resolve()),
                 "netlist": str(Path(args.netlist).resolve()),
                 "corner": args.corner, "vdd": float(args.vdd),
                 "temp": float(args.temp), "segments_off": args.segments_off}
        base = Path(args.dir).resolve()
        base.mkdir(parents=True, exist_ok=True)
        figures, notes = run(setup, base)
    except BenchError as error:
        print(f"tuning_bench: {error}", file=sys.stderr)
        sys.exit(1)
    if args.segments_off:
        print("# every fine segment held off")
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float)
              else f"{name} = {value}")


if __name__ == "__main__":
    main()
