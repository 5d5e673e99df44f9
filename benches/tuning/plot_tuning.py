#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py : writes doc/tuning_curves.png from the tuning run
# ----------------------------------------------------------------------------
"""Plots every band's frequency against the fine code from the CSV that
tuning_bench.py leaves in its run folder.

    python3 benches/tuning/plot_tuning.py RUN_DIR/tuning_curves.csv
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import bank_codes  # noqa: E402

BANDS = 1 << bank_codes.COARSE_BITS
FINE_FULL = bank_codes.FINE_MAX
WINDOW_GHZ = (1.56, 1.64)
SIZE_IN = (8.0, 5.0)
DPI = 100


def fail(message):
    print(f"plot_tuning: {message}", file=sys.stderr)
    sys.exit(1)


def read_curves(path):
    """Run conditions from the comment lines, and {band: [(fine, GHz)]}."""
    if not path.exists():
        fail(f"{path} is missing")
    conditions, curves, header = {}, {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if equals:
                conditions[key.strip()] = value.strip()
            continue
        if header is None:
            header = line.strip()
            if header != "band,fine,freq_hz":
                fail(f"{path.name} line {number}: unexpected header {header}")
            continue
        fields = line.split(",")
        try:
            band, fine, freq = int(fields[0]), int(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            fail(f"{path.name} line {number} does not parse: {line}")
        if (len(fields) != 3 or not 0 <= band < BANDS
                or not 0 <= fine <= FINE_FULL):
            fail(f"{path.name} line {number} is out of range: {line}")
        curves.setdefault(band, []).append((fine, freq / 1e9))
    for key in ("corner", "vdd_v", "temp_c", "fine_segments"):
        if key not in conditions:
            fail(f"{path.name} does not give {key}")
    missing = [band for band in range(BANDS)
               if {0, FINE_FULL} - {fine for fine, _ in curves.get(band, [])}]
    if missing:
        fail(f"{path.name} lacks fine 0 or {FINE_FULL} for bands {missing}")
    return conditions, {band: sorted(curves[band]) for band in curves}


def plot(conditions, curves, target):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        fail("matplotlib is not installed (pip install matplotlib)")

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.axhspan(*WINDOW_GHZ, color="0.85", zorder=0,
                 label="required range, 1.56 to 1.64 GHz")
    colours = plt.get_cmap("viridis")
    for band in range(BANDS):
        fines, freqs = zip(*curves[band])
        axes.plot(fines, freqs, color=colours(band / (BANDS - 1)),
                  linewidth=1.0, marker=".", markersize=3)
        if band % 4 == 0 or band == BANDS - 1:
            axes.annotate(f"{band}", (fines[0], freqs[0]), xytext=(-4, 0),
                          textcoords="offset points", ha="right",
                          va="center", fontsize=7)

    axes.set_xlim(-150, FINE_FULL + 50)
    axes.set_xlabel("Fine code (LSB)")
    axes.set_ylabel("DCO frequency (GHz)")
    segments = conditions["fine_segments"]
    axes.set_title(f"DCO tuning curves of the 32 coarse bands at "
                   f"{conditions['corner']} ({conditions['vdd_v']} V, "
                   f"{conditions['temp_c']} C), schematic", fontsize=10)
    caption = ("Measured codes joined by straight lines, dither centred, "
               "tail filter bypass closed. Band numbers at fine 0.")
    if segments != "driven":
        caption += f" Fine segments {segments}."
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(color="0.9", linewidth=0.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=DPI, metadata={
        "Title": "DCO tuning curves",
        "Description": (f"GONDO DCO frequency against fine code for every "
                        f"coarse band at corner {conditions['corner']}, "
                        "from the tuning bench, schematic"),
    })
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("curves", type=Path,
                        help="tuning_curves.csv of a tuning run")
    parser.add_argument("--out", type=Path,
                        default=ROOT / "doc" / "tuning_curves.png")
    args = parser.parse_args()
    conditions, curves = read_curves(args.curves)
    plot(conditions, curves, args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
