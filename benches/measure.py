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


def cubic_crossings(t, v, level, edge="rise", start=0.0):
    """Times at which v crosses level, from the cubic through the two points either side of each crossing.

    A straight line between two points misplaces a crossing by a share of the step that repeats from
    edge to edge when the period is close to a whole number of steps, which biases a frequency read over
    a few cycles. A crossing at either end of the record, or whose cubic has no root between its two
    points, falls back to the straight line."""
    linear = crossings(t, v, level, edge)
    t, v = _checked(t, v)
    above = v > level
    pick = (~above[:-1] & above[1:]) if edge == "rise" else (above[:-1] & ~above[1:])
    found = []
    for index, guess in zip(numpy.nonzero(pick)[0], linear):
        if index == 0 or index + 2 >= len(t):
            found.append(guess)
            continue
        times = t[index - 1:index + 3] - t[index]
        values = v[index - 1:index + 3] - level
        scale = times[2] if times[2] > 0 else 1.0
        roots = numpy.roots(numpy.polyfit(times / scale, values, 3))
        inside = [root.real * scale for root in roots
                  if abs(root.imag) < 1e-9 and -1e-12 <= root.real * scale <= times[2] * (1 + 1e-12)]
        found.append(t[index] + min(inside, key=lambda root: abs(t[index] + root - guess)) if inside else guess)
    found = numpy.array(found, dtype=float)
    return found[found >= start]


def _strict(t, v):
    t, v = _checked(t, v)
    if numpy.any(numpy.diff(t) <= 0):
        raise MeasureError("time must be strictly increasing")
    return t, v


def edges_after(t, v, level, after):
    """Rising and falling crossings of level after the time after, the end of a deck's supply ramp.

    A crossing while the supplies ramp is no edge of the signal."""
    t, v = _strict(t, v)
    if not (numpy.isfinite(after) and t[0] <= after < t[-1]):
        raise MeasureError(f"the time {after!r} after which edges count lies outside the record")
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    return rises[rises > after], falls[falls > after]


def crossings_within(t, v, level, begin, end):
    """Crossings of level either way inside the span from begin to end."""
    t, v = _strict(t, v)
    if not (numpy.isfinite(begin) and numpy.isfinite(end) and t[0] <= begin < end <= t[-1]):
        raise MeasureError(f"span {begin!r} to {end!r} is not an increasing span inside the record")
    times = numpy.concatenate((crossings(t, v, level, "rise"), crossings(t, v, level, "fall")))
    return int(numpy.count_nonzero((times > begin) & (times <= end)))


def held_moves(t, v, level, begin, end):
    """Moves of a signal held low from begin to end: its crossings of level inside the span, and one
    more when it is already above level at begin, so a pulse counts two whether or not it began before."""
    moves = crossings_within(t, v, level, begin, end)
    return moves + int(numpy.interp(begin, *_strict(t, v)) > level)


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


def _cycle_record(locked_samples, errors):
    samples, errors = list(locked_samples), list(errors)
    if not samples or len(samples) != len(errors):
        raise MeasureError(f"{len(samples)} lock samples against {len(errors)} errors, equal non-empty lists needed")
    whole = lambda value: isinstance(value, (int, numpy.integer)) and not isinstance(value, bool)
    if not all(whole(sample) and sample in (0, 1) for sample in samples):
        raise MeasureError("lock samples hold only 0 and 1")
    if not all(whole(error) for error in errors):
        raise MeasureError("errors are whole TDC codes")
    return [int(sample) for sample in samples], [int(error) for error in errors]


