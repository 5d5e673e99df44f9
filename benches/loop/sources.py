# ----------------------------------------------------------------------------
# sources.py : reference edges and register port stimulus
# ----------------------------------------------------------------------------

import bisect

from settings import (BAND_OVERRIDE, BIAS_CYCLES, BIAS_REGISTER, COARSE,
                      CONTROL, FINE, FINE_OVERRIDE, FRACTION, FRAC_ONE, GAIN,
                      HOLD_FOREVER, HOLD_REGISTER, NORM_FIELD, REF_PERIOD, REF_RISE,
                      REF_WIDTH, REGISTER_NODES, RUN, SETTLE_FIELD,
                      START_RESET, STATUS, STORED_GAIN,
                      TRACK_ONLY, fail)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def register_writes(coarse, preset_word, hold, kp):
    """Register writes in order: (address, data)."""
    fine, fraction = divmod(preset_word, FRAC_ONE)
    control = RUN | STORED_GAIN | BAND_OVERRIDE | FINE_OVERRIDE | TRACK_ONLY
    return [
        (COARSE, SETTLE_FIELD | coarse),
        (FINE, NORM_FIELD | fine),
        (FRACTION, fraction),
        (GAIN, kp),
        (BIAS_REGISTER, BIAS_CYCLES),
        (HOLD_REGISTER, hold),
        (CONTROL, control),
    ]


def reference_edges(stop, step_cycle=None, shift=0.0):
    """Start times of the reference's rising edges. From step_cycle on, the
    edges are later by shift, a phase step applied once the DCO runs."""
    edges, cycle = [], 0
    while cycle * REF_PERIOD < stop + REF_PERIOD:
        late = shift if step_cycle is not None and cycle >= step_cycle else 0.0
        edges.append(cycle * REF_PERIOD + late)
        cycle += 1
    return edges


def pwl_points(edges, high, low, rise, width):
    """PWL points of a pulse train: low, then high for width from each edge."""
    points = [] if edges and edges[0] <= 0 else [f"0 {low}"]
    for edge in edges:
        points.append(f"{edge:.6e} {low} {edge + rise:.6e} {high} "
                      f"{edge + width:.6e} {high} {edge + width + rise:.6e} {low}")
    return "\n+ ".join(points)


def register_source(path, writes, edges):
    """d_source file: write strobe, address and data change between edges.
    The address is left on STATUS so that the read port carries it."""
    first = 2
    lines = ["* register port, written at the middle of each reference cycle"]
    lines.append("0.0 " + " ".join(["0s"] * len(REGISTER_NODES)))
    for number, (address, data) in enumerate(writes + [(STATUS, None)]):
        moment = edges[first + number] + REF_PERIOD / 2
        bits = {"reg_write": int(data is not None)}
        bits.update({f"reg_address{k}": (address >> k) & 1 for k in range(4)})
        bits.update({f"reg_data{k}": ((data or 0) >> k) & 1 for k in range(16)})
        states = [f"{bits[node]}s" for node in REGISTER_NODES]
        lines.append(f"{moment:.6e} " + " ".join(states))
    path.write_text("\n".join(lines) + "\n")


def start_writes():
    """Writes that start the live run at the COARSE and FINE reset codes."""
    control = RUN | STORED_GAIN | BAND_OVERRIDE | FINE_OVERRIDE | TRACK_ONLY
    return [(BIAS_REGISTER, BIAS_CYCLES), (HOLD_REGISTER, HOLD_FOREVER), (CONTROL, control)]


def start_cycles(writes):
    """Reference cycles from whose edge BIAS and RESTART hold, for writes from
    cycle 2 that end with CONTROL and a START of its reset value."""
    bias = 2 + len(writes) + 1
    return bias, bias + BIAS_CYCLES + START_RESET


# ----------------------------------------------------------------------------
# Live sources
# ----------------------------------------------------------------------------
class Reference:
    """Reference edges, moved from a given cycle on by a phase step, and the
    PWL value of the pulse train that the external source vref gives."""

    def __init__(self, vdd, cycles):
        self.vdd = vdd
        self.edges = [k * REF_PERIOD for k in range(cycles)]

    def shift(self, cycle, amount):
        for k in range(cycle, len(self.edges)):
            self.edges[k] += amount

    def cycle_after(self, moment):
        """First cycle whose edge lies after moment."""
        return bisect.bisect_right(self.edges, moment)

    def value(self, moment):
        k = bisect.bisect_right(self.edges, moment) - 1
        if k < 0:
            return 0.0
        x = moment - self.edges[k]
        if x < REF_RISE:
            return self.vdd * x / REF_RISE
        if x < REF_WIDTH:
            return self.vdd
        if x < REF_WIDTH + REF_RISE:
            return self.vdd * (1 - (x - REF_WIDTH) / REF_RISE)
        return 0.0

    def window(self, moment):
        """The behavioural sampler's window: low for 5 ns from 50 ps after
        each edge."""
        k = bisect.bisect_right(self.edges, moment - 50e-12) - 1
        return 0.0 if k >= 0 and moment - self.edges[k] - 50e-12 < 5e-9 else 1.0

    def corners(self, start, stop):
        points = []
        for edge in self.edges[max(self.cycle_after(start - REF_PERIOD) - 1, 0):]:
            if edge > stop:
                break
            points += [edge, edge + REF_RISE, edge + REF_WIDTH, edge + REF_WIDTH + REF_RISE]
        return [t for t in points if start < t <= stop]


class RegisterPort:
    """Writes to the logic's register port, one a reference cycle from the
    middle of a cycle, as levels of the sources vport_*, which the bench
    alters at a halt at each moment (an external source would call back into
    Python at every time point)."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.moments = [0.0]
        self.levels = [self.bits(0, 0, 0)]
        self.applied = 0

    @staticmethod
    def bits(strobe, address, data):
        bits = {"reg_write": strobe}
        bits.update({f"reg_address{k}": (address >> k) & 1 for k in range(4)})
        bits.update({f"reg_data{k}": (data >> k) & 1 for k in range(16)})
        return bits

    def write(self, moment, writes):
        """Writes from moment on, one a reference period; the address is then
        left on STATUS so that the read port carries it."""
        if moment <= self.moments[-1]:
            fail("register writes out of order")
        for number, (address, data) in enumerate(writes + [(STATUS, None)]):
            self.moments.append(moment + number * REF_PERIOD)
            self.levels.append(self.bits(int(data is not None), address, data or 0))
        return moment + len(writes) * REF_PERIOD

    def changes(self, k):
        """Source settings that take the port from level k - 1 to level k."""
        return [f"alter vport_{node} dc={self.vdd * bit}"
                for node, bit in self.levels[k].items()
                if bit != self.levels[k - 1][node]]
