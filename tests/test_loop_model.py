import dataclasses
import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")


def load_model(path, name):
    # The benches have a loop module of their own, so the model is loaded under another name.
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load_model(ROOT / "model" / "loop.py", "loop_model")


def case(corner):
    return model.load_case(CASES / f"loop_{corner}.toml")


def plant(corner="tt", **changes):
    values = case(corner)
    values.update(changes)
    return model.plant_from(values)


def linear_plant(bandwidth_hz, damping=1.0, gain=1.0):
    """The tt plant with the textbook type-II gains for a bandwidth and damping, scaled by gain."""
    base = plant()
    natural = 2 * math.pi * bandwidth_hz / math.sqrt(1 + 2 * damping**2 + math.sqrt((1 + 2 * damping**2) ** 2 + 1))
    integral = (natural * base.period) ** 2
    proportional = 2 * damping * math.sqrt(integral)
    exact = base.t_inv * base.f_out / (-base.kdco * base.period)
    return dataclasses.replace(base, alpha=gain * proportional * 256, beta=gain * integral * 4096,
                               gain_code=exact * 256)


# plant figures

def test_case_files_load_at_every_corner():
    for corner in CORNERS:
        loaded = plant(corner)
        assert loaded.modulus == 20 and loaded.kdco < 0 and loaded.offset < 0
        assert loaded.table[math.floor(loaded.lock_code)] - loaded.table[math.floor(loaded.lock_code) + 1] == pytest.approx(2e6)


@pytest.mark.parametrize("key", ["f_ref", "modulus", "t_inv", "offset", "table", "kdco", "lock_code", "gain_code",
                                 "alpha", "beta", "alpha_shift", "beta_shift", "core_delay", "noise"])
def test_missing_figure_is_named(key):
    values = case("tt")
    del values[key]
    with pytest.raises(model.ModelError, match=key):
        model.plant_from(values)


@pytest.mark.parametrize("key, value, words", [
    ("kdco", 1.56e6, "kdco"), ("offset", 4.67e-10, "offset"), ("t_inv", float("nan"), "t_inv"),
    ("gain_code", 14.5, "gain_code"), ("alpha", 300, "alpha"), ("modulus", "20", "modulus"),
    ("lock_code", 200.0, "lock_code"), ("core_delay", 0.4e-9, "core_delay"),
])
def test_garbled_figure_is_named(key, value, words):
    with pytest.raises(model.ModelError, match=words):
        plant(**{key: value})


def test_garbled_noise_and_table_raise():
    values = case("tt")
    del values["noise"]["fdcc_jitter_ps"]
    with pytest.raises(model.ModelError, match="fdcc_jitter_ps"):
        model.plant_from(values)
    values = case("tt")
    values["noise"]["dco_pn_1mhz_dbc"] = 95.0
    with pytest.raises(model.ModelError, match="dco_pn_1mhz_dbc"):
        model.plant_from(values)
    values = case("tt")
    values["noise"]["window_white_ps"] = -2.0
    with pytest.raises(model.ModelError, match="window_white_ps"):
        model.plant_from(values)
    values = case("tt")
    code = str(math.floor(values["lock_code"]) + 3)
    values["table"][code] = values["table"][str(int(code) - 1)] + 1e5
    with pytest.raises(model.ModelError, match="does not slow down"):
        model.plant_from(values)
    values = case("tt")
    del values["table"][code]
    with pytest.raises(model.ModelError, match="adjacent"):
        model.plant_from(values)
    with pytest.raises(model.ModelError, match="no loop case"):
        model.load_case(CASES / "loop_nokit.toml")


# loop filter, bit for bit

def test_lfsr_first_outputs_from_seed():
    assert model.lfsr_step(0xACE1) == 0x59C3
    state = 0xACE1
    for _ in range(8):
        state = model.lfsr_step(state)
    assert state == 0xE1E4 == model.LFSR_NEXT[0xACE1]
    # worked by hand: the low byte of each REF cycle
    assert [model.LFSR_NEXT[0xACE1] & 0xFF, model.LFSR_NEXT[0xE1E4] & 0xFF, model.LFSR_NEXT[0xE455] & 0xFF] == [0xE4, 0x55, 0xDD]


