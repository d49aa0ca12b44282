import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def square(frequency, stop, step=1e-12, vdd=0.7, delay=0.0):
    t = numpy.arange(0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    return t, numpy.where(phase < 0.5, vdd, 0.0)


def test_frequency_known_answer():
    t, v = square(5e9, 4e-9, step=0.5e-12)
    assert measure.frequency(t, v, 0.35) == pytest.approx(5e9, rel=1e-3)


def test_crossings_rise_and_fall_differ():
    t = numpy.linspace(0, 1e-9, 10001)
    v = 0.35 - 0.35 * numpy.cos(2 * numpy.pi * 2e9 * t)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert rises[0] == pytest.approx(0.125e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.375e-9, abs=1e-13)


def test_crossings_interpolate_between_points():
    times = measure.crossings([0.0, 1.0], [0.0, 1.0], 0.25, "rise")
    assert times[0] == pytest.approx(0.25)


@pytest.mark.parametrize("t, v", [([0, 1, 2], [0, 1]), ([0, 1], [0, float("nan")]), ([1, 0], [0, 1]), ([0], [0])])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_unknown_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_too_few_edges_fail():
    t, v = square(1e9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0.35)


def test_cycles_between_counts_each_period():
    clock = numpy.arange(1, 200) * 200e-12
    marks = numpy.array([0.1e-9, 4.1e-9, 8.3e-9])
    assert list(measure.cycles_between(clock, marks)) == [20, 21]


def test_cycles_between_needs_two_marks():
    with pytest.raises(measure.MeasureError):
        measure.cycles_between([1.0, 2.0], [1.5])


def test_thermometer_counts_ones_with_bubble():
    assert measure.thermometer([1, 1, 1, 0, 0]) == 3
    assert measure.thermometer([1, 1, 0, 1, 0, 0]) == 3
    assert measure.thermometer([0] * 48) == 0


@pytest.mark.parametrize("bits", [[], [1, 2, 0], [1, None]])
def test_thermometer_garbled_fails(bits):
    with pytest.raises(measure.MeasureError):
        measure.thermometer(bits)


def test_logic_levels_reject_mid_supply():
    assert measure.logic_levels([0.69, 0.01], 0.7) == [1, 0]
    with pytest.raises(measure.MeasureError):
        measure.logic_levels([0.36], 0.7)


def test_average_power_known_answer():
    t = numpy.linspace(0, 1e-9, 101)
    current = numpy.full_like(t, 2e-3)
    assert measure.average_power(t, current, 0.7, 0.0, 1e-9) == pytest.approx(1.4e-3)


def test_average_power_window_outside_fails():
    t = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, numpy.ones_like(t), 0.7, 0.5e-9, 2e-9)


LOCKED_AT_20 = [0] * 19 + [1] * 21


@pytest.mark.parametrize("last", [2, -2])
def test_lock_decision_two_codes_is_locked_in_either_sign(last):
    errors = [15, 9] + [1] * 30 + [last] * 8
    assert measure.lock_decision(LOCKED_AT_20, errors) == (1, 3, 20)


@pytest.mark.parametrize("last", [3, -3])
def test_lock_decision_three_codes_is_not_locked_in_either_sign(last):
    errors = [15] + [0] * 38 + [last]
    assert measure.lock_decision(LOCKED_AT_20, errors) == (0, None, 20)


@pytest.mark.parametrize("bad", [3, -3])
def test_lock_decision_checks_each_of_the_last_eight(bad):
    errors = [0] * 32 + [bad] + [0] * 7
    assert measure.lock_decision(LOCKED_AT_20, errors)[:2] == (0, 34)
    errors = [0] * 31 + [bad] + [0] * 8
    assert measure.lock_decision(LOCKED_AT_20, errors)[:2] == (1, 33)


