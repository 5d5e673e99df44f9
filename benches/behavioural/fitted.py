#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fitted.py : analog top fitted to one band of a corner
# ----------------------------------------------------------------------------
"""Writes analog_fitted.sp filled in from a model-stage fit file, and finds
the sampler's flip point on that top."""

import os
import string
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import bank_codes  # noqa: E402
import slots  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = Path(__file__).resolve().parent / "analog_fitted.sp"
FLIP_DECK = Path(__file__).resolve().parent / "fitted_flip_deck.sp"
MEAS = ROOT / "build" / "meas" / "gondo_meas"
FINE_GRID = (list(range(0, bank_codes.FINE_MAX + 1, bank_codes.SEGMENT_LSB))
             + [bank_codes.FINE_MAX])
FIT_KEYS = ("corner", "fref_hz", "divide_ratio", "divider_delay_s",
            "dither_unit_lsb", "fine_delay_on_s", "fine_delay_off_s",
            "dither_delay_on_s", "dither_delay_off_s")

# Time constant of vdd * tanh(t / edge) fitted to div_p - div_n of the
# transistor divider in the model stage's sampler sweeps, over the edges more
# than 70 ps from a reference edge (rms misfit 22 to 27 mV within 60 ps)
DIVIDED_EDGE = {"tt": 30.1e-12, "ss": 38.2e-12, "ff": 25.0e-12}
# Source edge, driver resistance and source lead, in proportion to that time
# constant. They were chosen at tt from a few trials, which left the flip point
# 3.2 ps below the fit's (36.4 against 39.5 ps), and are scaled to the other
# corners.
SOURCE_EDGE_SHARE = 17.0 / 30.1
DRIVER_OHMS_PER_S = 1000 / 30.1e-12
LAG_SHARE = 12.1 / 30.1

# The prescaler takes the first DCO edge at least 180 ps after the release,
# and the wait for that edge is half a DCO cycle on average
RELEASE_SETUP = 180e-12

TERMS_A_LINE = 8

