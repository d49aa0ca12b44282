import sys
from pathlib import Path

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