def lock_decision(locked_samples, errors, by_cycle=40, tolerance=2, tail=8):
    """Locked (1 or 0), the cycle from which |error| stays within tolerance, and the cycle lock first asserted.

    Cycles count from 1. Lock must first assert by by_cycle and never drop after that, and the error
    must be within tolerance over each of the last tail cycles."""
    samples, errors = _cycle_record(locked_samples, errors)
    if len(samples) < max(by_cycle, tail):
        raise MeasureError(f"{len(samples)} cycles logged, {max(by_cycle, tail)} needed")
    outside = [cycle for cycle, error in enumerate(errors, 1) if abs(error) > tolerance]
    settled = outside[-1] + 1 if outside else 1
    if settled > len(errors):
        settled = None
    asserted = samples.index(1) + 1 if 1 in samples else None
    held = asserted is not None and asserted <= by_cycle and all(samples[asserted - 1:])
    quiet = all(abs(error) <= tolerance for error in errors[-tail:])
    return int(held and quiet), settled, asserted


def lock_earned(locked_samples, errors, lock_count, lock_tolerance):
    """True when every rise of lock follows lock_count cycles, its own included, with |error| <= lock_tolerance."""
    samples, errors = _cycle_record(locked_samples, errors)
    if lock_count < 1:
        raise MeasureError("the lock count must be one or more")
    for index, sample in enumerate(samples):
        if sample and (index == 0 or not samples[index - 1]):
            window = errors[index + 1 - lock_count:index + 1] if index + 1 >= lock_count else None
            if window is None or any(abs(error) > lock_tolerance for error in window):
                return False
    return True


def phase_counts(clock_edges, release, rises, falls):
    """Clock cycles of the low and the high phase of every whole FB period from the divider's reset release.

    The first clock rising edge after the release starts the first low phase, and each FB edge belongs
    to the clock edge that launched it, the last one before it."""
    clock = numpy.asarray(clock_edges, dtype=float)
    rises = numpy.asarray(rises, dtype=float)
    falls = numpy.asarray(falls, dtype=float)
    if clock.ndim != 1 or len(clock) < 2 or numpy.any(numpy.diff(clock) <= 0):
        raise MeasureError("clock edges must be two or more, strictly increasing")
    if not numpy.isfinite(release) or release >= clock[-1]:
        raise MeasureError("the reset release must fall inside the clock record")
    if numpy.any(rises <= release) or numpy.any(falls <= release):
        raise MeasureError("FB moved before the reset release")
    if len(rises) == 0:
        raise MeasureError("FB never rose after the reset release")
    edges = numpy.concatenate((rises, falls))
    order = numpy.argsort(edges)
    kinds = numpy.concatenate((numpy.ones(len(rises)), numpy.zeros(len(falls))))[order]
    if numpy.any(kinds[0::2] != 1) or numpy.any(kinds[1::2] != 0):
        raise MeasureError("FB rises and falls do not alternate")
    launch = numpy.searchsorted(clock, edges[order]) - 1
    start = int(numpy.searchsorted(clock, release))
    if launch[0] < start:
        raise MeasureError("FB moved before the first clock edge after the reset release")
    marks = numpy.concatenate(([start], launch))
    whole = (len(marks) - 1) // 2
    if whole == 0:
        raise MeasureError("no whole FB period after the reset release")
    return [(int(marks[2 * n + 1] - marks[2 * n]), int(marks[2 * n + 2] - marks[2 * n + 1])) for n in range(whole)]


def period_errors(phases, low, high):
    """Periods whose length is not low + high, and periods whose phases are not (low, high)."""
    if not phases:
        raise MeasureError("no FB period was counted")
    counted = sum(1 for first, second in phases if first + second != low + high)
    split = sum(1 for phase in phases if tuple(phase) != (low, high))
    return counted, split


def correction_sign_ok(errors, fines, kdco, step_index):
    """A phase step is corrected the right way: FINE moves the DCO against the change of error at the step,
    and the last error is smaller than the error at the step."""
    errors, fines = list(errors), list(fines)
    if len(errors) != len(fines) or not 0 < step_index < len(errors) - 1:
        raise MeasureError("errors and FINE codes must be equal lists reaching past the step")
    if not kdco or not numpy.isfinite(kdco):
        raise MeasureError("K_dco must be a finite, non-zero slope")
    jump = errors[step_index] - errors[step_index - 1]
    pull = kdco * (fines[step_index] - fines[step_index - 1])
    return jump != 0 and pull * jump < 0 and abs(errors[-1]) < abs(errors[step_index])


