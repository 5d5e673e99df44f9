#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_bench.py : model stage, open-loop preset, closed loop on transistors
# ----------------------------------------------------------------------------
"""Loop bench. Prints name = number figures for signoff.

Run from the project root with the SIGNOFF_* variables set, or by hand with
--dir, --header and --netlist.
"""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from deck import write_deck
from judge import judge, judge_pull, judge_ten
from live import LiveLoop
from preset import preset_search
from settings import (BEHAVIOURAL_CODES, BETA, BIAS_CYCLES, CLOSE_FIT, COSIM,
                      F_TARGET, FRAC_ONE, HOLD_FOREVER, MEAS, MODEL,
                      MODEL_STEP_CYCLES, PRESET_HOLD, PRESET_SKIP, PULL_CYCLES,
                      PULL_ERROR, PULL_GAIN, PULL_KP_MAX, REF_PERIOD, ROOT,
                      SETTLING_CYCLES, START_ERROR, TEN_CYCLES, TIMING_CODES, TIMING_CYCLES,
                      TRACK_CYCLES, WALL_PER_NS, fail, progress)
from stage import StageRuns, model_stage, sampler_flip
from sources import (reference_edges, register_source, register_writes,
                     start_cycles, start_writes)
from waves import parse_figures
from behavioural.fitted import FitError, fitted_flip  # benches/ is on the path
from priority import LOOP_NICE, yield_cpu
import slots
from usage import bench_cpu_seconds


