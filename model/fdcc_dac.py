"""FDCC current DACs: the map from a 13-bit code to current, and the coarse codes the trim steps through."""

FINE_BITS = 5
FINE_BASE = 84
FINE_TOP = 2**FINE_BITS - 1
COARSE_TOP = 255

# The coarse part is a linear 8-bit DAC, whose low codes step too far apart to hold a window in one
# fine sweep. The trim therefore uses only the codes below, each at most 6 % above the last, from 34
# (range 7.5 : 1 against the 6 : 1 needed) up to full scale.
COARSE_FIRST = 34
COARSE_RATIO = 1.06


def coarse_table(first=COARSE_FIRST, ratio=COARSE_RATIO, top=COARSE_TOP):
    codes = [first]
    while codes[-1] < top:
        codes.append(min(top, max(codes[-1] + 1, int(codes[-1] * ratio))))
    return codes


COARSE_CODES = coarse_table()


def code(coarse, fine):
    if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP):
        raise ValueError(f"coarse {coarse} or fine {fine} is outside the DAC")
    return coarse << FINE_BITS | fine


def units(value):
    """Nominal current of a code, in coarse units (one coarse unit is a coarse code of 1 at fine 16)."""
    if not 0 <= value < 2**13:
        raise ValueError(f"code {value} does not fit in 13 bits")
    return (value >> FINE_BITS) * (FINE_BASE + (value & FINE_TOP)) / 100


def code_for(target):
    """The code nearest a current in coarse units, on the linear coarse DAC."""
    coarse = min(COARSE_TOP, max(1, round(target)))
    fine = min(FINE_TOP, max(0, round(100 * target / coarse - FINE_BASE)))
    return code(coarse, fine)
