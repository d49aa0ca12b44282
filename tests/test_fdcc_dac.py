import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fdcc_dac  # noqa: E402
from fdcc_dac import COARSE_CODES, code, units  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fdcc_dac_windows.toml"
CORNERS = ["tt", "ss", "ff"]
# four repeated threshold devices set each trip level
TRIP_SIGMA = 0.014
IREF_SPREAD = [0.97, 1.0, 1.03]
SPLITS = [(i, k) for i in range(7, 11) for k in range(7, 11)]
WIDEST = 6 / 5


def load(path=CASES):
    table = tomllib.loads(Path(path).read_text())
    for corner in CORNERS:
        entry = table[corner]
        for key in ("vdd", "trip_high", "trip_low", "charge", "discharge", "gain_codes", "charge_gain", "discharge_gain"):
            if key not in entry:
                raise KeyError(f"{corner} has no {key}")
        for key in ("charge", "discharge"):
            low, high = entry[key]
            if not 0 < low < high:
                raise ValueError(f"{corner} {key} window {entry[key]} is not a range")
        if not len(entry["gain_codes"]) == len(entry["charge_gain"]) == len(entry["discharge_gain"]) >= 2:
            raise ValueError(f"{corner} gain lists differ in length")
    return table


def fit(window, cycles):
    """Scale and offset of the count model C = scale f / I + offset through both edges of a measured window."""
    low, high = window
    ratio = high / low
    offset = (cycles - (cycles - 1) * ratio) / (ratio - 1)
    return low * (cycles + offset) / 5.0, offset


def edges(scale, offset, cycles, f_ghz):
    return scale * f_ghz / (cycles + offset), scale * f_ghz / (cycles - 1 + offset)


def gain_map(entry, dac):
    """DAC current in coarse units of the code map, from the measured gain at a few coarse codes."""
    points = list(zip(entry["gain_codes"], entry[f"{dac}_gain"]))

    def current(value):
        coarse = max(value >> fdcc_dac.FINE_BITS, 1)
        if coarse <= points[0][0]:
            gain = points[0][1]
        elif coarse >= points[-1][0]:
            gain = points[-1][1]
        else:
            (c0, g0), (c1, g1) = next((a, b) for a, b in zip(points, points[1:]) if a[0] <= coarse <= b[0])
            gain = g0 + (g1 - g0) * math.log(coarse / c0) / math.log(c1 / c0)
        return units(value) * gain
    return current


def corner_windows(entry, dac):
    """Every window of one DAC at a corner: each split, the trip level at -3, 0 and +3 sigma, IREF at each spread.

    The windows are given in true current (gain of the measured code folded out), in coarse units."""
    current = gain_map(entry, dac)
    if dac == "charge":
        window, start, swing = entry["charge"], 10, entry["trip_high"]
    else:
        window, start, swing = entry["discharge"], 9, entry["vdd"] - entry["trip_low"]
    centre = code(round(math.sqrt(window[0] * window[1])), 16)
    true = [edge * current(centre) / units(centre) for edge in window]
    scale, offset = fit(true, start)
    found = []
    for i, k in SPLITS:
        cycles = i if dac == "charge" else k - 1
        f_ghz = 0.25 * (i + k)
        for shift in (-3, 0, 3):
            moved = swing + (shift if dac == "charge" else -shift) * TRIP_SIGMA
            for iref in IREF_SPREAD:
                low, high = edges(scale * moved / swing / iref, offset, cycles, f_ghz)
                found.append((f"{dac} {i}+{k} trip {shift:+d} sigma IREF {iref}", (low, high)))
    return found, current


@pytest.fixture(scope="module")
def cases():
    return load()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("dac", ["charge", "discharge"])
def test_dac_code_map_holds_every_window(cases, corner, dac):
    windows, current = corner_windows(cases[corner], dac)
    assert len(windows) == len(SPLITS) * 9
    assert fdcc_dac.window_faults(windows, current) == []


