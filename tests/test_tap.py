import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tap  # noqa: E402

TWO_STAGES = """
.subckt dco_tap RING OUT VDD VSS
Np1a mid RING VDD VDD pmos_lvt nfin=1 l=21n $ first stage
Np1b mid RING VDD VDD pmos_lvt nfin=1 l=21n
Nn1a mid RING VSS VSS nmos_lvt nfin=1 l=21n
Np2 OUT mid VDD VDD pmos_lvt nfin=24 l=21n
Nn2 OUT mid VSS VSS nmos_lvt nfin=19 l=21n
Cw_mid mid VSS {cw}
.ends dco_tap
.subckt other RING OUT VDD VSS
Np9 OUT RING VDD VDD pmos_lvt nfin=1 l=21n
.ends other
"""


def test_devices_split_by_stage_and_polarity():
    groups = tap.devices(TWO_STAGES)
    assert groups[("input", "p")] == ["Np1a", "Np1b"]
    assert groups[("input", "n")] == ["Nn1a"]
    assert groups[("output", "p")] == ["Np2"]
    assert groups[("output", "n")] == ["Nn2"]


@pytest.mark.parametrize("text", ["", TWO_STAGES.replace("Nn1a mid RING", "Nn1a mid other"),
                                  TWO_STAGES.replace("pmos_lvt nfin=24", "nokit nfin=24")])
def test_devices_missing_or_garbled_tap_fails(text):
    with pytest.raises(tap.TapError):
        tap.devices(text)


def test_sigma_shifts_share_the_sigma_over_a_group_both_ways():
    cases = tap.sigma_shifts(tap.devices(TWO_STAGES), sigma=0.02)
    assert cases["nominal"] == {}
    assert cases["input_p_up"] == {"Np1a": pytest.approx(0.02 / math.sqrt(2)), "Np1b": pytest.approx(0.02 / math.sqrt(2))}
    assert cases["input_p_down"]["Np1a"] == pytest.approx(-0.02 / math.sqrt(2))
    assert cases["output_n_up"] == {"Nn2": pytest.approx(0.02)}
    assert len(cases) == 9


def test_duty_sigma_known_answer():
    duties = {"nominal": 0.5, "input_p_up": 0.503, "input_p_down": 0.497, "input_n_up": 0.496, "input_n_down": 0.504}
    shares, total = tap.duty_sigma(duties)
    assert shares == {"input_p": pytest.approx(0.003), "input_n": pytest.approx(-0.004)}
    assert total == pytest.approx(0.005)


def test_duty_sigma_sign_follows_the_order_of_the_cases():
    shares, _ = tap.duty_sigma({"nominal": 0.5, "input_p_up": 0.497, "input_p_down": 0.503})
    assert shares["input_p"] == pytest.approx(-0.003)


@pytest.mark.parametrize("duties", [{"input_p_up": 0.5, "input_p_down": 0.5}, {"nominal": 0.5},
                                    {"nominal": 0.5, "input_p_up": 0.51}])
def test_duty_sigma_missing_case_fails(duties):
    with pytest.raises(tap.TapError):
        tap.duty_sigma(duties)
