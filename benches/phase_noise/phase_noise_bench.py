#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_noise_bench.py : DCO phase noise estimate, DHT against plain tank
# ----------------------------------------------------------------------------
"""Phase-noise bench. Prints name = number figures for signoff."""

import argparse
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import dco_noise  # noqa: E402
from dco_noise import NoiseError, decibels, at_offset  # noqa: E402
from priority import yield_cpu  # noqa: E402
import slots  # noqa: E402
from usage import bench_cpu_seconds  # noqa: E402

# The code search predicts the running frequency from the tank equation;
# the ISF run measures it
FREQUENCY_TOLERANCE = 10e6
GROUPS = ("pair", "tail", "bias", "passive")


def run_tank(setup, base, tank):
    search = dco_noise.search_codes(setup, base / f"search_{tank}", tank)
    result = dco_noise.measure(setup, base, search["band"], search["fine"], tank,
                               period=1 / search["predicted"])
    result["search"] = search
    if abs(result["frequency"] - dco_noise.F_TARGET) > FREQUENCY_TOLERANCE:
        raise NoiseError(f"{tank} tank runs at {result['frequency'] / 1e9:.4f} GHz "
                         f"at band {search['band']}, fine {search['fine']}")
    return result


def write_curves(path, results):
    names = ["offset_hz"]
    columns = [dco_noise.OFFSETS]
    for tank in dco_noise.TANKS:
        noise = results[tank]["noise"]
        names.append(f"{tank}_total")
        columns.append(noise["total"])
        for group in GROUPS:
            names.append(f"{tank}_{group}")
            columns.append(noise["groups"][group])
    lines = ["# L(f) in dBc/Hz by source, an estimate from the ISF and .noise",
             ",".join(names)]
    for row in zip(*columns):
        lines.append(",".join([f"{row[0]:.4e}"]
                              + [f"{10 * math.log10(value):.2f}" for value in row[1:]]))
    Path(path).write_text("\n".join(lines) + "\n")


def figures_of(results):
    dht, plain = results["dht"], results["plain"]
    figures = {"dht_gain_db": decibels(plain["total_1mhz"]) - decibels(dht["total_1mhz"])}
    for tank, result in (("dht", dht), ("plain", plain)):
        figures[f"pn_{tank}_1mhz_dbc"] = decibels(result["total_1mhz"])
        for group in GROUPS:
            figures[f"pn_{tank}_{group}_1mhz_dbc"] = decibels(result["groups_1mhz"][group])
        figures[f"pn_{tank}_white_1mhz_dbc"] = decibels(result["white_1mhz"])
        figures[f"pn_{tank}_flicker_corner_khz"] = result["corner"] / 1e3
        figures[f"{tank}_band"] = result["band"]
        figures[f"{tank}_fine"] = result["fine"]
        figures[f"{tank}_freq_ghz"] = result["frequency"] / 1e9
        figures[f"{tank}_search_error_mhz"] = (result["frequency"]
                                               - result["search"]["predicted"]) / 1e6
        figures[f"{tank}_tail_ma"] = result["tail_current"] * 1e3
        figures[f"{tank}_swing_v"] = result["swing"]
        for node in dco_noise.KICK_NODES[tank]:
            figures[f"{tank}_isf_{node}_rms_rad_per_pc"] = result["isf_rms"][node] * 1e-12
            figures[f"{tank}_isf_{node}_mean_rad_per_pc"] = result["isf_mean"][node] * 1e-12
        figures[f"{tank}_isf_fit_residual_pct"] = 100 * max(
            result["isf_residual"][node] / result["isf_rms"]["xp"]
            for node in result["isf_residual"])
        figures[f"{tank}_xn_asymmetry_pct"] = 100 * result["xn_asymmetry"]
        figures[f"{tank}_kick_spread_fs"] = result["spread"] * 1e15
        figures[f"{tank}_cpu_s"] = result["cpu"] + result["search"]["cpu"]
    figures["kick_share_pct"] = 100 * dht["kick_share"]

    # Bias noise the filter passes to the tail gate, as .noise and 4kTR give it
    bias = dht["bias"]
    for offset, label in ((1e5, "100khz"), (1e6, "1mhz")):
        mirrors = dco_noise.spectrum_at(bias["frequency"], bias["spectra"]["mirrors"],
                                        [offset])[0]
        resistors = dco_noise.spectrum_at(
            bias["frequency"], bias["spectra"]["filter"] + bias["spectra"]["gate"],
            [offset])[0]
        before = dco_noise.spectrum_at(bias["frequency"], bias["input"], [offset])[0]
        figures[f"bias_gate_noise_nv_{label}"] = math.sqrt(mirrors) * 1e9
        figures[f"filter_gate_noise_nv_{label}"] = math.sqrt(resistors) * 1e9
        figures[f"bias_filter_input_noise_nv_{label}"] = math.sqrt(before) * 1e9
    figures["filter_resistor_kohm"] = bias["resistance"]["filter"] / 1e3

    common = dht["common_mode"]
    figures["cm_min_over_2f0"] = common["ratio"]
    figures["cm_min_ohm"] = common["least_ohm"]
    figures["cm_at_2f0_ohm"] = common["at_2f0_ohm"]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    args = parser.parse_args()
    yield_cpu()
    slots.set_level(slots.LONG)
    for name in ("dir", "header", "netlist", "vdd", "temp"):
        if getattr(args, name) is None:
            print(f"phase_noise_bench: no --{name} (or SIGNOFF_{name.upper()})",
                  file=sys.stderr)
            sys.exit(2)
    for path in (args.header, args.netlist):
        if not Path(path).exists():
            print(f"phase_noise_bench: {path} is missing", file=sys.stderr)
            sys.exit(2)
    started = time.time()
    base = Path(args.dir).resolve()
    setup = {"header": str(Path(args.header).resolve()),
             "netlist": str(Path(args.netlist).resolve()),
             "vdd": float(args.vdd), "temp": float(args.temp)}
    try:
        with concurrent.futures.ThreadPoolExecutor(len(dco_noise.TANKS)) as pool:
            jobs = {tank: pool.submit(run_tank, setup, base, tank)
                    for tank in dco_noise.TANKS}
            results = {tank: job.result() for tank, job in jobs.items()}
        figures = figures_of(results)
        write_curves(base / "phase_noise.csv", results)
    except NoiseError as error:
        print(f"phase_noise_bench: {error}", file=sys.stderr)
        sys.exit(1)

    print("# Estimates: ISF from charge kicks in transient, device noise from "
          ".noise at points of the cycle, resistors by 4kTR")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
