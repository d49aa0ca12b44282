import itertools
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench_figures  # noqa: E402
import plant  # noqa: E402
from fdcc_dac import code  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def parameters(**changes):
    """Every band 5 GHz at FINE 0 and 4 GHz at FINE 511; a phase of 10 cycles at 5 GHz takes 100 to 110 units."""
    values = dict(corner="test", dco=plant.Dco([5.0] * plant.BANDS, [4.0] * plant.BANDS),
                  charge=plant.PhaseFit.through([(10, 5e9, 100.0), (9, 5e9, 110.0)]),
                  discharge=plant.PhaseFit.through([(10, 5e9, 100.0), (9, 5e9, 110.0)]),
                  rise_delay=20e-12, fall_delay=30e-12, iref=1.0, c1=1.0, stage_delay=10e-12, offset=-100e-12)
    return plant.Parameters(**(values | changes))


def running(model, time=0.0, **controls):
    model.apply(time, **({"dco_en": 1, "band": 3, "fine": 0, "fdcc_rst": 0, "ichg": code(105, 16),
                          "idis": code(105, 16)} | controls))
    return model


def events(model, until):
    fired = []
    while True:
        time, kind = model.next_event()
        if time > until:
            return fired
        model.fire(time, kind)
        fired.append((time, kind))


# DCO

def test_dco_frequency_at_both_ends_and_between():
    dco = parameters().dco
    assert dco.frequency(7, 0) == pytest.approx(5e9)
    assert dco.frequency(7, 511) == pytest.approx(4e9)
    # the period is linear in FINE: 225 ps half way
    assert dco.frequency(7, 255.5) == pytest.approx(1 / 225e-12)
    assert dco.gain(7, 0) == pytest.approx(-(5e9**2) * 50e-12 / 511)


def test_dco_phase_after_known_time_with_a_code_change():
    oscillator = plant.Oscillator(parameters().dco)
    oscillator.set(0.0, 1, 0, 0)
    assert oscillator.phase(1e-9) == pytest.approx(0.5 + 5)
    oscillator.set(1e-9, 1, 0, 511)
    assert oscillator.phase(2e-9) == pytest.approx(5.5 + 4)
    assert oscillator.time_of(10) == pytest.approx(2e-9 + 125e-12)
    assert oscillator.phase(0.5e-9) == pytest.approx(3.0)


def test_stopped_dco_holds_ckl_low():
    oscillator = plant.Oscillator(parameters().dco)
    oscillator.set(0.0, 1, 0, 0)
    oscillator.set(0.31e-9, 0, 0, 0)
    assert oscillator.level(0.5e-9) == 0 and oscillator.level(5e-9) == 0
    assert math.isinf(oscillator.time_of(100))
    assert oscillator.level(0.15e-9) == 1


# FDCC

def test_fdcc_window_edges():
    fit = plant.PhaseFit.through([(10, 5e9, 100.0), (9, 5e9, 110.0)])
    assert [fit.cycles(current, 5e9) for current in (99.9, 100.1, 109.9, 110.1)] == [11, 10, 10, 9]
    # half the clock gives packets twice as large
    assert fit.cycles(50.1, 2.5e9) == 10 and fit.cycles(49.9, 2.5e9) == 11
    assert fit.window(10, 5e9) == pytest.approx((100.0, 110.0))
    assert fit.cycles(0.0, 5e9) is None


def test_fit_through_two_splits():
    fit = plant.PhaseFit.through([(10, 5e9, 100.0), (7, 3.5e9, 100.0)])
    assert fit.units_ghz == pytest.approx(200.0) and fit.offset == pytest.approx(0.0)
    with pytest.raises(plant.PlantError):
        plant.PhaseFit.through([(10, 5e9, 100.0), (7, 5e9, 100.0)])


def test_fb_rises_after_the_charge_phase_and_falls_after_the_discharge():
    model = running(plant.Plant(parameters()), idis=code(80, 16))
    assert (model.phase_cycles("charge"), model.phase_cycles("discharge")) == (10, 13)
    # released at phase 0.5, so the charge phase starts on edge 1 and edge n comes at n - 0.5 periods
    fired = [entry for entry in events(model, 5e-9) if entry[1] == "fb"]
    assert fired[0][0] == pytest.approx(10.5 * 200e-12 + 20e-12)
    assert fired[1][0] == pytest.approx(23.5 * 200e-12 + 30e-12)
    assert [level for _, level in model.fb_edges[1:3]] == [1, 0]