def scan(table=COARSE_CODES, width=WIDEST, current=units):
    """Windows of one width with their low edge stepped 0.2 % at a time across the middle of the range."""
    bottom = current(code(table[0], fdcc_dac.FINE_TOP))
    top = current(code(table[-1], 0))
    count = int(math.log(top / bottom) / math.log(1.002))
    return [(f"scan {n}", (bottom * 1.002**n, bottom * 1.002**n * width)) for n in range(count)]


def test_dac_code_map_holds_a_widest_window_anywhere():
    assert fdcc_dac.window_faults(scan()) == []


def gapped_table():
    """The coarse table with 93 and 97 dropped and 101 raised to 102, a gap of 14.6 % after 89."""
    table = [value for value in COARSE_CODES if value not in (93, 97, 101)]
    table.insert(table.index(89) + 1, 102)
    return table


def test_gapped_table_has_its_gap():
    table = gapped_table()
    assert sorted(table) == table
    assert 102 / 89 - 1 == pytest.approx(0.146, abs=0.001)


def test_dac_code_map_with_a_wide_coarse_gap():
    # a coarse gap over 14 % leaves windows the fine sweep cannot hold
    assert fdcc_dac.window_faults(scan(gapped_table()), table=gapped_table()) != []


def test_dac_code_map_with_a_window_wider_than_the_sweep():
    # a window wider than the fine sweep has no coarse code that holds it
    assert fdcc_dac.window_faults(scan(width=1.34)) != []


# trim of single windows

def test_trim_centres_a_window():
    window = (80.0, 88.9)
    chosen = fdcc_dac.trim(window)
    assert chosen >> fdcc_dac.FINE_BITS == 93
    assert chosen & fdcc_dac.FINE_TOP == 7
    low, high = fdcc_dac.margins(units(chosen), window)
    assert low == pytest.approx(0.0579, abs=1e-4) and high == pytest.approx(0.0480, abs=1e-4)


def test_trim_takes_the_highest_coarse_code_below_the_window():
    window = (100.0, 110.0)
    chosen = fdcc_dac.trim(window)
    coarse = chosen >> fdcc_dac.FINE_BITS
    assert units(code(coarse, 0)) < window[0]
    assert units(code(COARSE_CODES[COARSE_CODES.index(coarse) + 1], 0)) >= window[0]


def test_trim_below_the_table_is_missing():
    assert fdcc_dac.trim((10.0, 11.0)) is None


def test_trim_above_the_table_is_missing():
    assert fdcc_dac.trim((400.0, 440.0)) is None


def test_margins_both_ways():
    assert fdcc_dac.margins(105.0, (100.0, 110.0)) == pytest.approx((0.05, 1 - 105 / 110))
    assert fdcc_dac.margins(95.0, (100.0, 110.0))[0] == pytest.approx(-0.05)


def test_a_reversed_window_raises():
    with pytest.raises(ValueError):
        fdcc_dac.trim((110.0, 100.0))


def test_faults_name_the_window_and_the_reason():
    faults = fdcc_dac.window_faults([("inside", (80.0, 88.9)), ("under", (10.0, 11.0))])
    assert faults == [("under", "no code inside")]


def test_a_window_at_the_spare_edge_fails():
    # the only codes of a 5 % window lie within 2.5 % of its edges
    faults = fdcc_dac.window_faults([("narrow", (100.0, 105.0))])
    assert faults and faults[0][0] == "narrow"


# the count model through a measured window

def test_fit_goes_through_both_edges():
    scale, offset = fit((100.0, 112.0), 10)
    assert edges(scale, offset, 10, 5.0) == pytest.approx((100.0, 112.0))
    assert edges(scale, offset, 7, 3.5)[0] == pytest.approx(100.0 * 3.5 / 5.0 * (10 + offset) / (7 + offset))


def test_a_window_of_exactly_ten_to_nine_has_no_offset():
    assert fit((90.0, 100.0), 10)[1] == pytest.approx(0.0, abs=1e-9)


