import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402

# 5 GHz falling 1.5 MHz a code, with a 3 MHz step at the 255 -> 256 carry
LINE = {code: 5.0e9 - 1.5e6 * (code - 200) - (1.5e6 if code >= 256 else 0.0) for code in range(190, 400)}


def test_plain_and_carry_steps():
    steps = dco.single_steps(LINE, [200, 255, 300])
    assert steps[200] == pytest.approx(1.5e6, rel=1e-6)
    assert steps[255] == pytest.approx(3.0e6, rel=1e-6)
    assert steps[300] == pytest.approx(1.5e6, rel=1e-6)


def test_reversal_found():
    table = dict(LINE)
    table[328] = table[327] + 0.4e6
    figures = dco.step_figures({"nominal": dco.single_steps(table, [327, 200])})
    assert figures["reversals"] == 1
    assert figures["step_min"] == pytest.approx(-0.4e6, rel=1e-6)


def test_worst_step_in_either_order():
    first = {"nominal": {127: 1.4e6, 255: 2.6e6}, "seed11": {127: 1.9e6, 255: 1.2e6}}
    second = {"seed11": {255: 1.2e6, 127: 1.9e6}, "nominal": {255: 2.6e6, 127: 1.4e6}}
    for step_sets in (first, second):
        figures = dco.step_figures(step_sets)
        assert figures["step_max"] == pytest.approx(2.6e6)
        assert figures["step_min"] == pytest.approx(1.2e6)
        assert figures["worst_code"] == 255
        assert figures["reversals"] == 0


def test_worst_code_follows_the_larger_step():
    assert dco.step_figures({"a": {135: 1.5e6, 143: 1.7e6}})["worst_code"] == 143
    assert dco.step_figures({"a": {135: 1.7e6, 143: 1.5e6}})["worst_code"] == 135


def test_step_codes_hold_both_sides_of_each_carry():
    codes = dco.step_codes()
    for start in (*dco.CARRIES, *dco.PLAIN):
        assert start in codes and start + 1 in codes
    assert {127, 128, 255, 256, 383, 384} <= set(codes)
    assert all((start + 1) % 16 == 0 for start in dco.CARRIES)
    # every step at the bottom of the middle half, where a code moves the frequency most
    assert set(range(128, 138)) <= set(codes)


@pytest.mark.parametrize("table", [
    {200: 5.0e9},
    {200: 5.0e9, 201: float("nan")},
    {200: 5.0e9, 201: -4.99e9},
    {200: 5.0e9, 201: "4.99e9"},
    {200: 5.0e9, 201: None},
])
def test_missing_or_garbled_frequency_fails(table):
    with pytest.raises(dco.DcoError):
        dco.single_steps(table, [200])


def test_no_steps_fail():
    with pytest.raises(dco.DcoError):
        dco.single_steps(LINE, [])
    with pytest.raises(dco.DcoError):
        dco.step_figures({})
    with pytest.raises(dco.DcoError):
        dco.step_figures({"nominal": {}})


@pytest.mark.parametrize("codes", [[], [512], [-1], [200.5], ["200"]])
def test_fine_table_refuses_bad_codes(codes, tmp_path):
    with pytest.raises(dco.DcoError):
        dco.fine_table(tmp_path / "header", tmp_path / "netlist", tmp_path, 16, codes)


def stepped_clock(frequencies, starts, lag=0.0, points=200000):
    """A 0.7 V sine whose frequency steps at each start; each step's first cycle runs lag longer."""
    time = numpy.linspace(0.0, starts[-1], points)
    rate = numpy.zeros_like(time)
    for f, begin, end in zip(frequencies, starts, starts[1:]):
        inside = (time >= begin) & (time < end)
        rate[inside] = f
        slow = inside & (time < begin + (1 + lag) / f)
        rate[slow] = f / (1 + lag)
    phase = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (rate[1:] + rate[:-1]) * numpy.diff(time))))
    return time, 0.35 - 0.35 * numpy.cos(2 * numpy.pi * phase)


@pytest.mark.parametrize("frequencies", [(5.0e9, 4.5e9), (4.5e9, 5.0e9)])
def test_window_readings_drop_the_slow_cycles_after_a_step(frequencies):
    starts = [0.0, 6e-9, 12e-9]
    time, clock = stepped_clock(frequencies, starts, lag=0.3)
    current = numpy.full_like(time, 2e-3)
    found = dco.window_readings(time, clock, current, 0.7, starts, [2, 2], 16)
    for (frequency, power), expected in zip(found, frequencies):
        assert frequency == pytest.approx(expected, rel=2e-5)
        assert power == pytest.approx(1.4e-3, rel=1e-9)
    # counted from the step, the slow cycle pulls the second reading down
    early = dco.window_readings(time, clock, current, 0.7, starts, [2, 0], 16)
    assert early[1][0] < frequencies[1] * (1 - 1e-3)


def test_window_readings_mark_a_short_window():
    starts = [0.0, 6e-9, 8e-9]
    time, clock = stepped_clock((5.0e9, 5.0e9), starts)
    found = dco.window_readings(time, clock, numpy.zeros_like(time), 0.7, starts, [2, 2], 16)
    assert found[0] is not None and found[1] is None


@pytest.mark.parametrize("starts, skips", [([0.0], []), ([0.0, 6e-9, 5e-9], [2, 2]), ([0.0, 6e-9], [2, 2])])
def test_window_readings_refuse_garbled_windows(starts, skips):
    time, clock = stepped_clock((5.0e9,), [0.0, 6e-9])
    with pytest.raises(dco.DcoError):
        dco.window_readings(time, clock, numpy.zeros_like(time), 0.7, starts, skips, 16)


def test_stepped_bits_share_drivers_and_step_at_the_window_starts():
    points = [(16, 127), (16, 128), (16, 143)]
    drivers, (band, fine) = dco._drivers(points, [1e-10, 5e-9, 9e-9, 13e-9])
    assert band == dco._bits(16, 5, "band_hi", "band_lo")
    # 127, 128, 143: bit 8 holds low, bit 7 steps alone, bits 6 to 4 alike, bits 3 to 0 alike
    assert fine.split() == ["fine_lo", "fine7"] + ["fine6"] * 3 + ["fine3"] * 4
    assert drivers.count("INVx1_ASAP7_75t_L") == 3
    # FINE7 rises at 5 ns, so its inverter input falls there and holds
    line = next(line for line in drivers.splitlines() if line.startswith("Vfine7_b"))
    assert "PWL(0 0 5e-11 {vdd} 5e-09 {vdd} 5.01e-09 0)" in line
