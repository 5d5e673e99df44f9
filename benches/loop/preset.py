# ----------------------------------------------------------------------------
# preset.py : open-loop zero-drift preset search
# ----------------------------------------------------------------------------

import time

from settings import (FRAC_ONE, PRESET_REACH, PRESET_ROUNDS, REF_PERIOD,
                      WIDE_STEP, fail, progress)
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
    """Zero-drift preset word from open-loop segments in the live run: a pair
    WIDE_STEP fine codes apart about the start code, at most PRESET_ROUNDS
    rounds.

    One LSB moves the time error by only 0.17 ps a cycle, against about
    0.25 ps of scatter on each divided edge, so a pair one unit apart read
    the unit anywhere from 20 to 51 kHz. Across the wide pair the same
    scatter is a few percent of the unit, and the zero lies between its two
    codes, or within PRESET_REACH of their span beyond them, where the curve
    is still straight.
    """
    half = WIDE_STEP // 2
    tried = []
    started = time.time()
    for attempt in range(PRESET_ROUNDS):
        low, high = fine - half, fine + half
        if low < 0 or high > bank_codes.FINE_MAX:
            fail(f"preset round at fine {fine} lies outside the fine bank")
        words = (low * FRAC_ONE, high * FRAC_ONE)
        lines = {word: live.segment(word) for word in words}
        weight, drifts = zero_weight(lines, *words)
        exact = low + weight * WIDE_STEP
        tried.append(f"fine {low} to {high} (weight {weight:.2f})")
        progress(f"preset round {attempt + 1}: fine {low} to {high}, weight {weight:.3f}, "
                 f"zero at {exact:.2f}")
        if -PRESET_REACH <= weight <= 1 + PRESET_REACH:
            return {"exact": exact, "weight": weight,
                    "wall": time.time() - started, "rounds": attempt + 1,
                    "unit_hz": unit_frequency(drifts, WIDE_STEP)}
        fine = round(exact)
    fail("the preset did not converge in " + ", ".join(tried))


def unit_frequency(drifts, step):
    """Frequency of one fine LSB from a pair `step` codes apart; the time
    error moves by 16/f - Tref a reference cycle."""
    frequencies = [16 / (REF_PERIOD + drift) for drift in drifts]
    return abs(frequencies[1] - frequencies[0]) / step
