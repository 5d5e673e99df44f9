#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fine_mismatch.py : fine carry steps of the bank alone, one sample
# ----------------------------------------------------------------------------
"""Mismatch bench of the fine bank. Prints name = number figures."""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import carry_sim  # noqa: E402
from priority import yield_cpu  # noqa: E402
from usage import bench_cpu_seconds  # noqa: E402

# ----------------------------------------------------------------------------
# Running tank at tt
# ----------------------------------------------------------------------------
# The bench holds only the bank, so the tank is the one the carry bench read
# from the DCO at tt (band 12, fine 1023).
TANK = {"level": 0.6137, "amplitude": 0.5928, "freq": 1.6156e9,
        "second": 0.0030, "second_phase": 78.5}

# Devices whose threshold is printed, to show each sample's own draw
PROBES = ("xfine.xmvb0_p", "xfine.xmvs0_p", "xfine.xmvs14_p")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args()
    yield_cpu()
    for name in ("dir", "header", "netlist", "vdd"):
        if getattr(args, name) is None:
            print(f"fine_mismatch: no --{name} (or SIGNOFF_{name.upper()})",
                  file=sys.stderr)
            sys.exit(2)
    for path in (args.header, args.netlist):
        if not Path(path).exists():
            print(f"fine_mismatch: missing input {path}", file=sys.stderr)
            sys.exit(2)
    setup = {"header": str(Path(args.header).resolve()),
             "netlist": str(Path(args.netlist).resolve()),
             "vdd": float(args.vdd)}
    started, cpu = time.time(), carry_sim.cpu_seconds()
    try:
        rows, lsb, _, unsettled = carry_sim.carry_steps(
            setup, Path(args.dir).resolve() / "bank", TANK)
        draw = carry_sim.thresholds(
            setup, Path(args.dir).resolve() / "draw", PROBES, TANK["level"])
    except carry_sim.BenchError as error:
        print(f"fine_mismatch: {error}", file=sys.stderr)
        sys.exit(1)

    # An unsettled read is no step figure: the row then has no value
    for reason in unsettled:
        print(f"fine_mismatch: {reason}", file=sys.stderr)
    if unsettled:
        sys.exit(1)
    worst = max(rows, key=lambda row: abs(row["step"] - 1))
    for row in rows:
        print(f"step_{row['below']}_{row['above']}_lsb = {row['step']:.4f}")
    for name, vth in zip(PROBES, draw):
        print(f"vth_{name.split('.')[-1]}_mv = {vth * 1e3:.4f}")
    print(f"# worst carry {worst['below']} to {worst['above']}")
    print(f"lsb_af = {lsb * 1e18:.2f}")
    print(f"carry_step_error_lsb = {abs(worst['step'] - 1):.4f}")
    print(f"fine_mismatch_cpu_s = {carry_sim.cpu_seconds() - cpu:.1f}")
    print(f"fine_mismatch_wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