def test_gain_map_interpolates_and_holds_its_ends():
    entry = {"gain_codes": [50, 200], "charge_gain": [1.0, 0.5]}
    current = gain_map(entry, "charge")
    assert current(code(100, 16)) == pytest.approx(100 * 0.75)
    assert current(code(25, 16)) == pytest.approx(25 * 1.0)
    assert current(code(255, 16)) == pytest.approx(255 * 0.5)


def test_case_file_with_a_missing_key_raises(tmp_path):
    text = CASES.read_text().replace("trip_low = ", "trip_lower = ", 1)
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(KeyError):
        load(path)


def test_case_file_with_a_reversed_window_raises(tmp_path):
    table = tomllib.loads(CASES.read_text())
    low, high = table["tt"]["charge"]
    text = CASES.read_text().replace(f"charge = [{low}, {high}]", f"charge = [{high}, {low}]", 1)
    assert text != CASES.read_text()
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        load(path)


def test_missing_case_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "none.toml")


# the DAC bench's own measurement

def bench():
    import importlib.util

    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("fdcc_dac_bench", ROOT / "benches" / "dac_currents.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


NETLIST = """.subckt fdcc CK RST IREF ramp VDD VSS
C1 ramp VSS 100f
Cref IREF VSS {20f*cscale} $ a reason
Rstr1 IREF str1 {130*rscale}
Ncsw0 chg_sum ICHG5 chg_br0 VSS nmos_lvt nfin=1 l=42n
Npo ramp chg_fine chg_src VDD pmos_lvt nfin=8 l=42n
Ndip0 dis_fn0 IDIS0 VDD VDD pmos_lvt nfin=1 l=21n
Nout ramp dis_bias dis_src VSS nmos_lvt nfin=8 l=42n
* over-charging Schmitt trigger
Xst ramp stx trig VDD VSS fdcc_trigger
Cw_ramp ramp VSS {cw}
Cw_chg_sum chg_sum VSS {cw}
Cw_dis_src dis_src VSS {cw}
Cw_stx stx VSS {cw}
.ends fdcc
"""


def test_dac_bench_copies_the_dac_lines_only():
    text = bench().dac_lines(NETLIST)
    assert text.startswith(".subckt fdcc_dac IREF ICHG12")
    assert "Cref IREF" in text and "Rstr1 IREF" in text and "Xst" not in text and "C1 " not in text
    assert "Cw_chg_sum" in text and "Cw_dis_src" in text and "Cw_stx" not in text


def test_dac_bench_gives_the_discharge_output_its_own_ramp():
    text = bench().dac_lines(NETLIST)
    assert "Npo ramp chg_fine" in text
    assert "Nout ramp_dis dis_bias" in text


@pytest.mark.parametrize("lost", ["Cref ", "Xst ", "Ndip0 "])
def test_dac_bench_without_a_bounding_device_fails(lost):
    module = bench()
    with pytest.raises(module.DacError):
        module.dac_lines(NETLIST.replace(lost, "Nother "))


def test_dac_bench_without_fdcc_fails():
    module = bench()
    with pytest.raises(module.DacError):
        module.dac_lines(NETLIST.replace(".subckt fdcc ", ".subckt other "))


def test_dac_bench_visits_the_table_at_both_ends_in_order():
    codes = bench().visits()
    assert codes == sorted(set(codes))
    assert all(code(coarse, 0) in codes and code(coarse, 31) in codes for coarse in COARSE_CODES)
    assert all(code(COARSE_CODES[0], fine) in codes for fine in range(32))


def ideal(scale=1e-6, changes=None):
    table = {value: scale * units(value) for value in bench().visits()}
    table.update(changes or {})
    return table


def test_dac_bench_figures_of_the_ideal_map():
    figures = bench().figures(ideal())
    # steps of 1 % of the coarse current, 1/115 to 1/84 of the current at each code
    assert figures["fine_step_min_pct"] == pytest.approx(100 / 114, abs=1e-6)
    assert figures["fine_step_max_pct"] == pytest.approx(100 / 84, abs=1e-6)
    assert figures["fine_reversals"] == 0 and figures["coarse_reversals"] == 0
    assert figures["range_ratio"] == pytest.approx(255 * 115 / (34 * 84))
    assert figures["sweep_min_pct"] == pytest.approx(100 * 31 / 84)
    assert figures["coarse_step_max_pct"] == pytest.approx(100 * max(b / a - 1 for a, b in zip(COARSE_CODES, COARSE_CODES[1:])))


def test_dac_bench_counts_a_reversed_fine_step():
    coarse = bench().SWEPT[2]
    changes = {code(coarse, 17): 1e-6 * units(code(coarse, 15))}
    figures = bench().figures(ideal(changes=changes))
    assert figures["fine_reversals"] == 1
    assert figures["fine_step_min_pct"] < 0


def test_dac_bench_sees_a_coarse_gap():
    low = COARSE_CODES[10]
    changes = {code(low, 0): 0.8e-6 * units(code(low, 0))}
    figures = bench().figures(ideal(changes=changes))
    gap = units(code(COARSE_CODES[11], 0)) / (0.8 * units(code(low, 0))) - 1
    assert figures["coarse_step_max_pct"] == pytest.approx(100 * gap)


def test_dac_bench_without_current_fails():
    module = bench()
    with pytest.raises(module.DacError):
        module.figures(ideal(changes={code(COARSE_CODES[0], 0): 0.0}))


def test_dac_bench_parse_needs_every_code():
    module = bench()
    codes = [code(40, 0), code(40, 31)]
    measures = {"chg_1280": 1e-5, "chg_1311": 1.3e-5, "dis_1280": -1e-5}
    with pytest.raises(module.DacError, match="dis"):
        module.parse(measures, codes)
    measures["dis_1311"] = -1.3e-5
    assert module.parse(measures, codes)["dis"] == {1280: 1e-5, 1311: 1.3e-5}


def test_dac_bench_parse_reads_the_level_node_offsets():
    module = bench()
    codes = [code(40, 0), code(40, 31)]
    measures = {"chg_1280": 1e-5, "chg_1311": 1.3e-5, "dis_1280": -1e-5, "dis_1311": -1.3e-5,
                "chg_tap_1280": 0.1092, "chg_level_1280": 0.1180, "chg_tap_1311": 0.1495, "chg_level_1311": 0.1490,
                "dis_tap_1280": 0.1092, "dis_level_1280": 0.1100, "dis_tap_1311": 0.1495, "dis_level_1311": 0.1495}
    table = module.parse(measures, codes, levels=True)
    assert table["chg_tap"] == {1280: 0.1092, 1311: 0.1495}
    assert table["chg_offset"][1280] == pytest.approx(0.0088)
    assert table["chg_offset"][1311] == pytest.approx(-0.0005)
    assert table["dis_offset"][1280] == pytest.approx(0.0008)
    assert "chg_offset" not in module.parse(measures, codes)
    del measures["dis_level_1311"]
    with pytest.raises(module.DacError, match="dis_level_1311"):
        module.parse(measures, codes, levels=True)


def test_dac_bench_deck_reads_the_levels_only_when_asked(tmp_path):
    module = bench()
    codes = [code(40, 0), code(40, 31)]
    plain, _ = module.deck("header.spice", "dac.spice", codes, 0.7, 0.45, 0.25)
    assert "chg_level" not in plain
    text, _ = module.deck("header.spice", "dac.spice", codes, 0.7, 0.45, 0.25, levels=True)
    for name in ("chg", "dis"):
        assert f"let {name}_level_1311 = v(xdac.{name}_level)" in text
        assert f"let {name}_tap_1280 = v(xdac.{name}_tap)" in text
        assert f"print {name}_level_1280" in text


def test_dac_bench_merges_the_nominal_dac_only(tmp_path, monkeypatch):
    module = bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("Npo ramp chg_fine chg_src VDD pmos_lvt nfin=8 l=42n",
                                       "Npo ramp chg_fine chg_src VDD pmos_lvt nfin=8 l=42n\n"
                                       "Npo2 ramp chg_fine chg_src VDD pmos_lvt nfin=8 l=42n"))
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")

    def stop(*_):
        raise module.ngrun.SimulationError("not run")

    monkeypatch.setattr(module.ngrun, "run", stop)
    for seed, folder in ((None, "nominal"), (11, "seed11")):
        with pytest.raises(module.ngrun.SimulationError):
            module.currents(header, netlist, tmp_path / folder, [code(40, 0)], (0.45, 0.25), seed, vdd=0.7)
    nominal = (tmp_path / "nominal" / "dac.spice").read_text()
    assert "Npo ramp chg_fine chg_src VDD pmos_lvt nfin=16" in nominal and "\nNpo2 " not in nominal
    seeded = (tmp_path / "seed11" / "dac.spice").read_text()
    assert "\nNpo2 " in seeded and seeded.count("delvtrand=") >= 2


