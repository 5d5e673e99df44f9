#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# buffer_bench.py : clk_buffer duty cycle into the spine and the divider
# ----------------------------------------------------------------------------
"""Buffer bench. Prints name = number figures for signoff."""

import argparse
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import buffer_sim as sim  # noqa: E402

SOURCE_DECK = HERE / "buffer_deck.sp"
DCO_DECK = HERE / "buffer_dco_deck.sp"

# ----------------------------------------------------------------------------
# Running tank at each corner
# ----------------------------------------------------------------------------
# From make buffer-tank on commit af61ff1: the DCO with its bias at the band
# nearest 1.6 GHz, fine 1024, over the last 20 ns of a 120 ns run, and the
# peak differential impedance of the tank and banks without the pair (rp,
# ohm). Amplitudes are a side, in volts; phases are against the fundamental,
# in degrees.
TANK = {
    "tt": {"level": 0.6088, "amplitude": 0.5818, "second": 0.0033,
           "second_phase": 80.7, "third": 0.0073, "third_phase": 298.3,
           "rp": 203.1},
    "ss": {"level": 0.6246, "amplitude": 0.5723, "second": 0.0031,
           "second_phase": 77.0, "third": 0.0066, "third_phase": 289.8,
           "rp": 199.9},
    "ff": {"level": 0.5896, "amplitude": 0.5842, "second": 0.0026,
           "second_phase": 82.6, "third": 0.0095, "third_phase": 304.3,
           "rp": 209.4},
}
FREQ = 1.6e9

# ----------------------------------------------------------------------------
# Bench settings, seconds
# ----------------------------------------------------------------------------
SETTLE = 20e-9
MEASURE = 20e-9
DRIFT_LIMIT = 0.1            # duty of the window's halves, percent
KICK_AT = 1e-9
# The DCO reaches its settled swing about 80 ns after the kick
DCO_SETTLE = 100e-9


def source_fields(setup):
    tank = TANK.get(setup["corner"])
    if tank is None or tank["amplitude"] <= 0:
        sim.fail(f"no tank figures recorded for corner {setup['corner']}")
    return {
        "level": f"{tank['level']:.6f}", "amplitude": f"{tank['amplitude']:.6f}",
        "freq": f"{FREQ:.6e}",
        "second": f"{tank['second']:.6f}", "second_freq": f"{2 * FREQ:.6e}",
        "second_phase": f"{tank['second_phase']:.2f}",
        "third": f"{tank['third']:.6f}", "third_freq": f"{3 * FREQ:.6e}",
        "third_phase": f"{tank['third_phase']:.2f}",
        "third_phase_n": f"{(tank['third_phase'] + 180) % 360:.2f}",
        "rsource": f"{tank['rp'] / 2:.2f}"}


def operating_point(log):
    """Figures that the deck prints at its operating point."""
    found = {}
    for name in ("cml_offset", "self_bias_offset", "cml_bias"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            sim.fail(f"{name} is not in the operating point's print")
        found[name] = float(match.group(1))
    return found


def clock_figures(setup, run_dir, deck, fields, low, high):
    fields = dict(fields, header=setup["header"], netlist=setup["netlist"],
                  root=sim.ROOT, vdd=f"{setup['vdd']}", stop=f"{high + 0.1e-9:.6e}")
    sim.fill(deck, run_dir, fields)
    log = sim.run_ngspice(run_dir)
    names = ["v(clk_out)", "v(clk)", "i(vddbuf)"]
    waves = sim.read_waves(run_dir / "waves.txt", names)
    times, vdd = waves["time"], setup["vdd"]
    if times[-1] < high:
        sim.fail(f"the run ended at {times[-1] * 1e9:.2f} ns")

    out_duty, cycles = sim.duty(times, waves["v(clk_out)"], vdd, low, high)
    middle = (low + high) / 2
    first, _ = sim.duty(times, waves["v(clk_out)"], vdd, low, middle)
    second, _ = sim.duty(times, waves["v(clk_out)"], vdd, middle, high)
    if abs(first - second) > DRIFT_LIMIT:
        sim.fail(f"clk_out duty moves from {first:.3f} to {second:.3f}% "
                 "across the window")
    clk_duty, _ = sim.duty(times, waves["v(clk)"], vdd, low, high)
    rise, fall = sim.edge_times(times, waves["v(clk_out)"], vdd, low, high)
    rises = sim.crossings(times, waves["v(clk_out)"], vdd / 2, True)
    rises = rises[(rises >= low) & (rises <= high)]
    # The source delivers current, so its own current is negative
    current = -sim.mean_over(times, waves["i(vddbuf)"], rises[0], rises[-1])
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    figures = {"duty_pct": out_duty, "duty_first_half_pct": first,
               "duty_second_half_pct": second, "cycles": cycles,
               "freq_ghz": 1e-9 / period,
               "rise_ps": rise * 1e12, "fall_ps": fall * 1e12,
               "clk_duty_pct": clk_duty,
               "supply_ma": current * 1e3, "power_mw": current * vdd * 1e3}
    figures.update(operating_point(log))
    figures["cml_offset_mv"] = figures.pop("cml_offset") * 1e3
    figures["self_bias_offset_mv"] = figures.pop("self_bias_offset") * 1e3
    figures["cml_bias_v"] = figures.pop("cml_bias")
    return figures


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{prefix}{name} = {value:.4f}")
        else:
            print(f"{prefix}{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    sim.add_setup_arguments(parser)
    parser.add_argument("--dco", action="store_true",
                        help="also run the DCO in front and compare")
    args = parser.parse_args()
    sim.yield_cpu()
    started = time.time()
    try:
        setup = sim.setup_from(args)
        fields = source_fields(setup)
        figures = clock_figures(setup, setup["dir"] / "source", SOURCE_DECK,
                                fields, SETTLE, SETTLE + MEASURE)
        source_cpu = sim.bench_cpu_seconds()
        if args.dco:
            band = sim.BANDS[setup["corner"]]
            dco_fields = {"kick_at": f"{KICK_AT:.6e}",
                          "code_sources": sim.code_sources(band, setup["vdd"]),
                          "code_nodes": sim.wrap(sim.CODE_PINS)}
            dco = clock_figures(setup, setup["dir"] / "dco", DCO_DECK,
                                dco_fields, DCO_SETTLE, DCO_SETTLE + MEASURE)
    except sim.BenchError as error:
        print(f"buffer_bench: {error}", file=sys.stderr)
        sys.exit(1)

    print_figures(figures)
    if args.dco:
        print_figures(dco, "dco_")
        print(f"dco_band = {band}")
        print(f"dco_duty_difference_pct = {dco['duty_pct'] - figures['duty_pct']:.4f}")
        print(f"source_cpu_s = {source_cpu:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {sim.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
