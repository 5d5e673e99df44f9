# ----------------------------------------------------------------------------
# preset.py : open-loop zero-drift preset search
# ----------------------------------------------------------------------------

import math
import time

from settings import (FRAC_ONE, PRESET_ROUNDS, REF_PERIOD, WIDE_STEP, fail,
                      progress)
import bank_codes  # on the path once settings is imported


# ----------------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------------
def zero_weight(lines, low, high):
    """Where the drift crosses zero between two words, 0 at low and 1 at high."""
    drifts = [lines[word][0] * REF_PERIOD for word in (low, high)]
    if drifts[1] == drifts[0]:
        fail("two preset segments gave the same frequency")
    return -drifts[0] / (drifts[1] - drifts[0]), drifts


def preset_search(live, fine):
    """Zero-drift preset word from at most PRESET_ROUNDS rounds of open-loop
    segments in the live run.

    The unit pair holds fine code n with the dither bank at its centre and
    one dither unit above it, so the preset's fraction is delivered by
    exactly the unit that was measured and no carry of the fine bank lies
    inside the interpolation. The model's start can be tens of LSB off the
    transistor top's, so the first round adds a segment WIDE_STEP codes
    above, which places the next unit pair when the zero lies outside the
    first.
    """
    unit = FRAC_ONE - 1
    wide = WIDE_STEP * FRAC_ONE
    tried = []
    started = time.time()
    for attempt in range(PRESET_ROUNDS):
        if fine < 0 or fine + WIDE_STEP > bank_codes.FINE_MAX:
            fail(f"preset round at fine {fine} lies outside the fine bank")
        low = fine * FRAC_ONE
        words = [low, low + unit] + ([low + wide] if attempt == 0 else [])
        lines = {word: live.segment(word) for word in words}
        weight, drifts = zero_weight(lines, low, low + unit)
        tried.append(f"fine {fine} (unit weight {weight:.2f})")
        progress(f"preset round {attempt + 1}: fine {fine}, unit weight {weight:.3f}")
        if -0.25 <= weight <= 1.25:
            return {"exact": fine + weight * unit / FRAC_ONE, "weight": weight,
                    "wall": time.time() - started, "rounds": attempt + 1,
                    "unit_hz": unit_frequency(drifts, unit / FRAC_ONE)}
        estimate = fine + weight * unit / FRAC_ONE
        if low + wide in lines:
            weight, _ = zero_weight(lines, low, low + wide)
            tried.append(f"fine {fine} (wide weight {weight:.2f})")
            progress(f"preset round {attempt + 1}: fine {fine}, wide weight {weight:.3f}")
            estimate = fine + weight * WIDE_STEP
        fine = math.floor(estimate)
    fail("the preset did not converge in " + ", ".join(tried))


def unit_frequency(drifts, step):
    """Frequency of one fine LSB from the unit pair; the time error moves by
    16/f - Tref a reference cycle."""
    frequencies = [16 / (REF_PERIOD + drift) for drift in drifts]
    return abs(frequencies[1] - frequencies[0]) / step