# Sampler sweep on the fitted top
REF_PERIOD       = 10e-9
DIV_RELEASE      = 15e-9
DIV_RELEASE_EDGE = 30e-12
# Reference source to ref_clk delay of refbuf, measured on the fitted top
# with 100 ps source edges. It only centres the coarse sweep.
REF_DELAY = {"tt": 146e-12, "ss": 169e-12, "ff": 129e-12}
COARSE_STEPS = [step * 2e-12 for step in range(-15, 16)]
FINE_STEPS   = [step * 0.15e-12 for step in range(-15, 16)]
FLIP_WIDTH   = 3e-12


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Fit file
# ----------------------------------------------------------------------------
def read_fit(path):
    """Scalars as {name: text} and the DCO table as {band: {code: hz}}."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"no fit file at {path}")
    values, table = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if words[0] == "dco":
            try:
                band, code, hz = int(words[1]), int(words[2]), float(words[3])
            except (IndexError, ValueError):
                raise FitError(f"{path.name} line {number}: unparsed row: {line}")
            if len(words) != 4 or not hz > 0:
                raise FitError(f"{path.name} line {number}: bad row: {line}")
            table.setdefault(band, {})[code] = hz
            continue
        name, equals, value = text.partition("=")
        if not equals or not name.strip() or not value.strip():
            raise FitError(f"{path.name} line {number}: unparsed line: {line}")
        values[name.strip()] = value.strip()
    missing = [name for name in FIT_KEYS if name not in values]
    if missing:
        raise FitError(f"{path.name} lacks {', '.join(missing)}")
    return values, table


def number(values, name):
    try:
        return float(values[name])
    except ValueError:
        raise FitError(f"{name} = {values[name]} is not a number")


# ----------------------------------------------------------------------------
# Bank pin weights
# ----------------------------------------------------------------------------
def pin_weights(pins, levels, codes):
    """Weights that rebuild every code from its pin levels."""
    matrix = numpy.array([levels(code) for code in codes], dtype=float)
    target = numpy.array(codes, dtype=float)
    weights = numpy.round(numpy.linalg.lstsq(matrix, target, rcond=None)[0])
    if not numpy.array_equal(matrix @ weights, target):
        raise FitError(f"no pin weights rebuild the codes of {pins[0]} onwards")
    return [(pin, int(weight)) for pin, weight in zip(pins, weights)]


def weighted_sum(weights):
    terms = [f"{weight} * v({pin})" for pin, weight in weights]
    lines = [" + ".join(terms[i:i + TERMS_A_LINE])
             for i in range(0, len(terms), TERMS_A_LINE)]
    return "\n+ + ".join(lines)


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------
def fitted_top(fit_path, band, path=None, edge=None):
    """Subcircuit analog_fitted for one band of the fit; written to path when
    one is given, and returned. edge overrides the divided edge's tanh time
    constant at the sampler input, which otherwise comes from the fit's
    corner."""
    values, table = read_fit(fit_path)
    corner = values["corner"]
    if band not in table:
        raise FitError(f"the fit has no rows for band {band}")
    curve = table[band]
    if sorted(curve) != FINE_GRID:
        raise FitError(f"band {band} is not on the fine grid {FINE_GRID}")
    if edge is None:
        if corner not in DIVIDED_EDGE:
            raise FitError(f"no divided edge time for corner {corner}")
        edge = DIVIDED_EDGE[corner]

    ratio = number(values, "divide_ratio")
    f_nominal = number(values, "fref_hz") * ratio
    fine_delay = (number(values, "fine_delay_on_s")
                  + number(values, "fine_delay_off_s")) / 2
    dither_delay = (number(values, "dither_delay_on_s")
                    + number(values, "dither_delay_off_s")) / 2
    for name, value in (("divide_ratio", ratio), ("fine delay", fine_delay),
                        ("dither delay", dither_delay),
                        ("divider_delay_s", number(values, "divider_delay_s")),
                        ("dither_unit_lsb", number(values, "dither_unit_lsb"))):
        if not value > 0:
            raise FitError(f"{name} must be positive, not {value}")

    coarse = pin_weights(bank_codes.COARSE_PINS, bank_codes.coarse_levels,
                         range(1 << bank_codes.COARSE_BITS))
    fine = pin_weights(bank_codes.FINE_PINS, bank_codes.fine_levels,
                       range(bank_codes.FINE_MAX + 1))
    dither = pin_weights(bank_codes.DITHER_PINS, bank_codes.dither_levels,
                         range(bank_codes.DITHER_UNITS + 1))
    points = [f"{code}, {curve[code]:.10e}" for code in FINE_GRID]
    fields = {
        "f_nominal": f"{f_nominal:.10e}",
        "ratio": f"{ratio:g}",
        "divider_delay": values["divider_delay_s"],
        "dither_unit": values["dither_unit_lsb"],
        "fine_delay": f"{fine_delay:.4e}",
        "dither_delay": f"{dither_delay:.4e}",
        "edge": f"{edge * SOURCE_EDGE_SHARE:.4e}",
        "driver": f"{edge * DRIVER_OHMS_PER_S:.0f}",
        "lag": f"{edge * LAG_SHARE:.4e}",
        "release": f"{RELEASE_SETUP + 0.5 / f_nominal:.4e}",
        "band": str(band),
        "corner": corner,
        "dither_centre": str(bank_codes.DITHER_CENTRE),
        "coarse_sum": weighted_sum(coarse),
        "fine_sum": weighted_sum(fine),
        "dither_sum": weighted_sum(dither),
        "curve": ",\n+ ".join(", ".join(points[i:i + 4])
                             for i in range(0, len(points), 4)),
    }
    text = string.Template(TEMPLATE.read_text()).substitute(fields)
    if path is not None:
        Path(path).write_text(text)
    return text


# ----------------------------------------------------------------------------
# Sampler flip point
# ----------------------------------------------------------------------------
def run_ngspice(folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = slots.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                       cwd=folder, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT, env=environment)
    log_path = folder / "ngspice.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    bad = [line for line in log.splitlines()
           if "error" in line.lower().replace("reltol", "")]
    if result.returncode != 0 or bad or not log:
        raise FitError(f"ngspice failed in {folder} (exit {result.returncode}): "
                       f"{bad[:5]}")
    if not (folder / "waves.txt").exists():
        raise FitError(f"no waveform written in {folder}")


def read_waves(path, names):
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in names if name not in header]
        if missing:
            raise FitError(f"{path} lacks columns {missing}")
        try:
            data = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise FitError(f"{path}: {error}")
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise FitError(f"{path} holds {data.shape[0]} rows of "
                       f"{data.shape[1]} fields")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def decisions(folder, vdd):
    """(time error, early) for every reference edge, in order."""
    waves = folder / "waves.txt"
    table = folder / "time_error.csv"
    result = subprocess.run(
        [str(MEAS), "timeerr", str(waves), "--ref", "v(ref_clk)",
         "--ref-level", f"{vdd / 2}", "--div", "v(xanalog.div_p)",
         "--div-minus", "v(xanalog.div_n)", "--div-level", "0",
         "--out", str(table)], capture_output=True, text=True)
    if result.returncode != 0 or not table.exists():
        raise FitError(f"gondo_meas timeerr in {folder}: {result.stderr.strip()}")
    times, columns = read_waves(waves, ["v(early)"])
    rows = []
    with open(table) as handle:
        next(handle, None)
        for line in handle:
            try:
                _, moment, error = line.strip().split(",")
                moment, error = float(moment), float(error) * 1e-12
            except ValueError:
                raise FitError(f"{table}: unparsed line: {line.strip()}")
            # Read the decision midway to the next edge
            sample = moment + 3e-9
            if sample > times[-1]:
                raise FitError(f"no decision after the edge at {moment:.4e} s")
            early = numpy.interp(sample, times, columns["v(early)"]) > vdd / 2
            rows.append((error, bool(early)))
    return rows


def flip_of(rows, name):
    """Middle of the last early and the first late time error. Decisions
    next to the flip may cross, because the previous one can tip the next,
    and then the flip is the middle of the crossing."""
    early_side = [error for error, early in rows if early]
    late_side = [error for error, early in rows if not early]
    if not early_side or not late_side:
        span = f"{min(rows)[0] * 1e12:.2f} to {max(rows)[0] * 1e12:.2f} ps"
        raise FitError(f"the {name} sweep over {span} did not bracket the flip")
    below, above = max(early_side), min(late_side)
    if abs(above - below) > FLIP_WIDTH:
        raise FitError(f"the flip is not sharp in the {name} sweep: last early "
                       f"{below * 1e12:.2f} ps, first late {above * 1e12:.2f} ps")
    return (below + above) / 2, below, above


def header_temp(words):
    try:
        return float(words[1])
    except (IndexError, ValueError):
        return None


def fitted_flip(header, netlist, vdd, temp, fit_path, band, fine, folder):
    """Sampler flip point on the fitted top in seconds of time error, from a
    coarse and a fine sweep of the reference edge, each approached from the
    early side."""
    values, table = read_fit(fit_path)
    corner = values["corner"]
    if corner not in REF_DELAY:
        raise FitError(f"no reference delay for corner {corner}")
    if "sampler_flip_s" not in values:
        raise FitError(f"{Path(fit_path).name} lacks sampler_flip_s")
    if band not in table:
        raise FitError(f"the fit has no rows for band {band}")
    if not 0 <= fine <= bank_codes.FINE_MAX:
        raise FitError(f"fine code {fine} is out of range")
    for path in (header, netlist):
        if not Path(path).exists():
            raise FitError(f"no file at {path}")
    # The deck sets the temperature after the header, so the two must agree
    temp = float(temp)
    for line in Path(header).read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".temp"] and header_temp(words) != temp:
            raise FitError(f"the header sets {line.strip()}, not {temp:g}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "analog_fitted.sp"
    fitted_top(fit_path, band, top)

    # Divided edges from the fitted phase
    curve = table[band]
    ratio = number(values, "divide_ratio")
    f_nominal = number(values, "fref_hz") * ratio
    frequency = float(numpy.interp(fine, FINE_GRID, [curve[code] for code in FINE_GRID]))
    period = ratio / frequency
    first = (DIV_RELEASE + DIV_RELEASE_EDGE / 2
             + f_nominal * (RELEASE_SETUP + 0.5 / f_nominal) / frequency
             + number(values, "divider_delay_s"))
    ref_delay = REF_DELAY[corner]

    levels = bank_codes.code_levels(band, fine)
    sources = "\n".join(f"vcode_{pin}  {pin}  0  {level * vdd}"
                         for pin, level in zip(bank_codes.CODE_PINS, levels))
    pins = "\n+ ".join(" ".join(bank_codes.CODE_PINS[i:i + 16])
                        for i in range(0, len(bank_codes.CODE_PINS), 16))

    def sweep(name, offsets):
        """Decisions at the offsets, with a spare edge ahead at the first."""
        offsets = [offsets[0]] + list(offsets)
        edges = [first + k * period - ref_delay - offset
                 for k, offset in enumerate(offsets)]
        points = ["0 0"]
        for edge in edges:
            points.append(f"{edge:.6e} 0 {edge + 100e-12:.6e} {vdd} "
                          f"{edge + 5e-9:.6e} {vdd} {edge + 5.1e-9:.6e} 0")
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        fields = {"header": header, "netlist": netlist, "top": top,
                  "root": ROOT, "temp": f"{temp:g}", "vdd": f"{vdd}",
                  "release": f"{DIV_RELEASE:.6e}",
                  "release_end": f"{DIV_RELEASE + DIV_RELEASE_EDGE:.6e}",
                  "band": band, "fine": fine, "code_sources": sources,
                  "code_pins": pins, "ref_points": " ".join(points),
                  "stop": f"{edges[-1] + REF_PERIOD:.6e}"}
        text = string.Template(FLIP_DECK.read_text()).substitute(fields)
        (run_folder / "deck.sp").write_text(text)
        (run_folder / ".spiceinit").write_text(
            "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        for stale in ("waves.txt", "time_error.csv", "ngspice.log"):
            (run_folder / stale).unlink(missing_ok=True)
        run_ngspice(run_folder)
        rows = decisions(run_folder, vdd)
        if len(rows) != len(offsets):
            raise FitError(f"{len(rows)} decisions for {len(offsets)} edges "
                           f"in {run_folder}")
        return rows[1:], offsets[1:]

    # The sampler's load moves the divided edge, so a placed edge misses its
    # offset by a few picoseconds. The mean miss next to the coarse flip
    # places the fine sweep.
    centre = number(values, "sampler_flip_s")
    rows, offsets = sweep("coarse", [centre + step for step in COARSE_STEPS])
    coarse, below, above = flip_of(rows, "coarse")
    misses = [error - offset for (error, _), offset in zip(rows, offsets)
              if below - 2e-12 <= error <= above + 2e-12]
    miss = sum(misses) / len(misses)
    rows, _ = sweep("fine", [coarse - miss + step for step in FINE_STEPS])
    flip, _, _ = flip_of(rows, "fine")
    return flip


def main():
    if len(sys.argv) != 4:
        print("usage: fitted.py FIT BAND OUT", file=sys.stderr)
        sys.exit(2)
    try:
        fitted_top(sys.argv[1], int(sys.argv[2]), sys.argv[3])
    except (FitError, ValueError) as error:
        print(f"fitted: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
