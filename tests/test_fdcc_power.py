import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fdcc  # noqa: E402
import measure  # noqa: E402


def test_power_of_a_steady_draw():
    # 100 uA out of a 0.7 V source shows as -100 uA in ngspice
    time = numpy.linspace(0, 10e-9, 101)
    current = numpy.full_like(time, -100e-6)
    assert fdcc.average_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(70e-6)


def test_power_averages_only_the_span():
    time = numpy.array([0, 1e-9, 1e-9 + 1e-15, 3e-9])
    current = numpy.array([-300e-6, -300e-6, -100e-6, -100e-6])
    assert fdcc.average_power(time, current, 1.0, 1e-9 + 1e-15, 3e-9) == pytest.approx(100e-6, rel=1e-6)
    assert fdcc.average_power(time, current, 1.0, 0, 1e-9) == pytest.approx(300e-6, rel=1e-6)


def test_power_of_a_source_taking_current_is_negative():
    time = numpy.linspace(0, 1e-9, 11)
    assert fdcc.average_power(time, numpy.full_like(time, 50e-6), 0.7, 0, 1e-9) == pytest.approx(-35e-6)


@pytest.mark.parametrize("span", [(2e-9, 1e-9), (-1e-9, 1e-9), (0, 20e-9)])
def test_power_outside_the_run_fails(span):
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        fdcc.average_power(time, -numpy.ones_like(time), 0.7, *span)


def test_power_without_current_fails():
    with pytest.raises(measure.MeasureError):
        fdcc.average_power(numpy.linspace(0, 1e-9, 11), [], 0.7, 0, 1e-9)


def fdcc_run(count_off, cycles=170, split=(10, 10)):
    """A 5 GHz CK, the reset released at cycle 2 and FB of i + k cycles; the supply draws 100 uA
    while the step counter runs and 60 uA once it is off."""
    period = 200e-12
    time = numpy.arange(0, cycles * period, 1e-12)
    phase = time / period
    ck = numpy.where(phase % 1 >= 0.5, 0.7, 0.0)
    release = 2 * period
    clear = numpy.where(time < release + 0.25 * period, 0.7, 0.0)
    since = numpy.floor((time - release) / period)
    fb = numpy.where((since >= 0) & (since % sum(split) >= split[0]), 0.7, 0.0)
    current = numpy.where(time < count_off, -100e-6, -60e-6)
    data = {"time": time, "v(ck)": ck, "v(xdut.clear)": clear, "v(fb)": fb, "i(vdut)": current}
    return type("Run", (), {"data": data, "supply_up": 0.1 * period})()


def test_power_after_the_counter_stops_reads_only_the_quiet_periods():
    run = fdcc_run(count_off=2 * 200e-12 + 42 * 200e-12)
    assert fdcc.power(run, 0.7, after=2 * 200e-12 + 42 * 200e-12) == pytest.approx(0.7 * 60e-6, rel=1e-3)
    # without it the first periods, counter on, take part
    assert fdcc.power(run, 0.7) > 0.7 * 65e-6


def test_power_after_the_counter_stops_needs_its_periods():
    run = fdcc_run(count_off=2 * 200e-12 + 42 * 200e-12, cycles=120)
    with pytest.raises(measure.MeasureError):
        fdcc.power(run, 0.7, after=2 * 200e-12 + 42 * 200e-12)


def test_power_after_the_counter_stops_takes_two_periods_when_three_do_not_fit():
    run = fdcc_run(count_off=2 * 200e-12 + 42 * 200e-12, cycles=125, split=(11, 11))
    assert fdcc.power(run, 0.7, after=2 * 200e-12 + 42 * 200e-12) == pytest.approx(0.7 * 60e-6, rel=1e-3)


def pulse(run, start, stop):
    """The run with FB driven to the supply from start to stop."""
    data = dict(run.data)
    time = data["time"]
    data["v(fb)"] = numpy.where((time >= start) & (time < stop), 0.7, data["v(fb)"])
    return type("Run", (), {"data": data, "supply_up": run.supply_up})()


def test_a_glitch_while_the_supply_ramps_is_no_fb_edge():
    run = fdcc_run(count_off=1.0)
    glitched = pulse(run, 5e-12, 15e-12)
    assert fdcc.held_moves(glitched, 0.7) == 0
    for index, (plain, seen) in enumerate(zip(fdcc.phases(run, 0.7), fdcc.phases(glitched, 0.7))):
        assert numpy.array_equal(plain, seen), index
    start, rises, falls, _ = fdcc.phases(run, 0.7)
    # clear falls after the second CK rising edge (index 1), FB rises ten cycles on and falls ten after that
    assert start == 1 and rises[0] == start + 10 and falls[0] == start + 20


def test_a_move_of_fb_while_held_is_counted_and_is_no_phase():
    run = fdcc_run(count_off=1.0)
    moved = pulse(run, 150e-12, 250e-12)
    assert fdcc.held_moves(moved, 0.7) == 2
    assert fdcc.held_moves(run, 0.7) == 0
    assert numpy.array_equal(fdcc.phases(moved, 0.7)[1], fdcc.phases(run, 0.7)[1])
    # high when the supplies come up and falling while held: two moves, as a pulse wholly inside
    assert fdcc.held_moves(pulse(run, 5e-12, 100e-12), 0.7) == 2


def test_a_run_without_its_supply_ramp_fails():
    run = fdcc_run(count_off=1.0)
    for up in (None, float("nan"), -1e-12):
        bare = type("Run", (), {"data": run.data, "supply_up": up})()
        with pytest.raises(measure.MeasureError):
            fdcc.phases(bare, 0.7)
        with pytest.raises(measure.MeasureError):
            fdcc.held_moves(bare, 0.7)