def test_lock_decision_lock_that_drops_and_returns_is_not_held():
    samples = [0] * 17 + [1] * 6 + [0] * 3 + [1] * 14
    assert measure.lock_decision(samples, [0] * 40) == (0, 1, 18)


def test_lock_decision_lock_only_at_cycle_40():
    assert measure.lock_decision([0] * 39 + [1], [0] * 40) == (1, 1, 40)
    assert measure.lock_decision([0] * 40 + [1], [0] * 41) == (0, 1, 41)
    assert measure.lock_decision([0] * 40, [0] * 40) == (0, 1, None)


def test_lock_decision_settling_cycle_follows_the_last_excursion():
    errors = [-14, -9, -5, 3, -3, 2, 0, 1] + [0] * 32
    assert measure.lock_decision(LOCKED_AT_20, errors)[1] == 6
    assert measure.lock_decision(LOCKED_AT_20, [-e for e in errors])[1] == 6


@pytest.mark.parametrize("samples, errors", [
    ([], []), ([1] * 40, [0] * 39), ([1] * 10, [0] * 10), ([2] + [1] * 39, [0] * 40),
    ([1] * 40, [0] * 39 + [None]), ([1] * 40, [0] * 39 + [1.5]), ([True] * 40, [0] * 40)])
def test_lock_decision_empty_or_garbled_input_fails(samples, errors):
    with pytest.raises(measure.MeasureError):
        measure.lock_decision(samples, errors)


def test_lock_earned_needs_the_full_count_in_tolerance():
    errors = [14, 9, 5] + [4, -4] * 8 + [0] * 21
    assert measure.lock_earned([0] * 18 + [1] * 22, errors, 16, 4)
    assert not measure.lock_earned([0] * 17 + [1] * 23, errors, 16, 4)
    assert not measure.lock_earned([0] * 18 + [1] * 22, [5] + errors[1:3] + [-5] + errors[4:], 16, 4)


def test_lock_earned_checks_every_rise_and_the_first_cycle():
    errors = [0] * 20 + [12] + [0] * 19
    assert not measure.lock_earned([0] * 16 + [1] * 4 + [0] + [1] * 19, errors, 16, 4)
    assert measure.lock_earned([0] * 16 + [1] * 24, [0] * 40, 16, 4)
    assert not measure.lock_earned([1] * 40, [0] * 40, 16, 4)


def test_lock_earned_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.lock_earned([0, 1], [0], 16, 4)
    with pytest.raises(measure.MeasureError):
        measure.lock_earned([0, 1], [0, 0], 0, 4)


def divider(release, low, high, periods, period=200e-12, delay=30e-12, extra=()):
    """Clock edges and FB edges of an ideal divider released 5 ps before a clock edge, with the clock running before."""
    clock = release + 5e-12 + period * numpy.arange(-3, (low + high) * periods + 3)
    rises, falls, edge = [], [], 3
    for _ in range(periods):
        edge += low
        rises.append(clock[edge] + delay)
        edge += high
        falls.append(clock[edge] + delay)
    for index, cycles in extra:
        rises[index:] = [time + cycles * period for time in rises[index:]]
        falls[index:] = [time + cycles * period for time in falls[index:]]
    return clock, rises, falls


def test_phase_counts_from_the_release_known_answer():
    clock, rises, falls = divider(1e-9, 7, 10, 3)
    assert measure.phase_counts(clock, 1e-9, rises, falls) == [(7, 10)] * 3
    clock, rises, falls = divider(1e-9, 10, 7, 2)
    assert measure.phase_counts(clock, 1e-9, rises, falls) == [(10, 7)] * 2


def test_phase_counts_first_period_starts_at_the_release():
    clock, rises, falls = divider(1e-9, 10, 10, 3)
    # the same FB edges seen from a release one clock earlier give a long first charge phase
    assert measure.phase_counts(clock, 1e-9 - 200e-12, rises, falls)[0] == (11, 10)
    assert measure.phase_counts(clock, 1e-9, rises, falls)[0] == (10, 10)


