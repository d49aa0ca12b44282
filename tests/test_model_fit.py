import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_fit  # noqa: E402
import plant  # noqa: E402


def measured_curves():
    """Bands 150 MHz apart at FINE 0 and 130 MHz apart at FINE 511, with a little bow."""
    return {band: (3.0e9 + 150e6 * band + 0.1e6 * band ** 2, 2.5e9 + 130e6 * band + 0.1e6 * band ** 2)
            for band in (0, 16, 31)}


# tuning curves

def test_curves_through_known_parabola():
    top, bottom = model_fit.curves_through(measured_curves())
    assert len(top) == len(bottom) == 32
    assert top[8] == pytest.approx((3.0e9 + 1200e6 + 6.4e6) / 1e9, rel=1e-9)
    assert bottom[20] == pytest.approx((2.5e9 + 2600e6 + 40e6) / 1e9, rel=1e-9)


def test_curves_through_swapped_ends_fail():
    curves = {band: (bottom, top) for band, (top, bottom) in measured_curves().items()}
    with pytest.raises(model_fit.FitError, match="slower at FINE 511"):
        model_fit.curves_through(curves)


@pytest.mark.parametrize("broken", [{0: (3e9, 2.5e9), 16: (5e9, 4e9)}, {0: (math.nan, 2.5e9), 16: (5e9, 4e9),
                                                                         31: (7e9, 6e9)}])
def test_curves_through_missing_or_garbled_band_fails(broken):
    with pytest.raises(model_fit.FitError):
        model_fit.curves_through(broken)


def test_curves_through_bands_out_of_order_fail():
    curves = measured_curves()
    curves[16] = (curves[31][0] + 1e9, curves[31][1] + 1e9)
    with pytest.raises(model_fit.FitError, match="monotonic"):
        model_fit.curves_through(curves)


# plant file for the logic bench

def trim(ichg, idis, low, high):
    return {"ichg": ichg, "idis": idis, "charge_pct": (low, high), "discharge_pct": (low - 1, high + 1),
            "fb_rise_delay": 15.5e-12, "fb_fall_delay": 26.1e-12}


def test_plant_text_reads_back(tmp_path):
    top, bottom = model_fit.curves_through(measured_curves())
    text = model_fit.plant_text("tt", top, bottom, {10: (5e9, trim(3440, 3408, -4.9, 5.8)),
                                                   7: (3.5e9, trim(3472, 3728, -6.4, 9.3))}, 7.008e-12, -467.4e-12)
    path = tmp_path / "plant.toml"
    path.write_text(text)
    figures = plant.load(path)
    assert figures.stage_delay == pytest.approx(7.008e-12)
    assert figures.offset == pytest.approx(-467.4e-12)
    assert figures.rise_delay == pytest.approx(15.5e-12)
    assert figures.dco.top_ghz[16] == pytest.approx(top[16], abs=1e-5)


def test_plant_text_needs_two_trims():
    with pytest.raises(model_fit.FitError, match="two splits"):
        model_fit.plant_text("tt", [5.0] * 32, [4.0] * 32, {10: (5e9, trim(1, 1, -5, 5))}, 7e-12, -4e-10)


# cold start result

def result_line(path, **changes):
    entry = {"status": "done", "checks": [{"name": "locked", "passed": True}],
             "figures": {"lock_us": 5.285, "gain": 1445}} | changes
    path.write_text(json.dumps(entry) + "\n")
    return path


def test_cold_start_result_known(tmp_path):
    found = model_fit.cold_start_result(result_line(tmp_path / "r.jsonl"))
    assert found["lock_us"] == pytest.approx(5.285)
    assert found["gain"] == 1445


def test_cold_start_result_missing_file_fails(tmp_path):
    with pytest.raises(model_fit.FitError, match="no result"):
        model_fit.cold_start_result(tmp_path / "none.jsonl")


def test_cold_start_result_garbled_fails(tmp_path):
    path = tmp_path / "r.jsonl"
    path.write_text("{not json\n")
    with pytest.raises(model_fit.FitError, match="unreadable"):
        model_fit.cold_start_result(path)


def test_cold_start_result_without_lock_fails(tmp_path):
    path = result_line(tmp_path / "r.jsonl", figures={"fine": 200},
                       checks=[{"name": "locked", "passed": False}])
    with pytest.raises(model_fit.FitError, match="did not lock .locked"):
        model_fit.cold_start_result(path)


