import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import divider  # noqa: E402
import fdcc_dac  # noqa: E402
import ngrun  # noqa: E402


def test_window_margin_known_answer_and_worst_side():
    assert divider.window_margin((-4.0, 6.0)) == 4.0
    assert divider.window_margin((-6.0, 2.5)) == 2.5
    # a code outside its window has a negative margin
    assert divider.window_margin((1.0, 9.0)) == -1.0


def test_window_margin_refuses_garbled_edges():
    for edges in ((5.0, -5.0), (float("nan"), 3.0), (-3.0, float("inf"))):
        with pytest.raises(divider.BenchError):
            divider.window_margin(edges)


def outcome(margins, errors=0):
    trims = {split: {"ichg": {"code": 100}, "idis": {"code": 200}, "moved": False, "runs": [ngrun.Result(cpu_s=1.0)]}
             for split in margins}
    checks = {split: {"charge_pct": charge, "discharge_pct": discharge, "count_errors": errors, "phases": [],
                      "cpu_s": 1.0} for split, (charge, discharge) in margins.items()}
    return {"trims": trims, "checks": checks}


def test_figures_pick_the_worst_in_either_order():
    small = {(7, 10): ((-5.0, 5.0), (-3.2, 8.0))}
    large = {(10, 7): ((-6.0, 4.0), (-5.0, 5.0))}
    for order in ((small, large), (large, small)):
        outcomes = {name: outcome(margins) for name, margins in zip(("seed11", "seed29"), order)}
        worst, errors, cpu, lines = divider.figures(outcomes, 0.0)
        assert worst[0] == pytest.approx(3.2)
        assert worst[2:] == ("7 + 10", "discharge")
        assert errors == 0 and cpu == 2.0 and len(lines) == 2


def test_figures_sum_miscounts_and_fail_when_empty():
    outcomes = {"nominal": outcome({(7, 7): ((-5.0, 5.0), (-5.0, 5.0))}, errors=2),
                "seed11": outcome({(7, 7): ((-5.0, 5.0), (-5.0, 5.0))}, errors=1)}
    assert divider.figures(outcomes, 0.0)[1] == 3
    with pytest.raises(divider.BenchError):
        divider.figures({}, 0.0)


def test_held_range_stops_at_the_first_slip_each_side():
    holds = {-0.03: False, -0.02: True, -0.01: True, 0.01: True, 0.02: False, 0.03: True}
    assert divider.held_range(holds) == (-0.02, 0.01)
    assert divider.held_range({-0.01: False, 0.01: False}) == (0, 0)


def test_trigger_shifts_move_each_trip_both_ways():
    up = divider.trigger_shifts(1, 1)
    down = divider.trigger_shifts(-1, -1)
    assert len(up) == 16
    assert up["Nnw1"] == pytest.approx(0.0212, abs=1e-4) and up["Nps4"] == pytest.approx(-0.0212, abs=1e-4)
    assert up["Nns2"] > 0 and up["Npw3"] < 0
    assert all(down[name] == -value for name, value in up.items())
    wider = divider.trigger_shifts(1, -1)
    assert wider["Nnw1"] > 0 and wider["Nns1"] < 0
    # every named device exists in the trigger
    text = (ROOT / "circuits" / "fdcc.sp").read_text()
    ngrun.offsets(text, "fdcc_trigger", up)


def test_schedule_holds_reset_and_releases_between_edges():
    slots, stop = divider.schedule(5e9, [20, 30])
    period = 0.2e-9
    # the first slot waits for the bias, the others only for the ramp to clear
    assert slots[0]["release"] - slots[0]["start"] >= 10e-9
    assert slots[1]["release"] - slots[1]["start"] == pytest.approx((divider.RESET_CYCLES + 0.5) * period)
    assert slots[1]["start"] == pytest.approx(slots[0]["release"] + 20.5 * period)
    assert stop == pytest.approx(slots[1]["release"] + 30.5 * period)




def test_predicted_count_walks_the_windows():
    # windows of an ideal staircase: count c holds from 10/c to 10/(c - 1) of the probe's current
    window = lambda count: (10.0 / count, 10.0 / (count - 1))
    probe = fdcc_dac.code_for(100.0)
    assert divider.predicted_count(probe, window, fdcc_dac.code_for(100.0)) == 10
    assert divider.predicted_count(probe, window, fdcc_dac.code_for(108.0)) == 10
    assert divider.predicted_count(probe, window, fdcc_dac.code_for(112.0)) == 9
    # less current counts more, up to the counter's 15
    assert divider.predicted_count(probe, window, fdcc_dac.code_for(95.0)) == 11
    assert divider.predicted_count(probe, window, fdcc_dac.code_for(40.0)) == 15