def test_phase_counts_off_by_one_period_is_seen():
    clock, rises, falls = divider(1e-9, 10, 10, 4, extra=[(2, 1)])
    phases = measure.phase_counts(clock, 1e-9, rises, falls)
    assert phases == [(10, 10), (10, 10), (11, 10), (10, 10)]
    assert measure.period_errors(phases, 10, 10) == (1, 1)


def test_period_errors_tell_a_wrong_split_from_a_wrong_length():
    assert measure.period_errors([(10, 10), (10, 10)], 10, 10) == (0, 0)
    assert measure.period_errors([(7, 10), (10, 7)], 7, 10) == (0, 1)
    assert measure.period_errors([(7, 10), (10, 7)], 10, 7) == (0, 1)
    assert measure.period_errors([(7, 9), (7, 11), (7, 10)], 7, 10) == (2, 2)
    with pytest.raises(measure.MeasureError):
        measure.period_errors([], 10, 10)


@pytest.mark.parametrize("case", ["early", "alternation", "nothing", "clock", "short"])
def test_phase_counts_garbled_input_fails(case):
    clock, rises, falls = divider(1e-9, 10, 10, 2)
    release = 1e-9
    if case == "early":
        rises = [0.5e-9] + rises
        falls = [0.6e-9] + falls
    elif case == "alternation":
        rises, falls = falls, rises
    elif case == "nothing":
        rises, falls = [], []
    elif case == "clock":
        clock = clock[::-1]
    elif case == "short":
        falls = []
    with pytest.raises(measure.MeasureError):
        measure.phase_counts(clock, release, rises, falls)


def test_correction_sign_follows_kdco_and_the_step():
    # step to -4 codes: FB late, so a DCO that slows with FINE must see FINE fall
    errors = [0, 0, -4, -3, -2, -1]
    assert measure.correction_sign_ok(errors, [250, 250, 246, 245, 246, 247], -1.6e6, 2)
    assert not measure.correction_sign_ok(errors, [250, 250, 254, 255, 254, 253], -1.6e6, 2)
    assert measure.correction_sign_ok(errors, [250, 250, 254, 255, 254, 253], 1.6e6, 2)
    flipped = [-error for error in errors]
    assert measure.correction_sign_ok(flipped, [250, 250, 254, 255, 254, 253], -1.6e6, 2)
    assert not measure.correction_sign_ok(flipped, [250, 250, 246, 245, 246, 247], -1.6e6, 2)


def test_correction_sign_needs_the_error_to_shrink_and_a_step():
    assert not measure.correction_sign_ok([0, 0, -4, -4, -5, -5], [250, 250, 246, 246, 245, 245], -1.6e6, 2)
    assert not measure.correction_sign_ok([0, 0, 0, 0, 0, 0], [250] * 6, -1.6e6, 2)


@pytest.mark.parametrize("errors, fines, kdco, index", [
    ([0, -4, -2], [250, 246], -1e6, 1), ([0, -4, -2], [250, 246, 247], 0.0, 1),
    ([0, -4, -2], [250, 246, 247], -1e6, 2), ([0, -4, -2], [250, 246, 247], float("nan"), 1)])
def test_correction_sign_garbled_input_fails(errors, fines, kdco, index):
    with pytest.raises(measure.MeasureError):
        measure.correction_sign_ok(errors, fines, kdco, index)


def modulated_edges(tones, f_clock=5e9, cycles=80, start=1.3e-9):
    """Rising edges of a clock whose phase carries sinusoids {offset Hz: (peak radians, phase)}."""
    k = numpy.arange(cycles)
    times = start + k / f_clock
    for _ in range(6):
        phase = sum(beta * numpy.sin(2 * numpy.pi * offset * (times - start) + shift)
                    for offset, (beta, shift) in tones.items())
        times = start + (k - phase / (2 * numpy.pi)) / f_clock
    return times