def test_fdcc_reset_holds_fb_low_and_restarts_a_charge_phase():
    model = running(plant.Plant(parameters()))
    events(model, 2.3e-9)
    assert model.fb == 1
    model.apply(2.3e-9, fdcc_rst=1)
    assert model.fb == 0 and model.next_event()[1] is None
    model.apply(3.05e-9, fdcc_rst=0)
    time, kind = model.next_event()
    assert kind == "fb" and time == pytest.approx((16 + 10 - 0.5) * 200e-12 + 20e-12)


def test_counts_saturate_at_15():
    # 60 units at 5 GHz give a charge phase of 18 cycles
    model = running(plant.Plant(parameters()), ichg=code(60, 16), cnt_en=1)
    assert model.phase_cycles("charge") == 18
    events(model, 8e-9)
    assert model.i_count == 15
    assert model.k_count == 10


def test_count_is_short_when_enabled_inside_a_phase():
    model = running(plant.Plant(parameters()))
    model.apply(1.01e-9, cnt_en=1)
    events(model, 2.8e-9)
    assert model.i_count == 5
    events(model, 8e-9)
    assert model.i_count == 10


def test_no_fb_without_iref():
    model = running(plant.Plant(parameters(iref=0.0)), cnt_en=1)
    assert events(model, 50e-9) == []
    assert (model.fb, model.i_count, model.k_count) == (0, 0, 0)


def test_miscount_cuts_one_phase_by_a_cycle():
    model = running(plant.Plant(parameters()))
    events(model, 1e-9)
    model.miscount()
    events(model, 12e-9)
    lengths = [cycles for _, cycles, _ in model.phases]
    assert lengths[:4] == [10, 9, 10, 10]


# TDC

def test_tdc_word_for_a_known_fb_age():
    model = plant.Plant(parameters())
    model._fb(1e-9, 1)
    word = model.tdc_word(1.2e-9)
    # the word reaches back 100 ps less the offset, so 300 ps of FB at 10 ps a stage
    assert sum(word) == 30 and word[:30] == [1] * 30


def test_tdc_word_for_a_falling_edge_is_inverted():
    model = plant.Plant(parameters())
    model._fb(0.1e-9, 1)
    model._fb(1e-9, 0)
    word = model.tdc_word(1.2e-9)
    assert word[:30] == [0] * 30 and word[30:] == [1] * 18


def test_tdc_snapshot_of_ckl():
    model = running(plant.Plant(parameters(offset=0.0)), tdc_sel=1)
    # the phase is 0.5 at 0 s and CKL rises at 100 ps, 300 ps, ... with 200 ps periods
    word = model.tdc_word(1.0e-9)
    expected = [int(((1.0e-9 - (j + 1) * 10e-12) / 200e-12 + 0.5) % 1.0 < 0.5) for j in range(plant.STAGES)]
    assert word == expected
    runs = [len(list(group)) for _, group in itertools.groupby(word)]
    assert runs[1:-1] == [10, 10, 10]


# prescaler

@pytest.mark.parametrize("div8, ratio", [(0, 4), (1, 8)])
def test_prescaler_ratio(div8, ratio):
    model = running(plant.Plant(parameters()), fdcc_rst=1, prescale_en=1, div8=div8)
    rises = [time for time, kind in events(model, 80 * 200e-12 - 1e-15) if kind == "prescaler"]
    highs = len(rises[::2])
    assert highs == 80 // ratio
    assert rises[2] - rises[0] == pytest.approx(ratio * 200e-12)


def test_prescaler_silent_when_off():
    model = running(plant.Plant(parameters()), fdcc_rst=1, prescale_en=0)
    assert events(model, 20e-9) == []
    assert model.prescaled == 0


# parameter files

@pytest.mark.parametrize("corner", CORNERS)
def test_corner_files_load(corner):
    parameters = plant.load(ROOT / f"tests/cases/plant_{corner}.toml")
    assert parameters.corner == corner
    assert 1.5e9 < parameters.dco.frequency(0, 511) < parameters.dco.frequency(31, 0) < 12e9