# ----------------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------------
def run_ngspice(run_dir, stop):
    """One ngspice run of the loop deck, announced with its expected time."""
    expected = stop * 1e9 * WALL_PER_NS / 60
    progress(f"start {run_dir.name}, about {expected:.0f} min")
    wall = time.time()
    result = slots.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
                       cwd=run_dir, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT)
    wall = time.time() - wall
    progress(f"end {run_dir.name} after {wall / 60:.1f} min")
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in log.lower().replace("reltol", ""):
        bad = [line for line in log.splitlines() if "error" in line.lower()]
        fail(f"ngspice failed in {run_dir}: {bad[:5]}")
    if not (run_dir / "waves.txt").exists():
        fail(f"no waveform written in {run_dir}")
    return wall


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def timing(args, base):
    """Device count and CPU rate over TIMING_CYCLES cycles of running DCO."""
    run_dir = base / "timing"
    run_dir.mkdir(parents=True, exist_ok=True)
    coarse, fine = TIMING_CODES
    writes = register_writes(coarse, fine * FRAC_ONE, HOLD_FOREVER, 0)
    bias, _ = start_cycles(writes)
    dco_start = bias + BIAS_CYCLES
    stop = (dco_start + TIMING_CYCLES) * REF_PERIOD
    edges = reference_edges(stop)
    register_source(run_dir / "registers.txt", writes, edges)
    write_deck(run_dir, args, edges, stop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = run_ngspice(run_dir, stop)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if seconds <= 0:
        fail("no CPU time was recorded for the timing run")
    files = [Path(args.netlist), ROOT / "analog" / "dco.sp",
             ROOT / "analog" / "gondo_analog.sp"]
    per_ns = seconds / (stop * 1e9)
    print(f"devices = {device_count(files, 'gondo_analog')}")
    print(f"cpu_s_per_dco_cycle = {per_ns * 1e9 / F_TARGET:.4f}")
    print(f"cpu_s_per_ns = {per_ns:.4f}")
    print(f"timing_wall_s = {wall:.1f}")

    # The live loop run at this rate: the start to HOLD, one preset pair,
    # the closure and the tracking cycles
    _, restart = start_cycles(start_writes())
    hold = restart + 2
    segments = 2 * ((PRESET_HOLD + 6) * REF_PERIOD + PRESET_SKIP)
    closure = (2 * CLOSE_FIT + 10) * REF_PERIOD
    live = hold * REF_PERIOD + segments + closure + TRACK_CYCLES * REF_PERIOD
    print(f"loop_cpu_estimate_min = {per_ns * 1e9 * live / 60:.1f}")


def device_count(files, top):
    """Kit devices under top, counted through the subcircuit hierarchy."""
    bodies, current = {}, None
    for path in files:
        logical = []
        for line in path.read_text().splitlines():
            line = line.split("$")[0].split(";")[0].rstrip()
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                logical.append(line)
        for line in logical:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                bodies[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xX":
                master = next(w for w in reversed(words) if "=" not in w)
                bodies[current].append(master)

    def count(name):
        if name.startswith("sky130_fd_pr__"):
            return 1
        if name not in bodies:
            fail(f"subcircuit {name} is not defined")
        return sum(count(master) for master in bodies[name])
    return count(top)


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------
def compare(fit, base, coarse, preset_word, zero_word, beta, start_error):
    """Pull-in of the model from the same start, with its band shifted to the
    transistor loop's zero-drift word and the same step in hertz; its
    figures, or None with the reason on stderr."""
    result = subprocess.run([
        str(MODEL), "step", "--fit", str(fit), "--band", str(coarse),
        "--preset-word", str(preset_word), "--zero-word", str(round(zero_word)),
        "--beta-hz", f"{beta:.1f}", "--step-ps", f"{start_error * 1e12:.4f}",
        "--cycles", str(MODEL_STEP_CYCLES), "--out", str(base / "model_step.csv")],
        capture_output=True, text=True)
    if result.returncode != 0:
        progress(f"gondo_model step failed, so step_error_pct is not printed: "
                 f"{result.stderr.strip()}")
        return None
    figures = parse_figures(result.stdout, "gondo_model step")
    for name in ("first_flip_cycles", "pull_in_slew_ps", "kp_counts", "te_rms_ps"):
        if name not in figures:
            fail(f"gondo_model step printed no {name}")
    return figures


# ----------------------------------------------------------------------------
# Settling run with the fitted DCO and divider
# ----------------------------------------------------------------------------
# Figures of the settling run that describe the behavioural DCO, not a circuit
SETTLING_DROPPED = ("power_mw", "spur_dbc", "supply_drift_ua", "kick_after_enable_ns")


def fitted_flip_point(args, base):
    progress("start sampler sweep on the fitted top")
    try:
        flip = fitted_flip(args.header, args.netlist, args.vdd, args.temp, args.fitted,
                           args.coarse, args.fine, base / "flip")
    except FitError as error:
        fail(f"sampler sweep on the fitted top: {error}")
    progress(f"end sampler sweep on the fitted top, flip at {flip * 1e12:.2f} ps")
    return flip


def settling_run(args, base, fit, codes):
    """The loop bench again, in its own process because libngspice holds one
    circuit a process, with the fitted top from the same start codes; its
    figures."""
    folder = base / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--fitted", str(fit),
               "--coarse", str(codes[0]), "--fine", str(codes[1]),
               "--dir", str(folder),
               "--corner", args.corner, "--vdd", f"{args.vdd}", "--temp", f"{args.temp}",
               "--header", args.header, "--netlist", args.netlist,
               "--start-error", f"{args.start_error * 1e12:.4f}",
               "--track-cycles", str(SETTLING_CYCLES)]
    progress(f"start settling run with the fitted DCO and divider, {SETTLING_CYCLES} cycles")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "settling.log").write_text(result.stderr)
    if result.returncode != 0:
        fail("settling run: " + " / ".join(result.stderr.strip().splitlines()[-3:]))
    progress("end settling run")
    return parse_figures(result.stdout, "settling run")


