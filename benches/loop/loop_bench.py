#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_bench.py : model stage, open-loop preset, closed loop on transistors
# ----------------------------------------------------------------------------
"""Loop bench. Prints name = number figures for signoff.

Run from the project root with the SIGNOFF_* variables set, or by hand with
--dir, --header and --netlist.
"""

import argparse
import concurrent.futures
import importlib.util
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from deck import write_deck
from judge import judge
from live import LiveLoop
from preset import preset_search
from settings import (BEHAVIOURAL_CODES, BETA, CLOSE_FIT, COSIM, F_TARGET,
                      FRAC_ONE, HOLD_FOREVER, MEAS, MODEL, MODEL_STAGE,
                      MODEL_STEP_CYCLES, PRESET_HOLD, PRESET_SKIP, REF_PERIOD,
                      ROOT, START_ERROR, TIMING_CODES, TIMING_CYCLES,
                      TRACK_CYCLES, WALL_PER_NS, fail, progress)
from sources import reference_edges, register_source, register_writes, schedule
from waves import parse_figures


# ----------------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------------
def run_ngspice(run_dir, stop):
    """One ngspice run of the loop deck, announced with its expected time."""
    expected = stop * 1e9 * WALL_PER_NS / 60
    progress(f"start {run_dir.name}, about {expected:.0f} min")
    wall = time.time()
    result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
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
# Model stage
# ----------------------------------------------------------------------------
def load_model_stage():
    if not MODEL_STAGE.exists():
        fail(f"{MODEL_STAGE.relative_to(ROOT)} is missing")
    spec = importlib.util.spec_from_file_location("model_stage", MODEL_STAGE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_stage(args, base):
    """Block benches, fit and model at this corner; prints their figures
    and returns them with the fit file."""
    if args.temp is None:
        fail("no temperature (SIGNOFF_TEMP)")
    module = load_model_stage()
    command = "python3 benches/loop/loop_bench.py " + " ".join(sys.argv[1:])
    progress("start model stage (block benches, fit and model)")
    started = time.time()
    try:
        figures = module.run(args.corner, args.vdd, args.header, args.netlist,
                             base, temp=args.temp, command=command.strip())
    except module.StageError as error:
        fail(f"model stage: {error}")
    progress(f"end model stage after {(time.time() - started) / 60:.1f} min")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float)
              else f"{name} = {value}")
    fit = base / "model" / "gondo.fit"
    if not fit.exists():
        fail(f"the model stage wrote no {fit.name}")
    return figures, fit


def sampler_flip(args, base):
    """Flip point from the model stage's own sampler sweep, seconds."""
    if args.temp is None:
        fail("no temperature (SIGNOFF_TEMP)")
    module = load_model_stage()
    setup = {"header": args.header, "netlist": args.netlist, "vdd": args.vdd,
             "temp": args.temp, "cpu": 0.0}
    progress("start sampler sweep")
    try:
        flip = module.sampler_bench(setup, base / "model")["flip"]
    except module.StageError as error:
        fail(f"sampler sweep: {error}")
    progress("end sampler sweep")
    return flip


def run_model(subcommand, arguments):
    if not MODEL.exists():
        fail(f"{MODEL.relative_to(ROOT)} is missing; run make first")
    result = subprocess.run([str(MODEL), subcommand] + arguments,
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"gondo_model {subcommand}: {result.stderr.strip()}")
    return parse_figures(result.stdout, f"gondo_model {subcommand}")


