import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF

# Noise figures are stated round values at ss until the noise bench gives measured ones.
ROUND_NOISE = {"dco_pn_1mhz_dbc": -95.0, "dco_flicker_corner_hz": 200e3, "window_white_ps": 2.0,
               "window_flicker_ps": 1.0, "supply_ps_per_mv": 1.5, "supply_density_v2_hz": 8e-15,
               "dco_supply_hz_per_v": 0.0, "fdcc_jitter_ps": 0.2}
SILENT = {key: 0.0 for key in ROUND_NOISE} | {"dco_pn_1mhz_dbc": -400.0}


def loop_at(t_inv=9.459e-12, kdco=-1.3e6, modulus=20, **changes):
    f_out = modulus * F_REF
    loop = {"f_ref": F_REF, "modulus": modulus, "f_out": f_out, "t_inv": t_inv, "kdco_hz": kdco,
            "gain_code": budget.nominal_gain_code(t_inv, f_out, kdco, F_REF), "alpha": 37, "beta": 12,
            "quantiser_gain": 1.0, "fine_step_hz": 2e6, "noise": dict(ROUND_NOISE)}
    return loop | changes


def exact_loop(loop_kp, loop_ki, **changes):
    """G = 8 exactly (t_inv 8 ps, K_dco -1.25 MHz), so the per-cycle gains are alpha / 256 and beta / 4096."""
    loop = loop_at(t_inv=8e-12, kdco=-1.25e6, alpha=loop_kp * 256, beta=loop_ki * 4096)
    assert loop["gain_code"] == 8 * 256
    return loop | changes


# Time-domain loop written from the cycle rules: FINE at rise k + 1 holds the proportional term
# of sample k and the integral of samples up to k - 1, and the FB edge moves by c (FINE held).
# The impulse goes in at cycle 1, because the early part of a FINE change reaches the edge of
# its own cycle, and cycle 0 is the start state.
def impulse_response(loop, into="ref", cycles=6000):
    figures = budget.loop_figures(loop)
    kp = loop["gain_code"] * loop["alpha"] / 2 ** 16
    ki = loop["gain_code"] * loop["beta"] / 2 ** 20
    c = -loop["kdco_hz"] * T_REF / loop["f_out"]
    step = loop["fine_step_hz"] * T_REF / loop["f_out"]
    early = figures["early"]
    ref = np.zeros(cycles)
    dither = np.zeros(cycles + 1)
    if into == "ref":
        ref[1] = 1.0
    else:
        dither[1] = 1.0
    y = np.zeros(cycles + 1)
    fine = np.zeros(cycles + 1)
    errors = np.zeros(cycles)
    for k in range(cycles):
        errors[k] = loop["quantiser_gain"] * (ref[k] - y[k]) / loop["t_inv"]
        fine[k + 1] = kp * errors[k] + ki * errors[:k].sum()
        y[k + 1] = (y[k] + c * ((1 - early) * fine[k] + early * fine[k + 1])
                    + step * ((1 - early) * dither[k] + early * dither[k + 1]))
    return y[1:cycles]


# Linear loop

def test_small_gains_match_textbook_type_two():
    # H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) with wn T = sqrt(Ki), 2 zeta wn T = Kp.
    # f3dB = fn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)): 2.4823 fn at zeta 1, 2.0489 fn at 0.7.
    # Peak at x = (w / wn)^2 = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2): 1.249 dB at zeta 1, 2.12 dB at 0.7.
    wn_t = 0.002
    for zeta in (1.0, 0.7):
        figures = budget.closed_loop_linear(exact_loop(2 * zeta * wn_t, wn_t ** 2))
        fn = wn_t / (2 * math.pi * T_REF)
        width = 1 + 2 * zeta ** 2
        bandwidth = fn * math.sqrt(width + math.sqrt(width ** 2 + 1))
        x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
        peak = 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))
        assert figures["bw_mhz"] * 1e6 == pytest.approx(bandwidth, rel=0.02)
        assert figures["peaking_db"] == pytest.approx(peak, rel=0.03)
    assert bandwidth == pytest.approx(2.0489 * fn, rel=1e-3)


