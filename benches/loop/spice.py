# ----------------------------------------------------------------------------
# spice.py : one libngspice transient, halted on request
# ----------------------------------------------------------------------------

import bisect
import ctypes
import ctypes.util
import os
import threading

from settings import WAVES, fail


# ----------------------------------------------------------------------------
# Live run through libngspice
# ----------------------------------------------------------------------------
class Spice:
    """One transient of ngspice as a library. It halts at the times the
    bench asks for, so that the bench can read the waves, write registers and
    move the reference before it goes on; the sources named in `sources`
    take their values from Python functions of time."""

    def __init__(self, run_dir, text, sources, waves=WAVES):
        path = ctypes.util.find_library("ngspice")
        if not path:
            fail("libngspice is missing")
        # One thread a run: the library's OpenMP device loading reads this
        # when it loads, and 'set num_threads' comes too late for it
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lib = ctypes.CDLL(path)
        self.run_dir = run_dir
        self.sources = sources
        self.waves = list(waves)
        self.log = open(run_dir / "ngspice.log", "w")
        self.errors = []
        self.lines = []
        self.exited = None
        self.idle = threading.Event()
        self.started = False
        integer, double, text_p, void = (ctypes.c_int, ctypes.c_double,
                                         ctypes.c_char_p, ctypes.c_void_p)
        printer = ctypes.CFUNCTYPE(integer, text_p, integer, void)
        status = ctypes.CFUNCTYPE(integer, text_p, integer, void)
        leave = ctypes.CFUNCTYPE(integer, integer, ctypes.c_bool, ctypes.c_bool,
                                 integer, void)
        running = ctypes.CFUNCTYPE(integer, ctypes.c_bool, integer, void)
        source = ctypes.CFUNCTYPE(integer, ctypes.POINTER(double), double,
                                  text_p, integer, void)
        # Kept on the object so that the callbacks outlive this call
        self.callbacks = [printer(self.printed), status(lambda *_: 0),
                          leave(self.left), running(self.running),
                          source(self.source)]
        self.lib.ngSpice_SetBkpt.argtypes = [double]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1],
                              self.callbacks[2], None, None, self.callbacks[3], None)
        self.lib.ngSpice_Init_Sync(self.callbacks[4], None, None, None, None)
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
            self.command(line)
        lines = [line.encode() for line in text.splitlines()] + [None]
        self.lib.ngSpice_Circ((ctypes.c_char_p * len(lines))(*lines))
        self.check("loading the deck")

    def printed(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        self.lines.append(line)
        if line.startswith("stderr") and "error" in line.lower().replace("reltol", ""):
            self.errors.append(line)
        return 0

    def left(self, status, unload, quit_, ident, user):
        self.exited = status
        self.idle.set()
        return 0

    def running(self, no_thread, ident, user):
        if no_thread:
            self.idle.set()
        return 0

    def source(self, value, moment, name, ident, user):
        value[0] = self.sources[name.decode().lower()](moment)
        return 0

    def check(self, what):
        self.log.flush()
        if self.errors or self.exited is not None:
            fail(f"ngspice failed {what} in {self.run_dir}: {self.errors[:5]}")

    def command(self, line):
        if self.lib.ngSpice_Command(line.encode()) != 0:
            self.check(f"at '{line}'")
            fail(f"ngspice refused '{line}' in {self.run_dir}")

    def now(self):
        if not self.started:
            return 0.0
        info = self.lib.ngGet_Vec_Info(b"time")
        return info.contents.v_realdata[info.contents.v_length - 1]

    def run_to(self, moment, breakpoints):
        """Runs on until the first time point after moment, with a time
        point at each of the given times."""
        for point in sorted(breakpoints):
            if point > self.now():
                self.lib.ngSpice_SetBkpt(point)
        # 'delete all' would also drop the deck's .save list, which shares
        # the numbering of stops, and every node would then be kept
        self.lines.clear()
        self.command("status")
        for line in list(self.lines):
            words = line.split()
            if len(words) > 3 and words[2:4] == ["stop", "when"]:
                self.command(f"delete {words[1]}")
        self.command(f"stop when time > {moment:.9e}")
        self.idle.clear()
        self.command("bg_resume" if self.started else "bg_run")
        self.started = True
        self.idle.wait()
        self.check("in the transient")
        if self.now() < moment:
            fail(f"the transient stopped at {self.now():.4e} s, before {moment:.4e} s")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            fail(f"ngspice has no vector {name}")
        return info.contents.v_realdata[:info.contents.v_length]

    def window(self, path, start, stop):
        """The waves from start to stop, as wrdata writes them."""
        times = self.vector("time")
        first = max(bisect.bisect_left(times, start) - 1, 0)
        last = bisect.bisect_right(times, stop) + 1
        columns = [times[first:last]] + [self.vector(vector_name(name))[first:last]
                                         for name in self.waves]
        with open(path, "w") as handle:
            handle.write(" ".join(["time"] + self.waves) + "\n")
            written = -1.0
            for row in zip(*columns):
                # A breakpoint set on one of the simulator's own can give two
                # points less than a digit apart; the first is kept
                if row[0] - written < 1e-20:
                    continue
                written = row[0]
                handle.write(" ".join(f"{x:.15e}" for x in row) + "\n")

    def finish(self):
        """The whole run's waves, as the batch deck writes them."""
        self.window(self.run_dir / "waves.txt", 0.0, self.now())
        self.check("writing the results")
        self.log.close()


def vector_name(wave):
    """Library vector of a wave as the deck names it: v(n) is n, i(v) is
    v#branch, and a device quantity keeps its name."""
    if wave.startswith("v(") and wave.endswith(")"):
        return wave[2:-1]
    if wave.startswith("i(") and wave.endswith(")"):
        return wave[2:-1] + "#branch"
    return wave


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]
