#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_table.py : results of the corner-crossing runs
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# The verdict of each row is signoff's own, as its sim run printed it. The
# fitted range is printed beside them as a figure with no verdict, because
# the range rows judge the tuning bench, which the crossings do not run.
ROWS = ["lock_time", "bandwidth", "peaking", "jitter", "jitter_stretch",
        "bank_device_voltage", "bank_body_bias", "tail_drift"]
FIGURES = [("model", "fit_fmin_ghz"), ("model", "fit_fmax_ghz")]
BENCHES = ["model", "stress", "drift"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed|not measured)\b(?:[^:]*: (\S+))?.* at (\w+)$")


def read_figures(path):
    figures = {}
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match[1]] = match[2]
    return figures


def read_status(path):
    status = {}
    if path.exists():
        for line in path.read_text().splitlines():
            name, _, value = line.partition(" = ")
            status[name.strip()] = value.strip()
    return status


def read_verdicts(path, corner):
    """Row verdicts that signoff sim printed for this corner."""
    verdicts = {}
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            match = ROW_LINE.match(line.strip())
            if match and match[4] == corner:
                value = f"{float(match[3]):.4g} " if match[3] else ""
                verdicts[match[1]] = value + match[2]
    return verdicts


def table(header, lines):
    widths = [max(len(str(cells[column])) for cells in [header] + lines)
              for column in range(len(header))]
    for cells in [header, ["-" * width for width in widths]] + lines:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip())


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: crossings_table.py RUNS CORNER...")
    runs, corners = Path(sys.argv[1]), sys.argv[2:]

    figures, verdicts, runs_lines = {}, {}, []
    for bench in BENCHES:
        for corner in corners:
            folder = runs / f"{bench}_{corner}"
            figures[bench, corner] = read_figures(
                folder / "spec" / bench / corner / "command.log")
            verdicts.setdefault(corner, {}).update(
                read_verdicts(runs / "status" / f"{bench}_{corner}.log", corner))
            status = read_status(runs / "status" / f"{bench}_{corner}.status")
            runs_lines.append([bench, corner, status.get("exit", "not run"),
                               status.get("wall_s", "-"),
                               figures[bench, corner].get("cpu_s", "-")])

    # Signoff's verdicts, then the fitted range
    failed = 0
    lines = []
    for row in ROWS:
        cells = [row]
        for corner in corners:
            verdict = verdicts[corner].get(row, "no verdict")
            failed += not verdict.endswith(" met")
            cells.append(verdict)
        lines.append(cells)
    for bench, name in FIGURES:
        lines.append([f"{bench}.{name}"]
                     + [figures[bench, corner].get(name, "no figure") for corner in corners])
    table(["row or figure"] + corners, lines)
    print()

    # Runs
    table(["bench", "corner", "signoff exit", "wall s", "cpu s"], runs_lines)
    print()
    print(f"crossing_failures = {failed}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
