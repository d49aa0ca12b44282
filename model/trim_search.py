"""The logic's search of one FDCC current DAC (rtl/trim_search.sv), step for step, on a count function."""

from fdcc_dac import COARSE_CODES, FINE_BITS, FINE_TOP, code


class TrimFailed(RuntimeError):
    pass


def search(count, target, coarse_codes=COARSE_CODES):
    """Code the logic settles on, and the codes it read in order.

    count(code) is the phase count a code gives. As in the RTL, we bisect the coarse table at fine 0 for
    the highest entry still counting above the target, then bisect fine codes for the lowest counting at
    most the target (low edge) and the lowest counting below it (high edge), and take their mean."""
    readings = []

    def read(value):
        reading = count(value)
        readings.append(value)
        return reading

    low, high = 0, len(coarse_codes)
    while low != high:
        probe = (low + high - 1) >> 1
        if read(code(coarse_codes[probe], 0)) > target:
            low = probe + 1
        else:
            high = probe
    if low == 0:
        raise TrimFailed("the first coarse code already counts the target or less")
    coarse = coarse_codes[low - 1]

    # each edge lies in (low, high], FINE_TOP + 1 meaning beyond the sweep
    beyond = FINE_TOP + 1
    low_edge = [0, beyond]
    high_edge = [0, beyond]
    while low_edge[1] > low_edge[0] + 1 or high_edge[1] > high_edge[0] + 1:
        if low_edge[1] > low_edge[0] + 1:
            fine = (low_edge[0] + low_edge[1]) >> 1
        else:
            fine = (high_edge[0] + high_edge[1]) >> 1
        reading = read(code(coarse, fine))
        if reading > target:
            low_edge[0] = max(low_edge[0], fine)
            high_edge[0] = max(high_edge[0], fine)
        elif reading == target:
            low_edge[1] = min(low_edge[1], fine)
            high_edge[0] = max(high_edge[0], fine)
        else:
            low_edge[1] = min(low_edge[1], fine)
            high_edge[1] = min(high_edge[1], fine)
        if low_edge[1] <= low_edge[0] or high_edge[1] <= high_edge[0]:
            raise TrimFailed("the fine readings contradict each other")
    if beyond in (low_edge[1], high_edge[1]):
        raise TrimFailed(f"the window runs past fine {FINE_TOP} at coarse {coarse}")
    if low_edge[1] == high_edge[1]:
        raise TrimFailed(f"no fine code at coarse {coarse} counts exactly {target}")
    centre = ((low_edge[1] + high_edge[1]) >> 1) & ((1 << FINE_BITS) - 1)
    return {"code": code(coarse, centre), "coarse": coarse, "low_edge": low_edge[1], "high_edge": high_edge[1],
            "readings": readings}