def print_all(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vdd", type=float,
                        default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--stage", choices=("loop", "model"), default="loop")
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--fitted", default=None,
                        help="fit file: settling run with the fitted DCO and divider")
    parser.add_argument("--timing", action="store_true",
                        help="one open-loop run of 20 reference cycles")
    parser.add_argument("--coarse", type=int, default=None,
                        help="start band, in place of the model stage's")
    parser.add_argument("--fine", type=int, default=None,
                        help="start fine code, in place of the model stage's")
    parser.add_argument("--flip-ps", type=float, default=None,
                        help="sampler flip point, in place of the sampler sweep")
    parser.add_argument("--start-error", type=float,
                        default=float(os.environ.get("LOOP_START_ERROR_PS", START_ERROR * 1e12)),
                        help="intended start error at closure, ps")
    parser.add_argument("--track-cycles", type=int,
                        default=int(os.environ.get("LOOP_TRACK_CYCLES", TRACK_CYCLES)))
    args = parser.parse_args()
    args.start_error *= 1e-12
    if not args.dir:
        fail("no run folder (SIGNOFF_DIR)")
    if not args.behavioural and not args.header:
        fail("no model header (SIGNOFF_HEADER)")
    if not args.behavioural and not args.netlist:
        fail("no cell netlist (SIGNOFF_NETLIST)")
    if (args.coarse is None) != (args.fine is None):
        fail("--coarse and --fine go together")
    if args.fitted and args.coarse is None:
        fail("--fitted takes the start codes with --coarse and --fine")
    started = time.time()
    base = Path(args.dir).resolve()
    base.mkdir(parents=True, exist_ok=True)
    for name in ("header", "netlist", "fitted"):
        if getattr(args, name):
            setattr(args, name, str(Path(getattr(args, name)).resolve()))

    if args.stage == "model" or args.timing:
        yield_cpu()
        slots.set_level(slots.LONG)
    elif args.corner != "tt":
        yield_cpu(LOOP_NICE)
        slots.set_level(slots.LOOP)
    else:
        slots.set_level(slots.CRITICAL)
    if args.stage == "model":
        model_stage(args, base)
        return
    for needed in (MEAS, COSIM):
        if not needed.exists():
            fail(f"{needed.relative_to(ROOT)} is missing; run make first")
    if args.timing:
        timing(args, base)
        return
    corner_runs = args.corner != "tt" and not (args.behavioural or args.fitted)

    # The model stage runs beside the live run, which waits with the logic
    # idle only for the start codes; the flip point is needed at closure.
    # Hand-set codes skip the stage, and the flip point then comes from the
    # sampler sweep alone unless it is given too.
    stage = None
    if args.behavioural:
        codes = ((args.coarse, args.fine) if args.coarse is not None
                 else BEHAVIOURAL_CODES)
        start_codes, flip_point = (lambda: codes), (lambda: 0.0)
    elif args.fitted:
        # The fitted divider's edge is not the transistor divider's, and the
        # sampler flips a few picoseconds away on it, so the flip point
        # comes from a sweep on the fitted top
        start_codes = lambda: (args.coarse, args.fine)  # noqa: E731
        flip_point = lambda: fitted_flip_point(args, base)  # noqa: E731
    elif args.coarse is not None:
        start_codes = lambda: (args.coarse, args.fine)  # noqa: E731
        flip_point = ((lambda: args.flip_ps * 1e-12) if args.flip_ps is not None
                      else (lambda: sampler_flip(args, base)))
    else:
        stage = StageRuns(args, base)
        start_codes, flip_point = stage.codes, stage.flip

    live_slot = slots.take()
    live = LiveLoop(args, base)
    coarse, fine = live.start(start_codes)
    print(f"search_band = {coarse}")
    print(f"search_fine = {fine}")

    preset = preset_search(live, fine)
    preset_word = round(preset["exact"] * FRAC_ONE)
    if not 0 <= preset_word < 2048 * FRAC_ONE:
        fail(f"preset code {preset['exact']:.2f} lies outside the fine bank")
    kp = round(BETA / preset["unit_hz"] * FRAC_ONE)
    if not 0 < kp < FRAC_ONE:
        fail(f"proportional step of {kp} counts is out of range")
    flip = flip_point()

    # At ss and ff: ten cycles closed at the flip point, then a phase step
    # pulled in at a raised gain, which the model repeats
    closing = time.time()
    step_kp = kp
    if corner_runs:
        first, shift, trim = live.close(preset_word, kp, flip, 0.0)
        tracking = time.time()
        ten_stop = live.track(first, TEN_CYCLES + 1, last=False)
        step_kp = min(PULL_GAIN * kp, PULL_KP_MAX)
        step_cycle = live.step_phase(step_kp, PULL_ERROR)
        stop = live.track(step_cycle, PULL_CYCLES)
        tracked = time.time()
        figures, zero_word = judge_ten(args, live.run_dir, live.reference.edges, ten_stop,
                                       flip, preset_word, kp)
        pull, step_word, start_error = judge_pull(args, live.run_dir, live.reference.edges,
                                                  step_cycle, stop, flip)
        figures.update(pull)
        figures["pull_kp_counts"] = step_kp
    else:
        first, shift, trim = live.close(preset_word, kp, flip, args.start_error)
        tracking = time.time()
        stop = live.track(first, args.track_cycles)
        tracked = time.time()
        figures, zero_word, start_error = judge(
            args, live.run_dir, live.reference.edges, stop, preset, preset_word, kp, flip)
        step_word = preset_word
    slots.give_back(live_slot)
    figures["preset_code"] = preset["exact"]
    figures["fine_lsb_khz"] = preset["unit_hz"] / 1e3
    figures["sampler_flip_ps"] = flip * 1e12
    figures["preset_rounds"] = preset["rounds"]
    figures["preset_segments"] = live.segments
    figures["preset_weight"] = preset["weight"]
    figures["kp_counts"] = kp
    figures["reference_step_ns"] = shift * 1e9
    figures["reference_trim_ps"] = trim * 1e12
    figures["start_codes_cycle"] = live.band_cycle
    figures["hold_cycle"] = live.hold_cycle
    figures["start_codes_wait_s"] = live.waited
    figures["preset_wall_s"] = preset["wall"]
    figures["closed_wall_s"] = time.time() - closing
    figures["first_tracking_wall_s"] = tracking - started
    figures["tracking_wall_per_cycle_s"] = ((tracked - tracking) * REF_PERIOD
                                            / (stop - live.reference.edges[first]))
    figures["simulated_ns"] = stop * 1e9
    fit = stage.finish()[1] if stage is not None else None

    # At ss and ff the loop counts as locked when the settling run with the
    # fitted DCO and divider locks and the ten transistor cycles hold
    if fit is not None and corner_runs:
        settling = settling_run(args, base, fit, (coarse, fine))
        if "locked" not in settling:
            fail("the settling run printed no locked")
        figures["locked"] = int(settling["locked"] == 1 and figures["ten_held"] == 1)
        for name, value in settling.items():
            if name not in SETTLING_DROPPED:
                figures[f"settling_{name}"] = value

    # Model against transistors from the same start and gain
    if fit is None:
        pass
    elif "first_flip_cycles" not in figures:
        progress("the transistor loop never reached the flip point, so "
                 "step_error_pct is not printed")
    else:
        beta = step_kp * preset["unit_hz"] / FRAC_ONE
        model = compare(fit, base, coarse, step_word, zero_word, beta, start_error)
        if model is not None:
            cycles = figures["first_flip_cycles"]
            figures["zero_word"] = zero_word / FRAC_ONE
            figures["model_first_flip_cycles"] = model["first_flip_cycles"]
            figures["model_pull_in_slew_ps"] = model["pull_in_slew_ps"]
            figures["model_kp_counts"] = model["kp_counts"]
            # The noiseless model's limit cycle over its last 100 cycles,
            # beside te_rms_ps of the transistor loop's last 100
            figures["model_te_rms_ps"] = model["te_rms_ps"]
            figures["step_error_pct"] = abs(model["first_flip_cycles"] - cycles) / cycles * 100

    figures["bench_cpu_s"] = bench_cpu_seconds()
    figures["bench_wall_s"] = time.time() - started
    figures["cpu_s"] = figures["bench_cpu_s"]
    print_all(figures)


if __name__ == "__main__":
    main()