def test_filter_cycles_worked_by_hand():
    # G = 1.0 (256), alpha 37, beta 12: KP = 9472, KI = 3072
    state = model.FilterState(base=256, kp=9472, ki=3072)
    assert state.accumulator == 256 << 21
    # e = 11: 11 * 9472 * 16 / 2^21 = 0.795 codes, floor 0; A takes the dither 228 << 13
    assert model.filter_update(state, 30) == 256
    assert (state.integral, state.accumulator, state.error) == (0, (256 << 21) + (228 << 13), 11)
    # the integral takes the previous error in the same update: 0.795 + 0.891 + 0.016 = 1.702, floor 1
    assert model.filter_update(state, 30) == 257
    assert (state.integral, state.accumulator) == (11 * 3072, 11 * 3072 + (256 << 21) + (85 << 13))
    # e = -9: (-1363968 + 33792 + (85 << 13) + 33792) / 2^21 = -0.286, floor -1
    assert model.filter_update(state, 20) == 255
    assert state.integral == 2 * 11 * 3072


def test_filter_clip_and_windup_hold_worked_by_hand():
    state = model.FilterState(base=510, kp=9472, ki=3072)
    # e = 47: 3.40 codes, raw 513 clipped to 511
    assert model.filter_update(state, 48) == 511 and state.sat_high
    # raw 514 clipped; the last update clipped high with e_reg > 0, so I holds
    assert model.filter_update(state, 48) == 511 and state.integral == 0
    # e = -29: (-4395008 + (85 << 13)) / 2^21 = -1.76, floor -2, raw 508; still held from the clip before
    assert model.filter_update(state, 10) == 508 and not state.sat_high and state.integral == 0
    # no clip behind it now, so I takes e_reg = -29: (-4395008 - 89088 + (221 << 13)) / 2^21 = -1.27, floor -2
    assert model.filter_update(state, 10) == 508 and state.integral == -29 * 3072


def test_filter_clip_low_holds_negative_errors():
    state = model.FilterState(base=1, kp=9472, ki=3072)
    assert model.filter_update(state, 0) == 0 and state.sat_low
    model.filter_update(state, 0)
    assert state.integral == 0
    # a positive error leaves the rail and the integral runs again a cycle later
    model.filter_update(state, 48)
    model.filter_update(state, 48)
    assert state.integral == 47 * 3072


def test_lock_detector_counts_tolerance_and_losses():
    detector = model.DetectorState(lock_count=4, half_period=14)
    assert [model.detector_update(detector, count, 256) for count in (28, 20, 24, 27)] == [False] * 3 + [True]
    # the window runs from code 20 to 29, symmetric about the code edge
    assert model.detector_update(detector, 29, 256) and detector.count == 5
    # held through an ordinary error, which clears the count
    assert model.detector_update(detector, 30, 256) and detector.count == 0
    assert model.detector_update(detector, 19, 256) and detector.count == 0
    # FINE within 1/16 of a rail drops lock
    assert not model.detector_update(detector, 24, 31)
    detector = model.DetectorState(lock_count=2, half_period=14)
    assert not model.detector_update(detector, 25, 256)
    assert model.detector_update(detector, 23, 256)
    # a jump of more than half a DCO period drops lock, in either direction
    assert not model.detector_update(detector, 38, 256)
    detector = model.DetectorState(lock_count=1, half_period=14)
    model.detector_update(detector, 39, 256)
    assert not model.detector_update(detector, 24, 256)
    assert model.detector_update(detector, 24, 256)


# TDC and DCO

def test_tdc_count_at_the_set_point_edge():
    # FB edge half a stage earlier than the set point: 25.5 stages, 25 ones
    loaded = plant()
    counts = [model.simulate(loaded, 1, phase * loaded.t_inv, None, noise=False)["p"][0]
              for phase in (-0.5, 0.5, -40.0, 30.0)]
    assert counts == [25, 24, 48, 0]
    assert [model.tdc_count(x) for x in (25.0, 25.000001, 0.2, 60.0)] == [24, 25, 0, 48]


