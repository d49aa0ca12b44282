"""Waveform measurements shared by the benches."""

import numpy


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value must be equal-length vectors of two or more points")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise MeasureError("waveform holds a non-finite point")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise", start=0.0):
    """Times at which v crosses level, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t, v = _checked(t, v)
    above = v > level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[times >= start]


def periods(t, v, level, start=0.0, edge="rise"):
    return numpy.diff(crossings(t, v, level, edge, start))


def frequency(t, v, level, start=0.0, least=3):
    """Mean frequency over the whole periods after start."""
    times = crossings(t, v, level, "rise", start)
    if len(times) < least + 1:
        raise MeasureError(f"only {len(times)} rising edges after {start:.3g} s, {least + 1} needed")
    return (len(times) - 1) / (times[-1] - times[0])


def cycles_between(clock_edges, marks):
    """Clock edges that fall in each interval between successive marks (the count of DCO cycles per FB period)."""
    clock_edges = numpy.asarray(clock_edges, dtype=float)
    marks = numpy.asarray(marks, dtype=float)
    if len(marks) < 2:
        raise MeasureError("two or more marks are needed to count between them")
    if numpy.any(numpy.diff(marks) <= 0) or numpy.any(numpy.diff(clock_edges) <= 0):
        raise MeasureError("edges must be strictly increasing")
    counts = numpy.searchsorted(clock_edges, marks[1:]) - numpy.searchsorted(clock_edges, marks[:-1])
    return counts.astype(int)


def thermometer(bits):
    """Position of a thermometer word (first stage first) as its count of ones; bubbles are tolerated."""
    bits = list(bits)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasureError("a thermometer word holds only 0 and 1")
    return sum(bits)


def logic_levels(values, vdd, margin=0.2):
    """Analog samples to bits; a sample within margin*vdd of mid-supply is an error, never a guess."""
    bits = []
    for value in values:
        if value > (0.5 + margin) * vdd:
            bits.append(1)
        elif value < (0.5 - margin) * vdd:
            bits.append(0)
        else:
            raise MeasureError(f"sample {value:.3f} V is not a logic level at vdd {vdd} V")
    return bits


def average_power(t, current, vdd, start, stop):
    """Mean power from a supply current (positive into the circuit) over [start, stop]."""
    t, current = _checked(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("power window lies outside the run")
    inside = (t >= start) & (t <= stop)
    return vdd * numpy.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def lock_cycle(locked_samples):
    """First REF cycle (1-based) from which the lock output stays high to the end, or None."""
    samples = list(locked_samples)
    if not samples or any(sample not in (0, 1) for sample in samples):
        raise MeasureError("lock samples must be a non-empty list of 0 and 1")
    if samples[-1] == 0:
        return None
    last_low = max((index for index, sample in enumerate(samples) if sample == 0), default=-1)
    return last_low + 2


def lock_decision(locked_samples, counts, modulus, last_error, by_cycle=40, tolerance=2):
    """Locked (1 or 0) and the cycle it asserted: high by by_cycle and held, N cycles in every FB period, small last error."""
    samples = list(locked_samples)
    if len(samples) < by_cycle:
        raise MeasureError(f"{len(samples)} lock samples, {by_cycle} needed")
    if len(counts) == 0:
        raise MeasureError("no FB period was counted")
    cycle = lock_cycle(samples[:by_cycle])
    held = cycle is not None and all(samples[cycle - 1:])
    counted = all(int(count) == modulus for count in counts)
    settled = abs(last_error) <= tolerance
    return int(held and counted and settled), cycle