@pytest.mark.parametrize("offset", [250e6, 125e6])
def test_spur_known_answer_at_ref_and_its_subharmonic(offset):
    edges = modulated_edges({offset: (0.02, 0.7)})
    level, where, tones = measure.spur(edges, 250e6)
    assert level == pytest.approx(20 * numpy.log10(0.01), abs=0.5)
    assert where == pytest.approx(offset)
    assert 62.5e6 in tones and 250e6 in tones


def test_spur_offset_follows_the_reference_given():
    edges = modulated_edges({130e6: (0.01, 0.0)}, f_clock=5.2e9, cycles=160)
    level, where, _ = measure.spur(edges, 260e6)
    assert where == pytest.approx(130e6) and level == pytest.approx(-46.0, abs=0.5)


def test_spur_of_a_clean_clock_is_far_down():
    level, _, _ = measure.spur(modulated_edges({}), 250e6)
    assert level < -60


def test_spur_of_a_clock_off_its_nominal_period_is_far_down():
    edges = 0.4e-9 + numpy.arange(80) / 5.013e9
    assert measure.spur(edges, 250e6)[0] < -60


@pytest.mark.parametrize("big, small", [(250e6, 125e6), (125e6, 250e6), (62.5e6, 250e6), (250e6, 62.5e6)])
def test_spur_reports_the_larger_of_two_in_either_order(big, small):
    edges = modulated_edges({big: (0.02, 0.3), small: (0.005, 1.1)})
    level, where, tones = measure.spur(edges, 250e6)
    assert where == pytest.approx(big)
    assert level == pytest.approx(-40.0, abs=0.5)
    assert tones[small] == pytest.approx(-52.0, abs=0.5)


def test_spur_fits_a_slow_tone_despite_the_line():
    # one whole period of 62.5 MHz in the record; a line fitted alone would take up much of it
    edges = modulated_edges({62.5e6: (0.02, 0.0)})
    level, where, _ = measure.spur(edges, 250e6)
    assert where == pytest.approx(62.5e6) and level == pytest.approx(-40.0, abs=0.5)


@pytest.mark.parametrize("edges, problem", [
    ([1e-9, 1.2e-9], "three or more"),
    (numpy.arange(15) * 200e-12, "REF periods"),
    (numpy.arange(12) * 2e-9, "edges a REF period"),
    (numpy.concatenate((numpy.arange(40) * 200e-12, [numpy.nan], 8.2e-9 + numpy.arange(40) * 200e-12)), "non-finite"),
    (numpy.arange(80)[::-1] * 200e-12, "increasing"),
    (numpy.concatenate((numpy.arange(40), numpy.arange(39, 79))) * 200e-12, "increasing"),
])
def test_spur_garbled_or_short_record_fails(edges, problem):
    with pytest.raises(measure.MeasureError, match=problem):
        measure.spur(edges, 250e6)


@pytest.mark.parametrize("f_ref", [0.0, -250e6, float("nan")])
def test_spur_needs_a_reference_frequency(f_ref):
    with pytest.raises(measure.MeasureError):
        measure.spur(numpy.arange(80) * 200e-12, f_ref)


def pulses(high, period=200e-12, cycles=6, step=0.1e-12, edge=4e-12, vdd=0.7):
    """A clock of the given high time with linear edges of the given 0 to 100 % length."""
    t = numpy.arange(0, cycles * period, step)
    phase = t % period
    rising = numpy.clip(phase / edge, 0, 1)
    falling = numpy.clip((phase - high) / edge, 0, 1)
    return t, vdd * (rising - falling)


@pytest.mark.parametrize("high", [80e-12, 120e-12])
def test_duty_cycle_known_answer_both_ways(high):
    t, v = pulses(high)
    assert measure.duty_cycle(t, v, 0.35) == pytest.approx(high / 200e-12, abs=2e-4)