def test_held_code_walks_fb_by_the_period_error():
    loaded = plant()
    fine = round(loaded.lock_code) + 5
    run = model.simulate(loaded, 6, 0.0, fine, noise=False, warmup=6)
    walk = loaded.modulus / loaded.table[fine] - loaded.period
    assert walk > 0
    assert numpy.diff(run["phase_s"]) == pytest.approx([walk] * 5, rel=1e-6)


def test_fb_period_runs_partly_on_the_new_code():
    loaded = plant()
    old = round(loaded.lock_code) + 10
    run = model.simulate(loaded, 3, 0.0, old, noise=False, warmup=1)
    new = int(run["fine"][1])
    assert new != old
    f_old, f_new = loaded.table[old], loaded.table[new]
    first = loaded.set_delay + loaded.modulus / f_old - loaded.period
    on_old = loaded.period + loaded.core_delay - first
    second = loaded.core_delay + (loaded.modulus - on_old * f_old) / f_new
    assert run["phase_s"][2] == pytest.approx(second - loaded.set_delay, abs=1e-16)


# noise sources

def test_white_noise_level():
    rng = numpy.random.default_rng(3)
    sequence = model.coloured_noise(rng, 65536, 250e6, white=2e-24 * 4e-9)
    assert numpy.var(sequence) == pytest.approx(1e-24, rel=0.05)


def test_dco_phase_increment_matches_phase_noise():
    loaded = plant(noise={**case("tt")["noise"], "dco_pn_1mhz_dbc": -90.0, "dco_flicker_corner_hz": 0.0,
                          "window_white_ps": 0.0, "window_flicker_ps": 0.0, "supply_noise_mv": 0.0,
                          "fdcc_jitter_ps": 0.0})
    dco, window, fdcc = model.noise_sequences(loaded, 65536, 5)
    # white FM: L1 (1 MHz)^2 T cycles squared a REF period, 1e-9 * 1e12 * 4e-9 = 4e-6
    assert numpy.var(dco) == pytest.approx(4e-6, rel=0.05)
    assert not window.any() and not fdcc.any()


# idle tone

def sine_phase(cycles, f_out, lines, noise_rad=0.0, seed=7):
    """FB phase (s) of sines given as (peak radians, cycles per REF cycle), with white phase noise."""
    index = numpy.arange(cycles)
    radians = sum(peak * numpy.sin(2 * math.pi * rate * index + 0.3) for peak, rate in lines)
    radians = radians + noise_rad * numpy.random.default_rng(seed).standard_normal(cycles)
    return radians / (2 * math.pi * f_out)