def test_corner_file_known_values():
    parameters = plant.load(ROOT / "tests/cases/plant_tt.toml")
    assert parameters.dco.frequency(16, 0) == pytest.approx(5.3744e9)
    assert parameters.dco.frequency(16, 511) == pytest.approx(4.5877e9)
    assert parameters.stage_delay == pytest.approx(7.008e-12)
    assert parameters.offset == pytest.approx(-467.41e-12)
    assert parameters.rise_delay == pytest.approx(15.53e-12) and parameters.fall_delay == pytest.approx(26.05e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_trimmed_codes_count_their_split(corner):
    path = ROOT / f"tests/cases/plant_{corner}.toml"
    model = plant.Plant(plant.load(path))
    for entry in plant.read(path)["fdcc"]["window"]:
        model.controls |= {"ichg": entry["ichg"], "idis": entry["idis"]}
        f_ck = entry["f_ghz"] * 1e9
        assert (model.phase_cycles("charge", f_ck), model.phase_cycles("discharge", f_ck)) == (entry["split"],) * 2


@pytest.mark.parametrize("corner", CORNERS)
def test_fit_reproduces_every_window_edge(corner):
    table = plant.read(ROOT / f"tests/cases/plant_{corner}.toml")
    measured = plant.windows(table["fdcc"])
    fitted = plant.load(ROOT / f"tests/cases/plant_{corner}.toml")
    limit = table["fdcc"]["reproduced_pct"]
    for split, window in measured.items():
        for kind in ("charge", "discharge"):
            fit = getattr(fitted, kind)
            for model_edge, bench_edge in zip(fit.window(split, window["f_ck"]), window[kind]):
                assert abs(100 * (model_edge / bench_edge - 1)) <= limit


def test_missing_file_raises(tmp_path):
    with pytest.raises(plant.PlantError):
        plant.load(tmp_path / "plant_nokit.toml")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "plant.toml"
    path.write_text("[dco\ntop_ghz = [")
    with pytest.raises(plant.PlantError):
        plant.load(path)


@pytest.mark.parametrize("change", [
    ("stage_delay_ps = ", "stage_delay_ps = \"seven\" #"),
    ("offset_ps = ", "offset_ps_typo = "),
    ("top_ghz = [", "top_ghz = [1.0, "),
    ("[tdc]", "[tdc_block]"),
    ("fit_splits = ", "fit_splits = [10, 8] #"),
])
def test_broken_entry_raises(tmp_path, change):
    text = (ROOT / "tests/cases/plant_tt.toml").read_text()
    assert change[0] in text
    path = tmp_path / "plant.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(plant.PlantError):
        plant.load(path)


def test_unknown_change_raises():
    with pytest.raises(plant.PlantError):
        plant.load(ROOT / "tests/cases/plant_tt.toml", ibias=2.0)


# figures read from the FDCC bench's runs

def test_edge_delays_from_the_preceding_ck_edge():
    ck = [0.0, 200e-12, 400e-12, 600e-12]
    assert bench_figures.edge_delays(ck, [215e-12, 615e-12]) == pytest.approx([15e-12, 15e-12])
    assert bench_figures.edge_delays(ck, [430e-12, 230e-12]) == pytest.approx([30e-12, 30e-12])


@pytest.mark.parametrize("edges", [[], [-5e-12], [215e-12, 390e-12]])
def test_edge_delays_refuse_unsure_pairs(edges):
    with pytest.raises(bench_figures.FigureError):
        bench_figures.edge_delays([0.0, 200e-12, 400e-12], edges)


def test_deck_title_and_trip_log():
    assert bench_figures.deck_codes("fdcc bench at 3.500 GHz, ICHG 3472 IDIS 3728") == (3.5, 3472, 3728)
    assert bench_figures.trip_low("trip_high = 4.4e-01\ntrip_low = 2.63e-01\n") == pytest.approx(0.263)
    with pytest.raises(bench_figures.FigureError):
        bench_figures.deck_codes("fdcc bench at 3.5 GHz, ICHG IDIS 3728")
    with pytest.raises(bench_figures.FigureError):
        bench_figures.trip_low("trip_high = 4.4e-01\n")


def test_missing_run_folder_raises(tmp_path):
    with pytest.raises(bench_figures.FigureError):
        bench_figures.fdcc_figures(tmp_path, 10, 10, 0.7)


def test_loop_gain_known_answer():
    model = plant.Plant(parameters())
    # 5 GHz with 50 ps of period over 511 codes: K_dco = 25e18 * 50e-12 / 511 Hz a code
    expected = 10e-12 * 5e9 / (25e18 * 50e-12 / 511 * 4e-9)
    assert model.loop_gain(3, 0) == pytest.approx(expected)
    assert model.loop_gain(3, 511) == pytest.approx(1.25 * expected)
