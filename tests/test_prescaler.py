import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import ngrun  # noqa: E402
import prescaler  # noqa: E402

VDD = 0.7
F_CK = 5e9
T = numpy.arange(0, 25e-9, 1e-12)
START = 0.3e-9


def square(f, delay=0.0):
    return VDD * (((T - delay) * f) % 1.0 < 0.5)


def pulses(rises, width):
    v = numpy.zeros_like(T)
    for rise in rises:
        v[(T >= rise) & (T < rise + width)] = VDD
    return v


def divided(ratio, skip=()):
    """Q at CK / ratio, 0.3 CK periods after the CK edge, with the listed pulses left out."""
    rises = [(k * ratio + 0.3) / F_CK for k in range(int(T[-1] * F_CK / ratio))]
    return pulses([rise for k, rise in enumerate(rises) if k not in skip], ratio / 2 / F_CK)


CK = square(F_CK)


# counts

@pytest.mark.parametrize("ratio", [4, 8])
def test_right_ratio_counts_clean(ratio):
    assert prescaler.count_errors(T, CK, divided(ratio), VDD, ratio, START) == 0


@pytest.mark.parametrize("made, judged", [(8, 4), (4, 8), (3, 4), (2, 4)])
def test_wrong_ratio_fails_every_period(made, judged):
    assert prescaler.count_errors(T, CK, divided(made), VDD, judged, START) == prescaler.COUNTED_PERIODS


@pytest.mark.parametrize("missing", [4, 10])
def test_one_missing_pulse_is_one_error_first_or_last(missing):
    # pulse 0 comes before START and 1 and 2 are the settling periods, so 3 to 10 bound the counted ones
    assert prescaler.count_errors(T, CK, divided(4, skip={missing}), VDD, 4, START) == 1


def test_extra_pulse_is_caught():
    q = numpy.maximum(divided(4), pulses([(4 * 5 + 2.8) / F_CK], 0.5 / F_CK))
    assert prescaler.count_errors(T, CK, q, VDD, 4, START) == 2


@pytest.mark.parametrize("level", [0.0, VDD])
def test_stuck_output_misses_every_period(level):
    assert prescaler.count_errors(T, CK, numpy.full_like(T, level), VDD, 8, START) == prescaler.COUNTED_PERIODS


def test_run_too_short_to_count_raises():
    with pytest.raises(ngrun.SimulationError, match="too few"):
        prescaler.count_errors(T, CK, divided(8), VDD, 8, 10e-9)


def test_garbled_output_raises():
    q = divided(4)
    q[5000] = numpy.nan
    with pytest.raises(measure.MeasureError):
        prescaler.count_errors(T, CK, q, VDD, 4, START)
    with pytest.raises(measure.MeasureError):
        prescaler.count_errors(T, CK, q[:-10], VDD, 4, START)


def test_missing_trace_raises():
    with pytest.raises(ngrun.SimulationError, match="v\\(q8\\)"):
        prescaler.trace(ngrun.Result(data={"time": T, "v(ck)": CK}), "v(q8)")


# clock frequency and toggles

def test_clock_frequency_known_answer():
    assert prescaler.clock_frequency(T, square(7.6e9), VDD, START) == pytest.approx(7.6e9, rel=1e-3)


def test_clock_frequency_without_clock_raises():
    with pytest.raises(ngrun.SimulationError):
        prescaler.clock_frequency(T, numpy.zeros_like(T), VDD, START)


def test_toggles_counts_both_edges_of_every_trace():
    # from 2.2 ns to 25 ns: 1 GHz rises at 3.1 to 24.1 ns and falls at 2.6 to 24.6 ns
    one_ghz = square(1e9, delay=0.1e-9)
    assert prescaler.toggles(T, [one_ghz, numpy.zeros_like(T)], VDD, 2.2e-9) == 22 + 23
    assert prescaler.toggles(T, [one_ghz, square(2e9, delay=0.05e-9)], VDD, 2.2e-9) == 22 + 23 + 45 + 46


def test_toggles_quiet_is_zero():
    assert prescaler.toggles(T, [numpy.zeros_like(T), numpy.full_like(T, VDD)], VDD, START) == 0


# margin and search

def test_margin_known_answer_and_sign():
    assert prescaler.margin_pct(10e9, 8e9) == pytest.approx(25)
    assert prescaler.margin_pct(8e9, 10e9) == pytest.approx(-20)
    assert prescaler.margin_pct(0.0, 9e9) == pytest.approx(-100)


@pytest.mark.parametrize("f_max, f_top", [(10e9, 0.0), (10e9, -5e9), (-1.0, 9e9)])
def test_margin_without_valid_input_raises(f_max, f_top):
    with pytest.raises(measure.MeasureError):
        prescaler.margin_pct(f_max, f_top)


def test_search_up_from_start():
    tried = []

    def works(f):
        tried.append(f)
        return f <= 34e9

    assert prescaler.search_top(works, 15e9) == pytest.approx(33.75e9)
    assert tried[:3] == [15e9, 30e9, 60e9]


def test_search_down_from_start():
    assert prescaler.search_top(lambda f: f <= 10e9, 15e9) == pytest.approx(9.375e9)


@pytest.mark.parametrize("limit", [12e9, 20e9, 47e9])
def test_search_never_above_the_limit_and_close_below(limit):
    found = prescaler.search_top(lambda f: f <= limit, 15e9)
    assert 0.85 * limit < found <= limit


def test_search_with_nothing_working_gives_zero():
    assert prescaler.search_top(lambda f: False, 15e9) == 0.0


def test_search_stops_at_the_ceiling_with_the_last_good():
    assert prescaler.search_top(lambda f: True, 15e9) == pytest.approx(60e9)


# low end run length

def low_end_bench(monkeypatch, tmp_path, corner, f_dco):
    """A bench whose DCO runs are synthetic: CK at f_dco, Q at CK / 4 and CK / 8, each run's stop kept."""
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    bench = prescaler.Bench()
    stops = []

    def run(name, clock, ratios, enable, stop, step, vectors):
        stops.append((stop, step))
        time = numpy.arange(0, stop, 2e-12)
        ck = VDD * ((time * f_dco) % 1.0 < 0.5)
        data = {"time": time, "v(ck)": ck}
        for ratio in ratios:
            data[f"v(q{ratio})"] = VDD * (((time * f_dco - 0.3) / ratio) % 1.0 < 0.5) * (time * f_dco > 0.3)
        return ngrun.Result(data=data)

    monkeypatch.setattr(bench, "_run", run)
    return bench, stops


def test_low_end_is_sized_for_the_corner_floor(monkeypatch, tmp_path):
    bench, stops = low_end_bench(monkeypatch, tmp_path, "tt", 2.5e9)
    errors, f_ck = bench.dco_errors("low")
    assert errors == {4: 0, 8: 0} and f_ck == pytest.approx(2.5e9, rel=1e-3)
    assert len(stops) == 1
    assert stops[0][0] == pytest.approx(prescaler.ENABLE_AT + 90 / prescaler.LOW_END_FLOOR["tt"])
    assert stops[0][1] == pytest.approx(2.5e-12)


def test_low_end_below_the_floor_runs_again_longer(monkeypatch, tmp_path):
    bench, stops = low_end_bench(monkeypatch, tmp_path, "tt", 2.0e9)
    errors, f_ck = bench.dco_errors("low")
    assert errors == {4: 0, 8: 0} and f_ck == pytest.approx(2.0e9, rel=1e-3)
    assert len(stops) == 2 and stops[1][0] > stops[0][0]
