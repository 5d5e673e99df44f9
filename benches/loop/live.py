# ----------------------------------------------------------------------------
# live.py : live loop run in one ngspice transient
# ----------------------------------------------------------------------------

import math
import time

from deck import write_deck
from spice import Spice
from settings import (BAND_LEAD, BIAS_CYCLES, CLOSED_HOLD, CLOSE_FIT, COARSE,
                      FINE, FRAC_ONE, FRACTION, GAIN, HOLD_REGISTER, HOLD_STATE,
                      LIVE_CYCLES, NORM_FIELD, PRESET_HOLD, PRESET_SKIP,
                      PROGRESS_CYCLES, REF_PERIOD, RESET_CODES, SETTLE_FIELD,
                      START_RESET, START_STATE, WALL_PER_NS, fail, progress)
from sources import Reference, RegisterPort, start_cycles, start_writes
from waves import fit_line, read_trace, state_cycle, time_errors

# Further looks for HOLD, each this many cycles on
HOLD_LOOKS = 8
HOLD_LOOK_CYCLES = 25


# ----------------------------------------------------------------------------
# Live loop run: start, preset segments, closure and tracking in one transient
# ----------------------------------------------------------------------------
class LiveLoop:
    """The whole loop deck in one ngspice transient. The DCO starts once; the
    bench halts the run to write the start codes, to step the open-loop code
    (HOLD with the fine override follows the FINE and FRACTION registers), to
    set the reference's phase, and to close the loop."""

    def __init__(self, args, base):
        self.args = args
        self.run_dir = base / "loop"
        self.run_dir.mkdir(parents=True, exist_ok=True)
        for old in ("waves.txt", "trace.vcd", "window.txt"):
            (self.run_dir / old).unlink(missing_ok=True)
        self.reference = Reference(args.vdd, LIVE_CYCLES)
        self.port = RegisterPort(args.vdd)
        self.stop = self.reference.edges[-1]
        text, self.traced, waves = write_deck(self.run_dir, args, self.reference.edges,
                                              self.stop, live=True)
        sources = {"vref": self.reference.value}
        if args.behavioural:
            sources["vwindow"] = self.reference.window
        self.spice = Spice(self.run_dir, text, sources, waves)
        self.fine = None
        self.segments = 0

    def run_to(self, moment):
        """Runs on to moment, halting at each register write on the way."""
        port = self.port
        while (port.applied + 1 < len(port.moments)
               and port.moments[port.applied + 1] <= moment):
            port.applied += 1
            self.halt_at(port.moments[port.applied])
            for line in port.changes(port.applied):
                self.spice.command(line)
        if self.spice.now() < moment:
            self.halt_at(moment)

    def halt_at(self, moment):
        self.spice.run_to(moment, self.reference.corners(self.spice.now(), moment))

    def write(self, writes):
        """Writes from the middle of the next whole cycle; the cycle whose
        edge takes the last of them."""
        now = max(self.spice.now(), self.port.moments[-1])
        cycle = self.reference.cycle_after(now - REF_PERIOD / 2 + 1e-9)
        self.port.write(self.reference.edges[cycle] + REF_PERIOD / 2, writes)
        return cycle + len(writes)

    def time_error_line(self, start, cycles):
        """Runs over `cycles` reference cycles from start and fits the time
        error against the reference edge time."""
        first = self.reference.cycle_after(start)
        stop = self.reference.edges[first + cycles] - REF_PERIOD / 2
        self.run_to(stop + 1e-9)
        rows = self.errors(start, stop)
        if len(rows) < cycles - 1:
            fail(f"only {len(rows)} divided edges in a fit of {cycles} cycles")
        return fit_line([(t, e) for _, t, e in rows]), rows

    def errors(self, start, stop):
        self.spice.window(self.run_dir / "window.txt", start - 2e-9, stop + 1e-9)
        return time_errors(self.run_dir, self.args.vdd, start, stop, "window.txt")

    def trace(self):
        self.spice.command(f"eprvcd {' '.join(self.traced)} > {self.run_dir / 'trace.vcd'}")
        rows, _ = read_trace(self.run_dir, self.reference.edges, self.spice.now())
        return rows

    def start(self, codes):
        """Runs the product's start at once from the COARSE and FINE reset
        codes, halts BAND_LEAD cycles before the end of START until `codes`
        (a callable) gives the start band and fine code, writes them there,
        and runs on into an open-loop HOLD. With the overrides the band
        follows COARSE at once, while the bypass is still closed, and
        RESTART loads the fine code from FINE as the bypass opens. The write
        cycle is fixed, so the run does not depend on when the codes come."""
        writes = start_writes()
        self.port.write(self.reference.edges[2] + REF_PERIOD / 2, writes)
        bias, restart = start_cycles(writes)
        band = restart - BAND_LEAD
        progress(f"DCO start at band {RESET_CODES[0]}, fine {RESET_CODES[1]}, about "
                 f"{self.minutes(self.reference.edges[band]):.0f} min to the start "
                 f"codes at cycle {band}")

        # Start codes
        self.run_to(self.reference.edges[band - 1])
        waiting = time.time()
        coarse, fine = codes()
        self.waited = time.time() - waiting
        self.fine = fine
        self.band_cycle = band
        self.port.write(self.reference.edges[band - 1] + REF_PERIOD / 2,
                        [(COARSE, SETTLE_FIELD | coarse), (FINE, NORM_FIELD | fine)])
        hold = restart + 2
        progress(f"band {coarse}, fine {fine} from cycle {band} after {self.waited:.0f} s "
                 f"of waiting, about "
                 f"{self.minutes(self.reference.edges[hold] - self.spice.now()):.0f} min to HOLD")
        self.run_to(self.reference.edges[hold + 1] + 1e-9)
        states = self.trace()

        # A START shorter than its reset value ends before the band has
        # settled with the bypass closed, so it fails here
        by_cycle = {row["cycle"]: row["state"] for row in states}
        for cycle in range(band, restart):
            if by_cycle.get(cycle) != START_STATE:
                fail(f"the sequencer is in state {by_cycle.get(cycle)}, not START, at "
                     f"cycle {cycle}: START ended before the {START_RESET} cycles of its "
                     f"expected reset value (to cycle {restart}), after the start codes "
                     f"at cycle {band}")
        self.start_cycle = state_cycle(states, START_STATE)
        if self.start_cycle != bias + BIAS_CYCLES:
            fail(f"START from cycle {self.start_cycle}, not {bias + BIAS_CYCLES}")

        # A START longer than its expected reset value reaches HOLD later
        for _ in range(HOLD_LOOKS):
            if states[-1]["state"] == HOLD_STATE:
                break
            hold += HOLD_LOOK_CYCLES
            self.run_to(self.reference.edges[hold + 1] + 1e-9)
            states = self.trace()
        if states[-1]["state"] != HOLD_STATE:
            fail(f"the sequencer is in state {states[-1]['state']}, not HOLD, "
                 f"at cycle {states[-1]['cycle']}")
        self.hold_cycle = state_cycle(states, HOLD_STATE)
        progress(f"START from cycle {self.start_cycle}, HOLD from cycle {self.hold_cycle}")
        return coarse, fine

    def set_code(self, word, extra=()):
        """Writes the open-loop code; the time from which it holds."""
        fine, fraction = divmod(word, FRAC_ONE)
        writes = []
        if fine != self.fine:
            writes.append((FINE, NORM_FIELD | fine))
        writes += [(FRACTION, fraction)] + list(extra)
        self.fine = fine
        taken = self.write(writes)
        # HOLD loads the word at the edge after the register takes it, and
        # the slowest bank input follows within two nanoseconds
        return self.reference.edges[taken + 1] + 2e-9

    def segment(self, word):
        """Time-error line of one open-loop code."""
        held = self.set_code(word)
        line, _ = self.time_error_line(held + PRESET_SKIP, PRESET_HOLD)
        self.segments += 1
        return line

    def close(self, word, kp, flip, start_error):
        """Holds the preset, steps the reference so that the divided edge
        lags the flip point by start_error, checks the step on the edges
        that follow and trims it, then starts tracking."""
        held = self.set_code(word, [(GAIN, kp)])
        (slope, intercept), _ = self.time_error_line(held + PRESET_SKIP, CLOSE_FIT)
        target = flip + start_error
        cycle = self.reference.cycle_after(self.spice.now() + 2e-9)
        predicted = slope * self.reference.edges[cycle] + intercept
        shift = predicted - target
        shift -= math.floor(shift / REF_PERIOD) * REF_PERIOD
        self.reference.shift(cycle, shift)
        # The sampler loads the divider more while it evaluates, so the step
        # moves the divided edge by more than the shift; the next edges show
        # by how much
        start = self.reference.edges[cycle + 1] - REF_PERIOD / 2
        self.run_to(self.reference.edges[cycle + CLOSE_FIT] + 1e-9)
        rows = self.errors(start, self.reference.edges[cycle + CLOSE_FIT] - REF_PERIOD / 2)
        if not rows:
            fail("no divided edge after the reference step")
        trim = sum(e for _, _, e in rows) / len(rows) - target
        self.reference.shift(self.reference.cycle_after(self.spice.now() + 2e-9), trim)
        taken = self.write([(HOLD_REGISTER, CLOSED_HOLD)])
        return taken + 1, shift, trim

    def track(self, first, cycles, last=True):
        """Runs tracking for `cycles` reference cycles from cycle `first`,
        with a progress line every PROGRESS_CYCLES; the last part of the run
        writes its waves."""
        stop = self.reference.edges[first] + (cycles + 1) * REF_PERIOD
        progress(f"tracking for {cycles} cycles, about {self.minutes(stop - self.spice.now()):.0f} min")
        for done in range(PROGRESS_CYCLES, cycles, PROGRESS_CYCLES):
            self.run_to(self.reference.edges[first + done])
            progress(f"tracking cycle {done} of {cycles}")
        self.run_to(stop)
        self.trace()
        if last:
            self.spice.finish()
        return stop

    def step_phase(self, gain, error):
        """Writes GAIN, then moves the reference so that the divided edge
        lags by a further error from the cycle after the one that takes it;
        that cycle."""
        taken = self.write([(GAIN, gain)])
        self.reference.shift(taken + 1, -error)
        return taken + 1

    def minutes(self, seconds):
        return seconds * 1e9 * WALL_PER_NS / 60