@pytest.mark.parametrize("order", [1, -1])
def test_dac_bench_worst_of_runs_in_either_order(order):
    module = bench()
    runs = [{"fine_step_min_pct": 0.4, "fine_step_max_pct": 1.2, "fine_reversals": 0, "coarse_step_max_pct": 6.0,
             "coarse_reversals": 0, "sweep_min_pct": 30.0, "reach_min": 1.02, "range_ratio": 7.0},
            {"fine_step_min_pct": 0.7, "fine_step_max_pct": 1.6, "fine_reversals": 2, "coarse_step_max_pct": 5.0,
             "coarse_reversals": 1, "sweep_min_pct": 33.0, "reach_min": 0.98, "range_ratio": 8.0}][::order]
    worst = module.worst(runs)
    assert worst == {"fine_step_min_pct": 0.4, "fine_step_max_pct": 1.6, "fine_reversals": 2, "coarse_step_max_pct": 6.0,
                     "coarse_reversals": 1, "sweep_min_pct": 30.0, "reach_min": 0.98, "range_ratio": 7.0}


def test_dac_bench_worst_of_nothing_fails():
    module = bench()
    with pytest.raises(module.DacError):
        module.worst([])


def test_dac_bench_sweep_figures_of_the_ideal_map():
    module = bench()
    iref = 10e-6
    table = {code(40, fine): iref / 16 * units(code(40, fine)) for fine in range(32)}
    figures = module.sweep_figures(table, 40, iref)
    assert figures["step_min_pct"] == pytest.approx(100 / 114)
    assert figures["step_max_pct"] == pytest.approx(100 / 84)
    assert figures["reversals"] == 0
    assert figures["gain"] == pytest.approx(1.0)


def test_dac_bench_sweep_figures_see_a_reversal_and_a_low_gain():
    module = bench()
    iref = 10e-6
    table = {code(40, fine): 0.5 * iref / 16 * units(code(40, fine)) for fine in range(32)}
    table[code(40, 9)] = table[code(40, 7)]
    figures = module.sweep_figures(table, 40, iref)
    assert figures["reversals"] == 1 and figures["step_min_pct"] < 0
    assert figures["gain"] == pytest.approx(0.5)


def test_dac_bench_sweep_without_current_fails():
    module = bench()
    table = {code(40, fine): 1e-6 for fine in range(32)}
    table[code(40, 3)] = 0.0
    with pytest.raises(module.DacError):
        module.sweep_figures(table, 40, 10e-6)


def test_dac_bench_crossing_header_moves_only_the_temperature(tmp_path):
    module = bench()
    text = module.crossing_header(tmp_path, "ss", -40).read_text()
    assert ".temp -40" in text and ".temp 125" not in text
    assert "7nm_SS.pm" in text and ".param vdd=0.665" in text