def test_frequency_response_matches_cycle_rules():
    f = np.array([0.3e6, 2e6, 8e6, 30e6, 100e6])
    for early in (0.0, 0.082):
        loop = loop_at(core_delay=65e-12, fb_delay=65e-12 + early * T_REF)
        h = impulse_response(loop)
        spectrum = np.array([np.sum(h * np.exp(-2j * np.pi * value * T_REF * np.arange(h.size))) for value in f])
        assert np.allclose(budget.closed_loop(loop, f), spectrum, rtol=1e-6, atol=1e-9)


def test_plan_gains_give_eight_megahertz():
    figures = budget.closed_loop_linear(loop_at())
    assert 7.6 < figures["bw_mhz"] < 8.6
    assert figures["peaking_db"] < 1.0
    limits = budget.usable_gain_range(loop_at())
    # with the integrator a cycle later the design review, R29, found 0.71 to 1.20
    assert limits["low"] == pytest.approx(0.69, abs=0.01)
    assert limits["high"] == pytest.approx(1.17, abs=0.01)
    assert limits["low_bw_mhz"] == pytest.approx(5.6, abs=0.01)
    assert limits["high_bw_mhz"] == pytest.approx(10.4, abs=0.01)


def test_normalised_gain_is_the_same_at_every_corner():
    corners = {"tt": (7.008e-12, -1.5e6), "ss": (9.459e-12, -1.3e6), "ff": (5.460e-12, -1.8e6)}
    widths = [budget.closed_loop_linear(loop_at(*figures))["bw_mhz"] for figures in corners.values()]
    assert max(widths) / min(widths) < 1.005
    doubled = loop_at(gain_code=2 * loop_at()["gain_code"])
    assert budget.closed_loop_linear(doubled)["bw_mhz"] > 1.5 * widths[1]


def test_quantiser_gain_moves_bandwidth_as_the_design_review_says():
    # mid-code set point, 0.68 and 0.81 of the linear gain: 5.4 to 6.5 MHz in the design review (R29) with the
    # integrator a cycle later, 5.5 to 6.6 MHz with the integrator through the sample before the last
    assert budget.closed_loop_linear(budget.scaled(loop_at(), 0.68))["bw_mhz"] == pytest.approx(5.5, abs=0.1)
    assert budget.closed_loop_linear(budget.scaled(loop_at(), 0.81))["bw_mhz"] == pytest.approx(6.64, abs=0.1)


def test_unstable_loop_raises():
    with pytest.raises(budget.BudgetError, match="unstable"):
        budget.closed_loop_linear(budget.scaled(loop_at(), 12.0))


# Spectrum integration

def test_flat_spectrum_integrates_to_closed_form():
    f = np.geomspace(1e3, 1e9, 50)
    level = np.full(f.size, -110.0)
    expected = math.sqrt(2 * 10 ** -11 * (100e6 - 10e3)) / (2 * math.pi * 5e9) * 1e12
    assert budget.integrate_jitter(f, level, 10e3, 100e6, 5e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.423, abs=0.001)


