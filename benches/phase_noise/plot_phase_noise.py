#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_phase_noise.py : L(f) by source for both tanks
# ----------------------------------------------------------------------------
"""Draws doc/phase_noise.png from the phase_noise.csv of a phase_noise run
(make phase-noise-plot)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

GROUPS = ("pair", "tail", "bias", "passive")
COLOURS = {"total": "black", "pair": "tab:blue", "tail": "tab:red",
           "bias": "tab:green", "passive": "tab:purple"}


def read(path):
    lines = [line for line in Path(path).read_text().splitlines()
             if line and not line.startswith("#")]
    names = lines[0].split(",")
    rows = [[float(value) for value in line.split(",")] for line in lines[1:]]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def main():
    if len(sys.argv) != 3:
        print("usage: plot_phase_noise.py phase_noise.csv out.png", file=sys.stderr)
        sys.exit(2)
    data = read(sys.argv[1])
    offsets = data["offset_hz"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    for axis, tank, title in ((axes[0], "dht", "Double-harmonic-tuned tank"),
                              (axes[1], "plain", "Plain LC tank")):
        for group in ("total",) + GROUPS:
            axis.semilogx(offsets, data[f"{tank}_{group}"], color=COLOURS[group],
                          linewidth=2 if group == "total" else 1, label=group)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("Offset (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.set_xlim(offsets[0], offsets[-1])
    axes[0].set_ylabel("L(f) (dBc/Hz), estimate")
    axes[0].legend(fontsize=8)
    axes[0].set_ylim(-180, -40)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