def test_tone_reads_a_known_sine():
    beta = 0.02
    found = model.tone(sine_phase(4096, 5e9, [(beta, 0.0313)]), 250e6, 5e9)
    assert found["tone_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.3)
    assert found["tone_mhz"] == pytest.approx(0.0313 * 250, abs=0.05)


def test_tone_picks_the_larger_in_either_order():
    for first, second in ((0.02, 0.005), (0.005, 0.02)):
        found = model.tone(sine_phase(4096, 5e9, [(first, 0.02), (second, 0.2)]), 250e6, 5e9)
        assert found["tone_dbc"] == pytest.approx(-40.0, abs=0.3)
        assert found["tone_mhz"] == pytest.approx(5.0 if first > second else 50.0, abs=0.1)


# White phase noise of sigma rad gives sigma^2 ENBW / N a bin with the Hann window (ENBW 1.5 bins), and
# a line must stand 15 dB over the median, ln 2 of that mean, so 13.2 dB over the mean. The floor is
# the worst over about 2000 local medians, which adds 2 to 3 dB. At sigma 0.074 rad the mean is
# -57.3 dBc a bin at 4096 cycles and 9 dB lower at 32768.
def test_tone_in_noise_reads_the_same_at_two_record_lengths():
    readings = []
    for cycles in (4096, 32768):
        found = model.tone(sine_phase(cycles, 5e9, [(0.02, 0.0313)], noise_rad=0.074), 250e6, 5e9)
        readings.append(found["tone_dbc"])
        assert found["floor_dbc"] == pytest.approx(10 * math.log10(0.074**2 * 1.5 / cycles) + 15.6, abs=1.5)
    # a reading set by the record would move 9 dB between the two
    assert readings[0] == pytest.approx(-40.0, abs=0.5)
    assert readings[1] == pytest.approx(readings[0], abs=0.5)


def test_noise_alone_reads_no_tone():
    for cycles, under in ((4096, 5), (65536, 15)):
        found = model.tone(sine_phase(cycles, 5e9, [], noise_rad=0.074), 250e6, 5e9)
        assert found["tone_dbc"] == -math.inf and found["tone_mhz"] is None
        assert found["floor_dbc"] < model.TONE_LIMIT_DBC - under
        # the largest line of the same record, the old reading, is noise that falls with the record
        assert found["line_dbc"] < found["floor_dbc"]


def test_loud_noise_cannot_clear_the_limit():
    # 0.3 rad a sample puts the floor at -32 dBc at 4096 cycles, so the record cannot show a -35 dBc
    # tone and idle_tone reads the floor
    found = model.tone(sine_phase(4096, 5e9, [], noise_rad=0.3), 250e6, 5e9)
    assert found["tone_dbc"] == -math.inf
    assert found["floor_dbc"] > model.TONE_LIMIT_DBC


def test_tone_at_the_band_edges():
    cycles = 32768
    low = model.tone(sine_phase(cycles, 5e9, [(0.02, 0.25e6 / 250e6)], noise_rad=0.01), 250e6, 5e9)
    assert low["tone_dbc"] == pytest.approx(-40.0, abs=0.3)
    assert low["tone_mhz"] == pytest.approx(0.25, abs=0.01)
    high = model.tone(sine_phase(cycles, 5e9, [(0.02, 0.49)], noise_rad=0.01), 250e6, 5e9)
    assert high["tone_dbc"] == pytest.approx(-40.0, abs=0.3)
    assert high["tone_mhz"] == pytest.approx(122.5, abs=0.01)

    # below the band a line is wander, not a tone
    below = model.tone(sine_phase(cycles, 5e9, [(0.02, 0.1e6 / 250e6)], noise_rad=0.01), 250e6, 5e9)
    assert below["tone_dbc"] == -math.inf

    # A line at f_ref / 2 and its mirror add, so it reads up to 6 dB high and never low.
    alternating = 0.02 * (-1.0) ** numpy.arange(cycles) / (2 * math.pi * 5e9)
    nyquist = model.tone(alternating, 250e6, 5e9)
    assert -40.1 < nyquist["tone_dbc"] < -33.9
    assert nyquist["tone_mhz"] == pytest.approx(125.0, abs=0.01)


def test_tone_garbled_record_raises():
    for record in ([0.0] * 10, [0.0] * 100 + [float("nan")], numpy.zeros((2, 4096)), ["x"] * 4096):
        with pytest.raises((model.ModelError, ValueError)):
            model.tone(record, 250e6, 5e9)
    for f_ref, f_out in ((0.0, 5e9), (250e6, float("nan")), (250e6, -5e9)):
        with pytest.raises(model.ModelError):
            model.tone(numpy.zeros(4096), f_ref, f_out)
    # too few bins above the band's low edge for the neighbours
    with pytest.raises(model.ModelError, match="too few bins"):
        model.tone(numpy.zeros(4096), 250e6, 5e9, band_low_hz=124e6)


@pytest.mark.parametrize("corner", CORNERS)
def test_product_idle_tone_meets_spur_row(corner):
    loaded = plant(corner)
    for noise in (False, True):
        result = model.idle_tone(loaded, noise=noise)
        assert result["tone_dbc"] <= model.TONE_LIMIT_DBC, (corner, noise, result["tone_dbc"])
        # the record resolves a tone well under the limit
        assert result["floor_dbc"] <= model.TONE_LIMIT_DBC - 5, (corner, noise, result["floor_dbc"])
        assert result["tone_dbc"] >= result["floor_dbc"]
        assert 0 < result["excursion_ps"] < 30


# The design review (R18, R28) finds that each of these fails the spur row at every corner. The
# corner named is where the model shows it.
@pytest.mark.parametrize("name, corner", [("dead_zone", "tt"), ("dead_zone", "ss"), ("dead_zone", "ff"),
                                          ("edge_only", "tt"), ("edge_only", "ff"), ("dither_only", "ss")])
def test_patched_filter_misses_spur_row(tmp_path, name, corner):
    patch_file = CASES / f"model_{name}.patch"
    assert patch_file.read_text().startswith("Deliberate test bug")
    (tmp_path / "model").mkdir()
    shutil.copy(ROOT / "model" / "loop.py", tmp_path / "model" / "loop.py")
    applied = subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch_file)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    patched = load_model(tmp_path / "model" / "loop.py", f"loop_model_{name}")
    result = patched.idle_tone(patched.plant_from(case(corner)), noise=False)
    assert result["tone_dbc"] > model.TONE_LIMIT_DBC


