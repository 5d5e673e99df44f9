#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# current_scatter.py : tail and supply current scatter of a loop run
# ----------------------------------------------------------------------------
"""Reads a loop run folder (waves.txt, time_error.csv) and prints, for the
supply and the DCO tail device, the 100-cycle slope of each end window as
the loop bench judges it, and the last window's cycle-to-cycle rms about its
line with the standard deviation of its slope. A shift in ns moves every
window off the reference edge."""

import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from judge import fit_line  # noqa: E402
from settings import END_WINDOWS, LAST, REF_PERIOD, TAIL_CURRENT  # noqa: E402
from waves import cycle_currents  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="loop folder of a loop bench run")
    parser.add_argument("stop_ns", type=float, help="simulated_ns of that run")
    parser.add_argument("--shift-ns", type=float, default=0.0)
    args = parser.parse_args()
    stop, shift = args.stop_ns * 1e-9, args.shift_ns * 1e-9

    with open(args.run / "time_error.csv") as handle:
        edges = [float(row["t_ref_s"]) + shift for row in csv.DictReader(handle)]
    starts = [t for t in edges if t + REF_PERIOD <= stop][-(LAST + END_WINDOWS - 1):]
    currents = cycle_currents(args.run / "waves.txt", starts, ("i(vdd)", TAIL_CURRENT))

    for name, values in zip(("supply", "tail"), currents):
        slopes = []
        for back in range(END_WINDOWS):
            window = values[len(values) - back - LAST:len(values) - back]
            slope, _ = fit_line(list(enumerate(window)))
            slopes.append(abs(slope) * LAST * 1e6)

        last = values[-LAST:]
        slope, intercept = fit_line(list(enumerate(last)))
        residual = [value - intercept - slope * k for k, value in enumerate(last)]
        rms = math.sqrt(sum(r * r for r in residual) / (LAST - 2))
        spread = sum((k - (LAST - 1) / 2) ** 2 for k in range(LAST))
        print(f"{name}_drift_ua_max = {max(slopes):.3f}")
        print(f"{name}_drift_ua_min = {min(slopes):.3f}")
        print(f"{name}_cycle_rms_ua = {rms * 1e6:.3f}")
        print(f"{name}_drift_sigma_ua = {rms / math.sqrt(spread) * LAST * 1e6:.3f}")


if __name__ == "__main__":
    main()