def spur(edges, f_ref, least_per_ref=4):
    """Worst tone in the phase error of a clock at REF, its subharmonics and their harmonics below REF.

    The phase error is the edge times less the best straight line, in radians of the clock. The
    line and the tones at k f_ref / M (k = 1 .. M, M the largest power of 2 whose period the record
    holds) are fitted together over that whole number of periods, so the line does not take up part
    of a slow tone. A tone of peak phase deviation beta is 20 log10(beta / 2) dBc. Returns the worst
    level in dBc, its offset in Hz and every tone as {offset: dBc}."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 3:
        raise MeasureError("three or more clock edges are needed for a spur")
    if not numpy.all(numpy.isfinite(edges)):
        raise MeasureError("clock edges hold a non-finite time")
    if numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError("clock edges must be strictly increasing")
    if not (numpy.isfinite(f_ref) and f_ref > 0):
        raise MeasureError("the reference frequency must be finite and positive")
    t_ref = 1 / f_ref
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    length = len(edges) * period
    if length < t_ref * (1 - 1e-2):
        raise MeasureError(f"the record holds {length / t_ref:.2f} REF periods, one or more needed")
    if period > t_ref / least_per_ref:
        raise MeasureError(f"{t_ref / period:.1f} clock edges a REF period, {least_per_ref} or more needed")

    # longest power-of-2 subharmonic the record holds, and whole periods of it
    longest = 1
    while 2 * longest * t_ref <= length * (1 + 1e-2):
        longest *= 2
    window = longest * t_ref * int(length * (1 + 1e-2) // (longest * t_ref))
    count = min(len(edges), int(round(window / period)))
    times = edges[:count]
    elapsed = times - times[0]

    offsets = [k * f_ref / longest for k in range(1, longest + 1)]
    columns = [numpy.ones(count), numpy.arange(count, dtype=float)]
    for offset in offsets:
        columns += [numpy.cos(2 * numpy.pi * offset * elapsed), numpy.sin(2 * numpy.pi * offset * elapsed)]
    fit = numpy.linalg.lstsq(numpy.column_stack(columns), times, rcond=None)[0]
    mean_period = fit[1]

    tones = {}
    for index, offset in enumerate(offsets):
        amplitude = numpy.hypot(fit[2 + 2 * index], fit[3 + 2 * index])
        beta = 2 * numpy.pi * amplitude / mean_period
        tones[offset] = 20 * numpy.log10(max(beta / 2, 1e-15))
    worst = max(tones, key=tones.get)
    return tones[worst], worst, tones


def duty_cycle(t, v, level, start=0.0):
    """Mean high fraction of the whole cycles after start, each cycle from a rising crossing to the next."""
    rises = crossings(t, v, level, "rise", start)
    falls = crossings(t, v, level, "fall", start)
    if len(rises) < 2:
        raise MeasureError(f"only {len(rises)} rising edges after {start:.3g} s, a whole cycle needs 2")
    highs = []
    for rise, following in zip(rises, rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges between rises at {rise:.4g} and {following:.4g} s")
        highs.append((inside[0] - rise) / (following - rise))
    return float(numpy.mean(highs))


def transition_times(t, v, vdd, edge="rise", low=0.2, high=0.8, start=0.0):
    """20 to 80 % times of every whole rising or falling edge after start."""
    if not 0 < low < high < 1:
        raise MeasureError(f"levels {low} and {high} must lie inside (0, 1) in rising order")
    first, last = (low, high) if edge == "rise" else (high, low)
    begins = crossings(t, v, first * vdd, edge, start)
    ends = crossings(t, v, last * vdd, edge, start)
    times = []
    for begin in begins:
        later = ends[ends > begin]
        if len(later):
            times.append(later[0] - begin)
    if not times:
        raise MeasureError(f"no whole {edge} edge after {start:.3g} s")
    return numpy.array(times)