def test_idle_tone_needs_a_long_record():
    with pytest.raises(model.ModelError):
        model.idle_tone(plant(), cycles=1000)


# closed loop

def test_linear_loop_gives_textbook_bandwidth_and_peaking():
    # damping 1: |H|^2 = (1 + 4x) / ((1 - x)^2 + 4x), x = (f / f_n)^2, peaks at x = 1/2 at 4/3 (1.249 dB)
    loaded = linear_plant(0.5e6)
    sweep = model.sweep_frequencies(loaded.f_ref, 0.03e6, 3e6, 24, least_cycles=256, least_periods=1)
    result = model.closed_loop(loaded, amplitude_codes=(1.0,), noise=False, frequencies=sweep, settle_cycles=4000,
                               linear=True)
    assert result["bw_mhz"][0] == pytest.approx(0.5, rel=0.03)
    assert result["peaking_db"][0] == pytest.approx(10 * math.log10(4 / 3), rel=0.05)
    assert model.linear_figures(loaded, 1.0) == pytest.approx((0.5, 1.249), rel=0.03)


def test_tracking_pair_bandwidth_and_gain_range():
    loaded = plant()
    bandwidth, peaking = model.linear_figures(loaded, 1.0)
    assert bandwidth == pytest.approx(8.36, abs=0.1) and peaking == pytest.approx(0.92, abs=0.05)
    assert model.gain_for_bandwidth(loaded, 5.6) == pytest.approx(0.70, abs=0.01)
    assert model.gain_for_bandwidth(loaded, 10.4) == pytest.approx(1.19, abs=0.01)
    scaled = model.scaled_for_bandwidth(loaded, 5.6)
    assert model.linear_figures(scaled)[0] == pytest.approx(5.6, rel=0.01)


def test_product_closed_loop_with_noise_is_inside_rows():
    result = model.closed_loop(plant(), amplitude_codes=(3.0,), least_cycles=2048)
    assert model.BANDWIDTH_LOW_MHZ < result["bw_mhz"][0] < model.BANDWIDTH_HIGH_MHZ
    assert result["peaking_db"][0] < model.PEAKING_LIMIT_DB
    assert result["gain_scale"][0] == pytest.approx(1.0, abs=0.3)


def test_response_without_a_crossing_raises():
    with pytest.raises(model.ModelError, match="-3 dB"):
        model.response_figures([1e6, 2e6, 3e6], [1.0, 0.95, 0.9])


# settling, sign and drift

@pytest.mark.parametrize("corner", CORNERS)
def test_bench_start_settles_and_locks(corner):
    values = case(corner)
    loaded = model.plant_from(values)
    phase, offset = model.bench_start(loaded, values["start_sign"])
    result = model.settle(loaded, phase, offset)
    assert abs(result["errors"][0]) >= 12
    # the first sample is lost to the reset synchroniser and the second meets gain registers still at zero
    assert result["fine"][:2] == [result["start_fine"]] * 2 != result["fine"][2:4]
    assert result["locked"] and result["asserted"] <= model.BENCH_CYCLES


