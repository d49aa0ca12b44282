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
