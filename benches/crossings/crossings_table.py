#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_table.py : results of the corner-crossing runs
# ----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = [ROOT / "signoff/gondo.limits.toml", ROOT / "signoff/gondo.toml"]

# Figure judged at each crossing and the specification row whose limits apply.
# The model stage prints the fitted range, so the range rows judge it here in
# place of the tuning bench's figures, which the crossings do not run.
JUDGED = [
    ("model",  "fit_fmin_ghz",     "range_low"),
    ("model",  "fit_fmax_ghz",     "range_high"),
    ("model",  "lock_us",          "lock_time"),
    ("model",  "bandwidth_mhz",    "bandwidth"),
    ("model",  "peaking_db",       "peaking"),
    ("stress", "bank_v_max",       "bank_device_voltage"),
    ("stress", "bank_forward_v",   "bank_body_bias"),
    ("drift",  "drift_lsb_per_us", "tail_drift"),
]
BENCHES = ["model", "stress", "drift"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def spec_rows():
    rows = {}
    for path in CONFIGS:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def read_figures(path):
    figures = {}
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    pass
    return figures


def read_status(path):
    status = {}
    if path.exists():
        for line in path.read_text().splitlines():
            name, _, value = line.partition(" = ")
            status[name.strip()] = value.strip()
    return status


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def verdict(row, value):
    if value is None:
        return "no figure"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def table(header, lines):
    widths = [max(len(str(cells[column])) for cells in [header] + lines)
              for column in range(len(header))]
    for cells in [header, ["-" * width for width in widths]] + lines:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip())


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: crossings_table.py RUNS CORNER...")
    runs, corners = Path(sys.argv[1]), sys.argv[2:]
    rows = spec_rows()

    figures, runs_lines = {}, []
    for bench in BENCHES:
        for corner in corners:
            folder = runs / f"{bench}_{corner}"
            figures[bench, corner] = read_figures(
                folder / "spec" / bench / corner / "command.log")
            status = read_status(runs / "status" / f"{bench}_{corner}.status")
            cpu = figures[bench, corner].get("cpu_s")
            runs_lines.append([bench, corner, status.get("exit", "not run"),
                               status.get("wall_s", "-"),
                               "-" if cpu is None else f"{cpu:.0f}"])

    # Figures against their rows
    failed = 0
    lines = []
    for bench, name, row_name in JUDGED:
        row = rows[row_name]
        cells = [row_name, f"{bench}.{name}", limit_text(row)]
        for corner in corners:
            value = figures[bench, corner].get(name)
            result = verdict(row, value)
            failed += result != "met"
            cells.append(result if value is None else f"{value:.4g} {result}")
        lines.append(cells)
    table(["row", "figure", "limit"] + corners, lines)
    print()

    # Runs
    table(["bench", "corner", "signoff exit", "wall s", "cpu s"], runs_lines)
    print()
    print(f"crossing_failures = {failed}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
