#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain_edges.py : edges through the buffer and divider chain
# ----------------------------------------------------------------------------
"""Drives clk_buffer, the prescaler and the static divider from an ideal
tank and prints, for each node of the chain, its swing and its rising
crossings over the window, against the tank's. A stage that loses or adds
edges shows as a count that is not the tank's (or its half, quarter or
sixteenth). Prints name = number figures."""

import argparse
import string
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
from model_stage import crossings, read_waves  # noqa: E402

DECK = Path(__file__).resolve().parent / "chain_deck.sp"
START = 12e-9
# Node, count against the tank's
NODES = [("xbuffer.out1_p", 1), ("xbuffer.out1_n", 1), ("xbuffer.out2_p", 1),
         ("xbuffer.out2_n", 1), ("clk", 1), ("clk_out", 1), ("d2", 2)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True,
                        help="corner header written by a signoff run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--freq", type=float, default=1.6e9)
    parser.add_argument("--level", type=float, default=0.635,
                        help="tank common mode, volts")
    parser.add_argument("--amplitude", type=float, default=0.6,
                        help="tank swing a side, volts")
    parser.add_argument("--stop", type=float, default=40e-9)
    args = parser.parse_args()

    run_dir = Path(args.dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    names = ["v(xp)", "v(xn)"] + [f"v({node})" for node, _ in NODES] \
        + ["v(div_p)", "v(div_n)"]
    fields = {"header": str(Path(args.header).resolve()), "root": ROOT,
              "vdd": f"{args.vdd}", "freq": f"{args.freq:.6e}",
              "level": f"{args.level}", "amplitude": f"{args.amplitude}",
              "stop": f"{args.stop:.6e}", "saves": " ".join(names)}
    (run_dir / "deck.sp").write_text(
        string.Template(DECK.read_text()).substitute(fields))
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                            cwd=run_dir, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (run_dir / "waves.txt").exists():
        print(f"chain_edges: ngspice failed in {run_dir}", file=sys.stderr)
        sys.exit(1)

    # Rising crossings at each node's own mid-swing
    columns = read_waves(run_dir / "waves.txt", names)
    times = columns["time"]
    window = [i for i, moment in enumerate(times) if moment >= START]
    tank = [p - n for p, n in zip(columns["v(xp)"], columns["v(xn)"])]
    divided = [p - n for p, n in zip(columns["v(div_p)"], columns["v(div_n)"])]
    tank_edges = len(crossings(times, tank, 0.0, start=START))
    print(f"tank_edges = {tank_edges}")
    lost = 0
    for (node, share), name in zip(NODES, names[2:]):
        values = columns[name]
        low = min(values[i] for i in window)
        high = max(values[i] for i in window)
        edges = len(crossings(times, values, (low + high) / 2, start=START))
        key = node.replace("xbuffer.", "")
        print(f"{key}_edges = {edges}")
        print(f"{key}_swing_v = {high - low:.4f}")
        if abs(edges - tank_edges / share) > 1:
            lost += 1
    edges = len(crossings(times, divided, 0.0, start=START))
    print(f"div_edges = {edges}")
    if abs(edges - tank_edges / 16) > 1:
        lost += 1
    print(f"nodes_off_count = {lost}")


if __name__ == "__main__":
    main()