def test_duty_cycle_of_the_inverse_is_the_complement():
    t, v = pulses(90e-12)
    assert measure.duty_cycle(t, 0.7 - v, 0.35) == pytest.approx(1 - measure.duty_cycle(t, v, 0.35), abs=2e-4)


def test_duty_cycle_needs_a_whole_cycle():
    t, v = pulses(100e-12, cycles=1)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t, v, 0.35)


def test_transition_times_known_answer():
    t, v = pulses(100e-12, edge=10e-12)
    assert measure.transition_times(t, v, 0.7, "rise") == pytest.approx(6e-12, abs=0.2e-12)
    assert measure.transition_times(t, v, 0.7, "fall") == pytest.approx(6e-12, abs=0.2e-12)


def test_transition_times_tell_rise_from_fall():
    t = numpy.arange(0, 400e-12, 0.1e-12)
    phase = t % 200e-12
    v = 0.7 * (numpy.clip(phase / 20e-12, 0, 1) - numpy.clip((phase - 100e-12) / 5e-12, 0, 1))
    assert measure.transition_times(t, v, 0.7, "rise").mean() == pytest.approx(12e-12, abs=0.2e-12)
    assert measure.transition_times(t, v, 0.7, "fall").mean() == pytest.approx(3e-12, abs=0.2e-12)


@pytest.mark.parametrize("levels", [(0.8, 0.2), (0.0, 0.8), (0.2, 1.0)])
def test_transition_times_bad_levels_fail(levels):
    t, v = pulses(100e-12)
    with pytest.raises(measure.MeasureError):
        measure.transition_times(t, v, 0.7, "rise", *levels)


