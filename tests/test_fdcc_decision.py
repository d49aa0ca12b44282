"""The FDCC discharge's decision level: the copies' levels, their outcomes and the edge between them."""

import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fdcc  # noqa: E402
import measure  # noqa: E402

LEVELS = 0.200 + 0.002 * numpy.arange(16)


def test_levels_span_the_trip_from_below():
    levels = fdcc.decision_levels(0.2376)
    assert len(levels) == 18
    assert levels[0] == pytest.approx(0.2076) and levels[-1] == pytest.approx(0.2416)
    assert numpy.allclose(numpy.diff(levels), 0.002)


def test_edge_known_answer():
    # FB follows at every level below 221 mV: the edge lies midway between 220 and 222 mV
    assert fdcc.decision_edge(LEVELS, LEVELS < 0.2211) == pytest.approx(0.221, abs=1e-9)
    assert fdcc.decision_edge(LEVELS, LEVELS < 0.2051) == pytest.approx(0.205, abs=1e-9)


def test_edge_allows_the_two_copies_at_the_edge_to_resolve_either_way():
    followed = LEVELS < 0.2211
    followed[10], followed[11] = False, True
    assert fdcc.decision_edge(LEVELS, followed) == pytest.approx(0.221, abs=1e-9)


def test_edge_refuses_a_follow_far_above_it():
    followed = LEVELS < 0.2211
    followed[14] = True
    with pytest.raises(measure.MeasureError, match="not all below"):
        fdcc.decision_edge(LEVELS, followed)


@pytest.mark.parametrize("bound", [0.1, 0.2011, 0.2291, 0.3])
def test_edge_outside_the_copies_fails(bound):
    with pytest.raises(measure.MeasureError, match="outside"):
        fdcc.decision_edge(LEVELS, LEVELS < bound)


def test_edge_refuses_garbled_levels_or_outcomes():
    followed = LEVELS < 0.2211
    with pytest.raises(measure.MeasureError, match="rise"):
        fdcc.decision_edge(LEVELS[::-1], followed[::-1])
    with pytest.raises(measure.MeasureError, match="pair up"):
        fdcc.decision_edge(LEVELS[:-1], followed)
    with pytest.raises(measure.MeasureError, match="pair up"):
        fdcc.decision_edge(numpy.where(LEVELS > 0.21, numpy.nan, LEVELS), followed)
    with pytest.raises(measure.MeasureError, match="yes or no"):
        fdcc.decision_edge(LEVELS, followed.astype(float))


def fb(time, fall):
    """An FB record high until fall (None: never), then low."""
    return numpy.where(time < fall, 0.7, 0.0) if fall is not None else numpy.full(len(time), 0.7)


SEGMENT = {"decide": 200e-12, "judge": 400e-12}


def test_outcomes_follow_only_between_the_decision_edge_and_the_next():
    time = numpy.linspace(0, 420e-12, 841)
    data = {"time": time, "v(fb0)": fb(time, 230e-12), "v(fb1)": fb(time, 410e-12), "v(fb2)": fb(time, None),
            "v(fb3)": fb(time, 398e-12)}
    assert list(fdcc.decision_outcomes(data, SEGMENT, 4, 0.7)) == [True, False, False, True]


def test_outcomes_refuse_a_copy_low_before_the_edge_or_missing():
    time = numpy.linspace(0, 420e-12, 841)
    with pytest.raises(measure.MeasureError, match="not high"):
        fdcc.decision_outcomes({"time": time, "v(fb0)": fb(time, 100e-12)}, SEGMENT, 1, 0.7)
    with pytest.raises(measure.MeasureError, match="no FB record"):
        fdcc.decision_outcomes({"time": time, "v(fb0)": fb(time, 230e-12)}, SEGMENT, 2, 0.7)
    with pytest.raises(measure.MeasureError, match="no FB record"):
        fdcc.decision_outcomes({"time": time, "v(fb0)": fb(time, 230e-12)[:-5]}, SEGMENT, 1, 0.7)


def test_deck_scales_each_copy_to_its_level():
    segment = {"ramp_t": numpy.array([100e-12, 200e-12]), "ramp_v": numpy.array([0.30, 0.25]),
               "ck_t": numpy.array([0.0, 300e-12]), "ck_v": numpy.array([0.0, 0.7]), "decide": 200e-12,
               "judge": 300e-12, "held": 0.25, "level": 0.25}
    text, stop = fdcc.decision_deck("h.spice", "c.spice", segment, 0.70, [0.25, 0.16])
    assert stop == pytest.approx(302e-12)
    # the travel from the top, 0.45 V, is kept for the copy at the run's level and doubled for 0.16 V
    assert "E0 src0 top rec top 1.000000" in text and "E1 src1 top rec top 1.200000" in text
    assert "Rin1 src1 in1 100" in text and "Xst1 in1 " in text
    # the supply, the top and the ramp rise from zero together
    assert "Vrec rec 0 pwl(0 0.000000 2e-11 0.700000 5e-11 0.700000 1e-10 0.300000" in text
    assert "Vtop top 0 pwl(0 0 2e-11 0.700000)" in text and "Vdd vdd 0 pwl(0 0 2e-11 {vdd})" in text
    assert text.rstrip().endswith("uic") and "rshunt" not in text
    assert "rshunt=1e12" in fdcc.decision_deck("h.spice", "c.spice", segment, 0.70, [0.25, 0.16], shunt=True)[0]
    assert text.count("fdcc_trigger") == 2 and text.count("fdcc_dffr") == 2


def test_copies_carry_the_fdcc_trigger_loads_as_drawn():
    # every load the copies give the trigger is a line of the FDCC with the same cell and size
    drawn = {}
    for line in (ROOT / "circuits" / "fdcc.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in ("Xst", "Xpull", "Xdrop", "Npoc", "Nnoc", "Xfbff", "Xfb"):
            drawn[words[0]] = " ".join(word for word in words[1:] if word.startswith(("fdcc_", "nf=", "nfin=", "pmos", "nmos")))
    segment = {"ramp_t": numpy.array([100e-12, 200e-12]), "ramp_v": numpy.array([0.30, 0.25]),
               "ck_t": numpy.array([0.0, 300e-12]), "ck_v": numpy.array([0.0, 0.7]), "decide": 200e-12,
               "judge": 300e-12, "held": 0.25, "level": 0.25}
    text = fdcc.decision_deck("h.spice", "c.spice", segment, 0.70, [0.25])[0]
    copied = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].rstrip("0123456789") in drawn:
            copied[words[0].rstrip("0123456789")] = " ".join(
                word for word in words[1:] if word.startswith(("fdcc_", "nf=", "nfin=", "pmos", "nmos")))
    assert len(drawn) == 7 and copied == drawn