def model_search(fit):
    figures = run_model("search", ["--fit", str(fit)])
    for name in ("band", "fine_preset", "fraction_preset"):
        if name not in figures:
            fail(f"gondo_model search printed no {name}")
    preset = figures["fine_preset"] + figures["fraction_preset"] / FRAC_ONE
    return int(figures["band"]), int(figures["fine_preset"]), preset


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def timing(args, base):
    """Device count and CPU rate over TIMING_CYCLES cycles of running DCO."""
    run_dir = base / "timing"
    run_dir.mkdir(parents=True, exist_ok=True)
    coarse, fine = TIMING_CODES
    writes = register_writes(coarse, fine * FRAC_ONE, HOLD_FOREVER, 0)
    dco_start, _ = schedule(writes)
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

    # The live loop run at this rate: the start to HOLD, five preset
    # segments (two rounds), the closure and the tracking cycles
    _, hold = schedule(writes)
    segments = 5 * ((PRESET_HOLD + 6) * REF_PERIOD + PRESET_SKIP)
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
def compare(fit, base, coarse, preset_word, kp, start_error):
    """Settling of the model from the same start, or None with the reason
    on stderr when the model cannot run it."""
    result = subprocess.run([
        str(MODEL), "step", "--fit", str(fit), "--band", str(coarse),
        "--preset-word", str(preset_word), "--step-ps",
        f"{start_error * 1e12:.4f}", "--kp", str(kp), "--cycles",
        str(MODEL_STEP_CYCLES), "--out", str(base / "model_step.csv")],
        capture_output=True, text=True)
    if result.returncode != 0:
        progress(f"gondo_model step failed, so step_error_pct is not printed: "
                 f"{result.stderr.strip()}")
        return None
    figures = parse_figures(result.stdout, "gondo_model step")
    if "settle_cycles" not in figures:
        fail("gondo_model step printed no settle_cycles")
    return figures["settle_cycles"]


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
    parser.add_argument("--timing", action="store_true",
                        help="one open-loop run of 20 reference cycles")
    parser.add_argument("--coarse", type=int, default=None,
                        help="start band, in place of the model's search")
    parser.add_argument("--fine", type=int, default=None,
                        help="start fine code, in place of the model's search")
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
    started = time.time()
    base = Path(args.dir).resolve()
    base.mkdir(parents=True, exist_ok=True)
    if args.header:
        args.header = str(Path(args.header).resolve())
    if args.netlist:
        args.netlist = str(Path(args.netlist).resolve())

    if args.stage == "model":
        model_stage(args, base)
        return
    if args.corner != "tt" and not args.behavioural:
        fail(f"the whole transistor loop runs at tt only so far, not at "
             f"{args.corner}; bench model covers that corner")
    for needed in (MEAS, COSIM):
        if not needed.exists():
            fail(f"{needed.relative_to(ROOT)} is missing; run make first")
    if args.timing:
        timing(args, base)
        return

    # The model stage runs while the live run waits with the logic idle; the
    # start codes come from the model's band search and the sampler's flip
    # point from the same stage. Hand-set codes skip the stage, so the flip
    # point is then measured by the sampler sweep alone.
    pool = concurrent.futures.ThreadPoolExecutor(1)
    if args.behavioural:
        stage_future = pool.submit(lambda: ((args.coarse, args.fine)
                                            if args.coarse is not None
                                            else BEHAVIOURAL_CODES, 0.0, None))
    elif args.coarse is not None:
        stage_future = pool.submit(lambda: ((args.coarse, args.fine),
                                            sampler_flip(args, base), None))
    else:
        def stage_codes():
            stage, fit = model_stage(args, base)
            coarse, fine, model_preset = model_search(fit)
            return (coarse, fine), stage["fit_sampler_flip_ps"] * 1e-12, (fit, model_preset)
        stage_future = pool.submit(stage_codes)

    live = LiveLoop(args, base)
    (coarse, fine), flip, model = live.start(stage_future)
    pool.shutdown()
    print(f"search_band = {coarse}")
    print(f"search_fine = {fine}")

    preset = preset_search(live, fine)
    preset_word = round(preset["exact"] * FRAC_ONE)
    if not 0 <= preset_word < 2048 * FRAC_ONE:
        fail(f"preset code {preset['exact']:.2f} lies outside the fine bank")
    kp = round(BETA / preset["unit_hz"] * FRAC_ONE)
    if not 0 < kp < FRAC_ONE:
        fail(f"proportional step of {kp} counts is out of range")

    closing = time.time()
    first, shift, trim = live.close(preset_word, kp, flip, args.start_error)
    stop = live.track(first, args.track_cycles)
    figures, start_error, settle = judge(args, live.run_dir, live.reference.edges,
                                         stop, preset, preset_word, kp, flip)
    figures["preset_rounds"] = preset["rounds"]
    figures["preset_segments"] = live.segments
    figures["preset_weight"] = preset["weight"]
    figures["kp_counts"] = kp
    figures["reference_step_ns"] = shift * 1e9
    figures["reference_trim_ps"] = trim * 1e12
    figures["model_stage_wait_s"] = live.waited
    figures["preset_wall_s"] = preset["wall"]
    figures["closed_wall_s"] = time.time() - closing
    figures["simulated_ns"] = stop * 1e9
    fit, model_preset = model if model is not None else (None, None)

    # Model against transistors from the same start
    if fit is not None:
        figures["model_preset_offset_lsb"] = preset["exact"] - model_preset
        model_settle = None
        if settle <= 0:
            progress("the transistor loop never settled, so step_error_pct "
                     "is not printed")
        else:
            model_settle = compare(fit, base, coarse, preset_word, kp, start_error)
        if model_settle is not None:
            figures["model_settle_cycles"] = model_settle
            figures["step_error_pct"] = abs(model_settle - settle) / settle * 100

    figures["bench_cpu_s"] = sum(
        use.ru_utime + use.ru_stime
        for use in (resource.getrusage(resource.RUSAGE_SELF),
                    resource.getrusage(resource.RUSAGE_CHILDREN)))
    figures["bench_wall_s"] = time.time() - started
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
