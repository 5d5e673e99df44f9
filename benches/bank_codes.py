# ----------------------------------------------------------------------------
# bank_codes.py : bank pin names and levels for a DCO code
# ----------------------------------------------------------------------------

COARSE_BITS = 5
FINE_BINARY_BITS = 7
FINE_SEGMENTS = 15
SEGMENT_LSB = 1 << FINE_BINARY_BITS
FINE_MAX = (1 << FINE_BINARY_BITS) - 1 + FINE_SEGMENTS * SEGMENT_LSB
DITHER_UNITS = 32
DITHER_CENTRE = 16

COARSE_PINS = [f"co{i}" for i in range(COARSE_BITS)]
FINE_PINS = ([f"fb{i}" for i in range(FINE_BINARY_BITS)]
             + [f"fs{i}" for i in range(FINE_SEGMENTS)])
DITHER_PINS = [f"du{i}" for i in range(DITHER_UNITS)]
CODE_PINS = COARSE_PINS + FINE_PINS + DITHER_PINS


def coarse_levels(coarse):
    if not 0 <= coarse < 1 << COARSE_BITS:
        raise ValueError(f"coarse code {coarse} out of range")
    return [(coarse >> i) & 1 for i in range(COARSE_BITS)]


def fine_levels(fine):
    """Binary low bits, then the thermometer of 128-LSB segments."""
    if not 0 <= fine <= FINE_MAX:
        raise ValueError(f"fine code {fine} out of range")
    segments = fine >> FINE_BINARY_BITS
    return ([(fine >> i) & 1 for i in range(FINE_BINARY_BITS)]
            + [1 if i < segments else 0 for i in range(FINE_SEGMENTS)])


def dither_levels(units_on):
    if not 0 <= units_on <= DITHER_UNITS:
        raise ValueError(f"dither count {units_on} out of range")
    return [1 if i < units_on else 0 for i in range(DITHER_UNITS)]


def code_levels(coarse, fine, dither=DITHER_CENTRE):
    """Pin levels (0 or 1) in CODE_PINS order."""
    return coarse_levels(coarse) + fine_levels(fine) + dither_levels(dither)


def code_voltages(coarse, fine, dither, vdd):
    return {pin: vdd * level
            for pin, level in zip(CODE_PINS, code_levels(coarse, fine, dither))}