def test_swapped_kdco_sign_fails_to_lock():
    loaded = plant()
    centre = loaded.table[math.floor(loaded.lock_code)]
    mirrored = {code: 2 * centre - hz for code, hz in loaded.table.items()}
    swapped = dataclasses.replace(loaded, table=mirrored, kdco=-loaded.kdco)
    run = model.simulate(swapped, 400, 0.0, None, noise=False)
    assert run["lock_cycle"] is None
    # the error runs to the end of the TDC and FINE walks away from the lock code
    assert run["p"][-1] == 48 and run["fine"][-1] - loaded.lock_code > 100
    assert model.simulate(loaded, 400, 0.0, None, noise=False)["lock_cycle"] is not None


def test_drift_moves_fine_by_the_frequency_shift():
    loaded = plant()
    # 1 GHz a volt: 35 MHz at +-35 mV, about 22 codes of 1.56 MHz either way
    result = model.drift(loaded, 1e9, 0.0, ramp_cycles=4000, noise=False)
    centre = loaded.lock_code
    assert result["fine_max"] - centre == pytest.approx(35e6 / -loaded.kdco, abs=2.5)
    assert centre - result["fine_min"] == pytest.approx(35e6 / -loaded.kdco, abs=2.5)
    assert result["locked"]
    assert result["margin_codes"] == min(result["fine_min"] - 32, 479 - result["fine_max"])
    # a DCO that speeds up with temperature pushes FINE up when hot
    hot = model.drift(loaded, 0.0, 1e6, temperatures=(125,), ramp_cycles=4000, noise=False)
    assert hot["fine_max"] - centre == pytest.approx(100e6 / -loaded.kdco, abs=2.5)
    with pytest.raises(model.ModelError, match="hz_per_v"):
        model.drift(loaded, float("nan"), 0.0)


# agreement

def test_agree_pct_known_answers():
    assert model.agree_pct([4, 2, 1, 0], [4, 2, 1, 0]) == 0.0
    # one cycle of four off by the whole step: sqrt(1/4) = 50 %
    assert model.agree_pct([1, 0, 0, 0], [1, 1, 0, 0]) == pytest.approx(50.0)
    assert model.agree_pct([0, 0, 0, 0], [-2, -1, 0, 0], step=4) == pytest.approx(100 * math.sqrt(5 / 4) / 4)
    with pytest.raises(model.ModelError):
        model.agree_pct([1, 2], [1, 2, 3])
    with pytest.raises(model.ModelError):
        model.agree_pct([1, float("nan")], [1, 2])
    with pytest.raises(model.ModelError):
        model.agree_pct([0, 1], [0, 1])


def test_agree_pct_of_twice_the_gain():
    # Textbook error responses to a phase step, damping 1 and natural frequency w: e = (1 - w t) exp(-w t).
    # Twice the gain gives w' = sqrt(2) w and damping sqrt(2), so
    # e' = exp(-2 w t) (cosh(r w t) - r sinh(r w t)) with r = sqrt(2).
    bandwidth = 0.5e6
    nominal, doubled = linear_plant(bandwidth), linear_plant(bandwidth, gain=2.0)
    natural = 2 * math.pi * bandwidth / math.sqrt(3 + math.sqrt(10)) * nominal.period
    cycles = 1500
    k = numpy.arange(cycles)
    textbook = (1 - natural * k) * numpy.exp(-natural * k)
    root = math.sqrt(2)
    textbook_doubled = numpy.exp(-2 * natural * k) * (numpy.cosh(root * natural * k) - root * numpy.sinh(root * natural * k))
    expected = 100 * math.sqrt(numpy.mean((textbook - textbook_doubled) ** 2))

    step = 10 * nominal.t_inv
    modulation = numpy.full(cycles + 1, -step)
    responses = [model.simulate(loop, cycles, step, None, noise=False, modulation=modulation, linear=True)["phase_s"]
                 for loop in (nominal, doubled)]
    assert model.agree_pct(responses[0], responses[1], step) == pytest.approx(expected, rel=0.05)