def test_power_law_spectrum_integrates_to_closed_form():
    # L = L0 (1 MHz / f)^2 integrates to L0 1e12 (1 / f1 - 1 / f2)
    f = np.geomspace(1e3, 1e9, 13)
    level = -100 + 20 * np.log10(1e6 / f)
    area = 1e-10 * 1e12 * (1 / 10e3 - 1 / 100e6)
    expected = math.sqrt(2 * area) / (2 * math.pi * 5e9) * 1e12
    assert budget.integrate_jitter(f, level, 10e3, 100e6, 5e9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("f, level, message", [
    ([1e3, 1e6, np.nan, 1e9], [-100.0] * 4, "NaN"),
    ([1e3, 1e7, 1e6, 1e9], [-100.0] * 4, "increasing"),
    ([], [], "two points"),
    ([1e3, 1e9], [-100.0, np.nan], "NaN"),
    ([1e3, 1e9], [-100.0], "equal"),
    ([1e5, 1e9], [-100.0, -100.0], "outside"),
    ([-1e3, 1e9], [-100.0, -100.0], "positive"),
])
def test_garbled_spectrum_raises(f, level, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.integrate_jitter(f, level, 10e3, 100e6, 5e9)


def test_band_upside_down_raises():
    f = np.geomspace(1e3, 1e9, 5)
    with pytest.raises(budget.BudgetError, match="not below"):
        budget.integrate_jitter(f, np.full(5, -100.0), 100e6, 10e3, 5e9)


# Sources

def test_white_source_matches_time_domain_variance():
    # Over the whole first Nyquist zone a white per-sample jitter s gives s^2 times the sum of h^2.
    loop = loop_at(noise=SILENT | {"window_white_ps": 2.0})
    h = impulse_response(loop)
    result = budget.jitter_budget(loop, f_low=1.0, f_high=0.4999 * F_REF, points=8001)
    assert result["sources"]["window_white"] == pytest.approx(2.0 * math.sqrt(np.sum(h ** 2)), rel=0.01)


def test_fine_dac_dither_matches_time_domain_variance():
    loop = loop_at(noise=SILENT, core_delay=65e-12, fb_delay=393e-12)
    g = impulse_response(loop, into="dither")
    result = budget.jitter_budget(loop, f_low=1.0, f_high=0.4999 * F_REF, points=8001)
    assert result["sources"]["fine_dac"] == pytest.approx(0.5 * math.sqrt(np.sum(g ** 2)) * 1e12, rel=0.01)


def test_free_running_dco_follows_its_corner():
    # With a loop of a few Hz, 1 - H is 1 over the band and L = A (1 / f^2 + fc / f^3), A = L0 1e12 / 1.2.
    loop = loop_at(alpha=1e-4, beta=1e-9, noise=SILENT | {"dco_pn_1mhz_dbc": -95.0, "dco_flicker_corner_hz": 200e3})
    scale = 10 ** -9.5 * 1e12 / (1 + 200e3 / 1e6)
    area = scale * ((1 / 10e3 - 1 / 100e6) + 200e3 / 2 * (1 / 10e3 ** 2 - 1 / 100e6 ** 2))
    expected = math.sqrt(2 * area) / (2 * math.pi * 5e9) * 1e12
    assert budget.jitter_budget(loop)["sources"]["dco"] == pytest.approx(expected, rel=0.005)
    assert expected == pytest.approx(24.2, abs=0.1)


def test_window_flicker_holds_its_band_rms_before_the_loop():
    loop = loop_at(noise=SILENT | {"window_flicker_ps": 1.0})
    f = np.geomspace(*budget.BAND, 801)
    window = budget.source_spectra(loop, f)["window_flicker"] / np.abs(budget.closed_loop(loop, f)) ** 2
    rms = budget.integrate_jitter(f, 10 * np.log10(window), *budget.BAND, loop["f_out"])
    assert rms == pytest.approx(1.0, rel=1e-6)


def test_quantisation_follows_the_quantiser_gain():
    # A quantiser gain of 0.5 halves the loop gain and doubles the input-referred quantisation,
    # exactly as a TDC of twice the stage delay would with the same G.
    reference = loop_at(noise=SILENT | {"fdcc_jitter_ps": 0.0})
    halved = budget.jitter_budget(budget.scaled(reference, 0.5))["sources"]["tdc_quantisation"]
    same_loop = loop_at(t_inv=2 * 9.459e-12, gain_code=reference["gain_code"], noise=reference["noise"])
    assert halved == pytest.approx(budget.jitter_budget(same_loop)["sources"]["tdc_quantisation"], rel=1e-9)


def test_budget_at_ss_with_round_figures():
    result = budget.jitter_budget(loop_at())
    sources = result["sources"]
    assert set(sources) == set(budget.SOURCES)
    assert set(result["supply"]) == set(budget.SUPPLY_SOURCES)
    assert result["total_ps"] == pytest.approx(math.sqrt(sum(value ** 2 for value in sources.values())))
    assert sum(result["shares"].values()) == pytest.approx(1.0)

    # pinned from this model with the round figures above; 2.29 ps was the total when it held the
    # window's supply term at 1 mV rms
    assert result["total_with_supply_ps"] == pytest.approx(2.29, abs=0.03)
    assert result["total_ps"] == pytest.approx(2.23, abs=0.03)
    assert result["supply"]["window_supply"] == pytest.approx(0.48, abs=0.02)
    assert sources["tdc_quantisation"] == pytest.approx(0.86, abs=0.02)
    assert sources["fine_dac"] == pytest.approx(1.70, abs=0.03)
    assert sources["dco"] == pytest.approx(0.44, abs=0.02)
    assert result["total_ps"] < 4.0


# Supply terms

def test_dco_supply_term_worked_by_hand():
    # 1 mV rms white over the REF band (0 to 125 MHz) is S = 1e-6 / 125e6 = 8e-15 V^2/Hz. On a DCO
    # pushed 8 GHz/V it is white FM, S_phi = K^2 S / f^2 = 5.12e5 / f^2 rad^2/Hz. Taking 1 - H as a
    # brick wall at fn = 8.5 MHz / 2.5 = 3.4 MHz, sigma_phi^2 = 5.12e5 / 3.4e6 = 0.151 rad^2, and
    # 0.388 rad / (2 pi 5 GHz) = 12.4 ps. Twice the density or 1.4 times the pushing gives 17.5 ps.
    loop = loop_at(noise=ROUND_NOISE | {"dco_supply_hz_per_v": 8e9})
    assert budget.supply_rms_mv(loop["noise"]["supply_density_v2_hz"], F_REF) == pytest.approx(1.0)
    result = budget.jitter_budget(loop)
    assert result["supply"]["dco_supply"] == pytest.approx(13.0, abs=1.0)
    assert result["total_with_supply_ps"] == pytest.approx(math.hypot(
        result["total_ps"], *result["supply"].values()))

    # the sign of the pushing does not matter
    pulled = budget.jitter_budget(loop_at(noise=ROUND_NOISE | {"dco_supply_hz_per_v": -8e9}))
    assert pulled["supply"]["dco_supply"] == pytest.approx(result["supply"]["dco_supply"], rel=1e-9)

    # the supply terms stay out of the device total
    assert result["total_ps"] == pytest.approx(budget.jitter_budget(loop_at())["total_ps"], rel=1e-12)


def test_both_blocks_share_the_one_density():
    base = ROUND_NOISE | {"dco_supply_hz_per_v": 8e9}
    once = budget.jitter_budget(loop_at(noise=base))["supply"]
    twice = budget.jitter_budget(loop_at(noise=base | {"supply_density_v2_hz": 16e-15}))["supply"]
    for name in budget.SUPPLY_SOURCES:
        assert twice[name] == pytest.approx(math.sqrt(2) * once[name], rel=1e-6)
    silent = budget.jitter_budget(loop_at(noise=base | {"supply_density_v2_hz": 0.0}))["supply"]
    assert max(silent.values()) < 1e-100


def test_density_reaching_the_limit_and_the_goal():
    result = budget.jitter_budget(loop_at(noise=ROUND_NOISE | {"dco_supply_hz_per_v": 8e9}))
    reaching = result["density_reaching"]
    assert reaching[budget.JITTER_GOAL_PS] < reaching[budget.JITTER_LIMIT_PS] < 8e-15
    for limit, density in reaching.items():
        again = budget.jitter_budget(loop_at(noise=ROUND_NOISE | {"dco_supply_hz_per_v": 8e9,
                                                                  "supply_density_v2_hz": density}))
        assert again["total_with_supply_ps"] == pytest.approx(limit, rel=1e-6)

    # the same from a stated density of zero, and none left when the device noise alone is over
    quiet = budget.jitter_budget(loop_at(noise=ROUND_NOISE | {"dco_supply_hz_per_v": 8e9,
                                                              "supply_density_v2_hz": 0.0}))
    assert quiet["density_reaching"][5.0] == pytest.approx(reaching[5.0], rel=1e-6)
    loud = budget.jitter_budget(loop_at(noise=ROUND_NOISE | {"dco_supply_hz_per_v": 8e9, "dco_pn_1mhz_dbc": -70.0}))
    assert loud["total_ps"] > 5 and loud["density_reaching"][5.0] == 0.0


@pytest.mark.parametrize("change, message", [
    ({"noise": {key: value for key, value in ROUND_NOISE.items() if key != "window_white_ps"}},
     "window_white_ps is missing"),
    ({"noise": ROUND_NOISE | {"supply_density_v2_hz": -8e-15}}, "supply_density_v2_hz .* negative"),
    ({"noise": {key: value for key, value in ROUND_NOISE.items() if key != "supply_density_v2_hz"}},
     "supply_density_v2_hz is missing"),
    ({"noise": {key: value for key, value in ROUND_NOISE.items() if key != "dco_supply_hz_per_v"}},
     "dco_supply_hz_per_v is missing"),
    ({"noise": ROUND_NOISE | {"dco_supply_hz_per_v": "8 GHz/V"}}, "dco_supply_hz_per_v .* not a number"),
    ({"noise": ROUND_NOISE | {"dco_supply_hz_per_v": float("inf")}}, "dco_supply_hz_per_v .* not finite"),
    ({"noise": ROUND_NOISE | {"dco_supply_hz_per_v": True}}, "dco_supply_hz_per_v .* not a number"),
    ({"noise": ROUND_NOISE | {"dco_pn_1mhz_dbc": 95.0}}, "dco_pn_1mhz_dbc .* negative"),
    ({"noise": ROUND_NOISE | {"fdcc_jitter_ps": float("nan")}}, "not finite"),
    ({"noise": ROUND_NOISE | {"window_flicker_ps": "1 ps"}}, "not a number"),
    ({"kdco_hz": 1.3e6}, "kdco_hz .* negative"),
    ({"f_out": 4.75e9}, "modulus x f_ref"),
    ({"t_inv": 0.0}, "t_inv .* positive"),
    ({"core_delay": 65e-12}, "without fb_delay"),
    ({"noise": None}, "not a dict"),
])
def test_garbled_loop_raises(change, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.jitter_budget(loop_at() | change)


def test_missing_loop_figure_raises():
    loop = loop_at()
    del loop["fine_step_hz"]
    with pytest.raises(budget.BudgetError, match="fine_step_hz is missing"):
        budget.jitter_budget(loop)
    del loop["noise"]
    with pytest.raises(budget.BudgetError, match="noise is missing"):
        budget.jitter_budget(loop | {"fine_step_hz": 2e6})


# Plot

def test_plot_is_small_and_names_its_run(tmp_path):
    path = tmp_path / "sources.png"
    title = budget.plot_sources(budget.jitter_budget(loop_at()), path, "model ss round figures")
    assert title.startswith("model ss round figures:") and "model estimate" in title
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (600, 400)
    assert len(data) < 60_000


def test_plot_of_garbled_result_raises(tmp_path):
    result = budget.jitter_budget(loop_at())
    with pytest.raises(budget.BudgetError, match="no psd"):
        budget.plot_sources({key: value for key, value in result.items() if key != "psd"}, tmp_path / "a.png", "run")
    with pytest.raises(budget.BudgetError, match="run name"):
        budget.plot_sources(result, tmp_path / "b.png", " ")
    broken = result | {"psd": result["psd"] | {"dco": result["psd"]["dco"][:-1]}}
    with pytest.raises(budget.BudgetError, match="dco spectrum"):
        budget.plot_sources(broken, tmp_path / "c.png", "run")
