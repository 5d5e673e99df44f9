# ----------------------------------------------------------------------------
# stage.py : model stage beside the live run, and the loop model
# ----------------------------------------------------------------------------

import concurrent.futures
import importlib.util
import resource
import sys
import time

from settings import MODEL_STAGE, ROOT, fail, progress

# DCO-alone runs of the band table side by side, so that the start codes
# come early
BAND_PARTS = 4


def load_model_stage():
    if not MODEL_STAGE.exists():
        fail(f"{MODEL_STAGE.relative_to(ROOT)} is missing")
    spec = importlib.util.spec_from_file_location("model_stage", MODEL_STAGE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float)
              else f"{name} = {value}")


def stage_command():
    return ("python3 benches/loop/loop_bench.py " + " ".join(sys.argv[1:])).strip()


def model_stage(args, base):
    """Block benches, fit and model at this corner; prints their figures
    and returns them with the fit file."""
    if args.temp is None:
        fail("no temperature (SIGNOFF_TEMP)")
    module = load_model_stage()
    progress("start model stage (block benches, fit and model)")
    started = time.time()
    try:
        figures = module.run(args.corner, args.vdd, args.header, args.netlist,
                             base, temp=args.temp, command=stage_command())
    except module.StageError as error:
        fail(f"model stage: {error}")
    progress(f"end model stage after {(time.time() - started) / 60:.1f} min")
    print_figures(figures)
    fit = base / "model" / "gondo.fit"
    if not fit.exists():
        fail(f"the model stage wrote no {fit.name}")
    return figures, fit


class StageRuns:
    """The model stage in the background of the live run, in the order the
    live run needs its parts. The band table (BAND_PARTS runs) and the fine
    curve of the target band on the whole top give the start codes, the
    sampler sweep gives the flip point, and the fit and the model follow
    once the code delays are in."""

    def __init__(self, args, base):
        if args.temp is None:
            fail("no temperature (SIGNOFF_TEMP)")
        self.module = module = load_model_stage()
        self.started = time.time()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            setup = module.stage_setup(args.vdd, args.header, args.netlist, args.temp)
        except module.StageError as error:
            fail(f"model stage: {error}")
        folder = base / "model"
        pool = concurrent.futures.ThreadPoolExecutor(5)
        self.pool = pool
        self.sampler = pool.submit(module.sampler_bench, setup, folder)
        bands = pool.submit(module.measure_bands, setup, folder, BAND_PARTS)

        def curve():
            return module.measure_curve(setup, folder, bands.result()["band"])

        def delays():
            return module.code_delay_bench(setup, folder / "code_delay",
                                           bands.result()["tank_level"])

        def whole():
            figures = module.finish(args.corner, setup, folder, bands.result(),
                                    self.curve.result(), self.sampler.result(),
                                    self.delays.result(), stage_command(), False,
                                    self.started, before)
            return figures, folder / "gondo.fit"

        self.bands = bands
        self.curve = pool.submit(curve)
        self.delays = pool.submit(delays)
        self.whole = pool.submit(whole)
        progress("start model stage beside the live run")

    def result(self, job, what):
        try:
            return job.result()
        except self.module.StageError as error:
            fail(f"model stage ({what}): {error}")

    def codes(self):
        """Target band and the fine code of 1.6 GHz on its curve."""
        band = self.result(self.bands, "band table")["band"]
        segments, _ = self.result(self.curve, "fine curve")
        fine = self.module.start_fine(segments)
        progress(f"start codes after {(time.time() - self.started) / 60:.1f} min")
        return band, fine

    def flip(self):
        return self.result(self.sampler, "sampler sweep")["flip"]

    def finish(self):
        """Figures and fit file of the whole stage, printed here."""
        figures, fit = self.result(self.whole, "fit and model")
        self.pool.shutdown()
        progress(f"model stage took {figures['model_stage_wall_s'] / 60:.1f} min")
        print_figures(figures)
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
