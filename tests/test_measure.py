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


def test_lock_cycle_is_first_of_final_high_run():
    assert measure.lock_cycle([0, 0, 1, 0, 1, 1]) == 5
    assert measure.lock_cycle([0, 1, 1, 0]) is None
    assert measure.lock_cycle([1, 1]) == 1


def test_lock_decision_needs_every_part():
    samples = [0] * 20 + [1] * 20
    assert measure.lock_decision(samples, [20] * 9, 20, 1) == (1, 21)
    assert measure.lock_decision(samples, [20, 19, 21], 20, 1)[0] == 0
    assert measure.lock_decision(samples, [20] * 9, 20, -3)[0] == 0
    assert measure.lock_decision([0] * 40, [20] * 9, 20, 0) == (0, None)


def test_lock_decision_short_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.lock_decision([1] * 10, [20], 20, 0)