def test_cold_start_result_unfinished_fails(tmp_path):
    path = result_line(tmp_path / "r.jsonl", status="timeout", message="ran out of cycles")
    with pytest.raises(model_fit.FitError, match="ran out of cycles"):
        model_fit.cold_start_result(path)


@pytest.mark.parametrize("figures", [{"lock_us": -1.0, "gain": 1445}, {"lock_us": 5.0, "gain": 0},
                                     {"lock_us": "5", "gain": 1445}])
def test_cold_start_result_bad_figures_fail(tmp_path, figures):
    with pytest.raises(model_fit.FitError, match="lock time"):
        model_fit.cold_start_result(result_line(tmp_path / "r.jsonl", figures=figures))


def test_cold_start_on_the_tt_plant(tmp_path):
    found = model_fit.cold_start(tmp_path, ROOT / "tests/cases/plant_tt.toml", (10, 10))
    assert 2.0 < found["lock_us"] < 10.0
    # G = t_inv f / (|K_dco| T_ref) at 5 GHz on the tt tuning curve is about 5.6
    assert 5.0 < found["gain"] / 256 < 6.2


# drift header

def test_shifted_header_moves_supply_and_temperature(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* corner\n.temp 25\n.param vdd=0.7\n")
    moved = model_fit.shifted_header(header, tmp_path / "moved", vdd=0.735, temperature=65)
    text = moved.read_text()
    assert ".param vdd=0.7350" in text and ".temp 65" in text
    assert model_fit.corner_temperature(moved) == 65


def test_shifted_header_without_supply_fails(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* corner\n.temp 25\n")
    with pytest.raises(model_fit.FitError, match="supply 0 times"):
        model_fit.shifted_header(header, tmp_path / "moved", vdd=0.7)


# noise figures

def noise_blocks(**drift):
    return {"dco_noise": {"dco_pn_1mhz_dbc": -92.7, "dco_flicker_corner_hz": 230e3},
            "window": {"window_white_ps": 2.6, "window_flicker_ps": 0.03, "supply_ps_per_mv": 0.75},
            "retiming": {"fdcc_jitter_ps": 0.125}, "drift": {"hz_per_v": 7.97e9, "hz_per_k": -4.8e6} | drift}


def test_noise_inputs_split_device_noise_from_the_supply():
    loop, budget = model_fit.noise_inputs(noise_blocks(), 8e-15)
    assert loop["supply_noise_mv"] == 0.0 and "dco_supply_hz_per_v" not in loop
    assert budget["supply_density_v2_hz"] == 8e-15
    assert budget["dco_supply_hz_per_v"] == 7.97e9
    device = set(loop) - {"supply_noise_mv"}
    assert device == set(budget) - {"supply_density_v2_hz", "dco_supply_hz_per_v"}
    assert all(loop[key] == budget[key] for key in device)

    # a DCO that speeds up with its supply keeps its sign
    assert model_fit.noise_inputs(noise_blocks(hz_per_v=-5.2e9), 8e-15)[1]["dco_supply_hz_per_v"] == -5.2e9


@pytest.mark.parametrize("pushing", [None, 0.0, math.nan, "8 GHz/V", True])
def test_noise_inputs_without_a_pushing_fail(pushing):
    blocks = noise_blocks()
    if pushing is None:
        del blocks["drift"]["hz_per_v"]
    else:
        blocks["drift"]["hz_per_v"] = pushing
    with pytest.raises(model_fit.FitError, match="pushing"):
        model_fit.noise_inputs(blocks, 8e-15)


def test_noise_inputs_with_a_garbled_figure_fail():
    blocks = noise_blocks()
    blocks["window"]["window_white_ps"] = "2.6 ps"
    with pytest.raises(model_fit.FitError, match="window_white_ps"):
        model_fit.noise_inputs(blocks, 8e-15)
    with pytest.raises(model_fit.FitError, match="retiming"):
        model_fit.noise_inputs(noise_blocks() | {"retiming": None}, 8e-15)
    with pytest.raises(model_fit.FitError, match="supply density"):
        model_fit.noise_inputs(noise_blocks(), -1e-15)