def test_transition_times_flat_or_garbled_waveform_fails():
    t = numpy.arange(0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.transition_times(t, numpy.zeros_like(t), 0.7)
    with pytest.raises(measure.MeasureError):
        measure.transition_times(t, numpy.full_like(t, numpy.nan), 0.7)


# FB judged once the supplies are up

RAMP = 23.5e-12


def held_fb(pulses, stop=3e-9, step=0.5e-12, vdd=0.7):
    """FB low but for the given (start, stop) pulses to the supply, each with 2 ps edges."""
    t = numpy.arange(0, stop, step)
    v = numpy.zeros_like(t)
    for start, end in pulses:
        v = numpy.maximum(v, vdd * numpy.clip(numpy.minimum((t - start) / 2e-12, (end - t) / 2e-12), 0, 1))
    return t, v


def test_edges_after_known_answer():
    t, v = held_fb([(1e-9, 1.5e-9), (2e-9, 2.5e-9)])
    rises, falls = measure.edges_after(t, v, 0.35, RAMP)
    assert rises == pytest.approx([1.001e-9, 2.001e-9], abs=1e-14)
    assert falls == pytest.approx([1.499e-9, 2.499e-9], abs=1e-14)
    # edges at or before the time given are left out, later ones kept
    rises, falls = measure.edges_after(t, v, 0.35, 1.2e-9)
    assert rises == pytest.approx([2.001e-9], abs=1e-14) and falls == pytest.approx([1.499e-9, 2.499e-9], abs=1e-14)


def test_a_glitch_while_the_supply_ramps_is_no_edge_and_no_move():
    # FB just above mid-supply 20 ps into the ramp, back down before the ramp ends
    t, v = held_fb([(18e-12, 22e-12), (1e-9, 1.5e-9)])
    assert len(measure.crossings(t, v, 0.35, "rise")) == 2
    rises, falls = measure.edges_after(t, v, 0.35, RAMP)
    assert len(rises) == 1 and rises[0] == pytest.approx(1.001e-9, abs=1e-14) and len(falls) == 1
    assert measure.held_moves(t, v, 0.35, RAMP, 0.9e-9) == 0


def test_a_move_while_held_is_counted():
    t, v = held_fb([(0.5e-9, 0.6e-9), (1e-9, 1.5e-9)])
    assert measure.crossings_within(t, v, 0.35, RAMP, 0.9e-9) == 2
    assert measure.held_moves(t, v, 0.35, RAMP, 0.9e-9) == 2
    # a rise alone inside the span is one move, and the edges after the span are not its own
    assert measure.held_moves(t, v, 0.35, RAMP, 0.55e-9) == 1
    assert measure.crossings_within(t, v, 0.35, 0.9e-9, 2e-9) == 2
    # high when the span begins and falling inside it counts two, as a pulse wholly inside does
    t, v = held_fb([(18e-12, 40e-12)])
    assert measure.crossings_within(t, v, 0.35, RAMP, 0.9e-9) == 1
    assert measure.held_moves(t, v, 0.35, RAMP, 0.9e-9) == 2


@pytest.mark.parametrize("case", ["backwards", "repeated", "nan", "reversed", "outside", "nan_time", "length"])
def test_held_fb_measures_refuse_garbled_input(case):
    t, v = held_fb([(1e-9, 1.5e-9)])
    begin, end = RAMP, 0.9e-9
    if case == "backwards":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    elif case == "repeated":
        t = t.copy()
        t[101] = t[100]
    elif case == "nan":
        v = v.copy()
        v[50] = float("nan")
    elif case == "reversed":
        begin, end = end, begin
    elif case == "outside":
        end = 4e-9
    elif case == "nan_time":
        begin = float("nan")
    elif case == "length":
        v = v[:-1]
    for call in (lambda: measure.crossings_within(t, v, 0.35, begin, end),
                 lambda: measure.held_moves(t, v, 0.35, begin, end)):
        with pytest.raises(measure.MeasureError):
            call()
    if case not in ("reversed", "outside"):
        with pytest.raises(measure.MeasureError):
            measure.edges_after(t, v, 0.35, begin)
    with pytest.raises(measure.MeasureError):
        measure.edges_after(t, v, 0.35, 3e-9 if case in ("reversed", "outside") else float("inf"))


def test_cubic_crossings_read_a_coarse_sine_within_a_femtosecond():
    step = 2.5e-12
    time = numpy.arange(0, 2e-9, step)
    period = 201.3e-12
    wave = 0.35 + 0.35 * numpy.sin(2 * numpy.pi * time / period)
    # a level above the middle, where the wave bends as it crosses
    offset = period * numpy.arcsin(0.15 / 0.35) / (2 * numpy.pi)
    rises = measure.cubic_crossings(time, wave, 0.5, "rise", 1e-11)
    falls = measure.cubic_crossings(time, wave, 0.5, "fall", 1e-11)
    assert numpy.allclose(rises, offset + period * numpy.arange(len(rises)), rtol=0, atol=1e-15)
    assert numpy.allclose(falls, period / 2 - offset + period * numpy.arange(len(falls)), rtol=0, atol=1e-15)
    # the straight line misses by about 10 fs on the same record
    linear = measure.crossings(time, wave, 0.5, "rise", 1e-11)
    assert numpy.max(numpy.abs(linear - rises)) > 5e-15


def test_cubic_crossings_keep_the_straight_line_at_the_record_ends():
    time = numpy.array([0.0, 1.0, 2.0])
    wave = numpy.array([-1.0, 1.0, 2.0])
    assert measure.cubic_crossings(time, wave, 0.0) == pytest.approx([0.5])


@pytest.mark.parametrize("time, wave", [([0.0, 1.0, 0.5, 2.0], [0.0, 1.0, 0.0, 1.0]),
                                        ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0])])
def test_cubic_crossings_refuse_a_garbled_record(time, wave):
    with pytest.raises(measure.MeasureError):
        measure.cubic_crossings(time, wave, 0.5)


def test_cubic_crossings_take_the_edge_asked_for():
    with pytest.raises(measure.MeasureError):
        measure.cubic_crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
