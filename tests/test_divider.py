import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import divider  # noqa: E402
import fdcc_dac  # noqa: E402
import ngrun  # noqa: E402
import plant  # noqa: E402
import trim_search  # noqa: E402

CIRCUITS = "".join(path.read_text() + "\n" for path in sorted((ROOT / "circuits").glob("*.sp")))


# margins and figures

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
    found = {split: {"chg": {"code": 100, "coarse": 3, "low_edge": 2, "high_edge": 8},
                     "dis": {"code": 200, "coarse": 6, "low_edge": 4, "high_edge": 12}} for split in margins}
    checks = {split: [{"name": "check", "ichg": 100, "idis": 200, "charge_pct": charge, "discharge_pct": discharge,
                       "decision": 0.2266,
                       "count_errors": errors, "held_moves": 0, "phases": []}]
              for split, (charge, discharge) in margins.items()}
    return {"found": found, "checks": checks, "cpu": [("probe", 1.0), ("check", 2.0)]}


def test_figures_pick_the_worst_in_either_order():
    small = {(7, 10): ((-5.0, 5.0), (-3.2, 8.0))}
    large = {(10, 7): ((-6.0, 4.0), (-5.0, 5.0))}
    for order in ((small, large), (large, small)):
        outcomes = {name: outcome(margins) for name, margins in zip(("seed11", "seed29"), order)}
        worst, errors, failures, cpu, lines = divider.figures(outcomes)
        assert worst[0] == pytest.approx(3.2)
        assert worst[2:4] == ("7 + 10", "discharge")
        assert errors == 0 and failures == 0 and cpu == 6.0 and len(lines) == 4


def test_figures_sum_miscounts_and_failed_trims_and_fail_when_empty():
    outcomes = {"nominal": outcome({(7, 7): ((-5.0, 5.0), (-5.0, 5.0))}, errors=2),
                "seed11": outcome({(7, 7): ((-5.0, 5.0), (-5.0, 5.0))}, errors=1)}
    outcomes["seed11"]["found"][(7, 7)]["dis"] = {"failed": "the window runs past fine 31 at coarse 40"}
    outcomes["seed11"]["checks"][(7, 7)] = []
    worst, errors, failures, _, lines = divider.figures(outcomes)
    assert errors == 2 and failures == 1
    assert any("FAIL (the window runs past" in line for line in lines)
    with pytest.raises(divider.BenchError):
        divider.figures({})


# the trim path on a typed DAC table

UNIT = 0.625e-6


def nominal_table(current=fdcc_dac.units):
    return {fdcc_dac.code(coarse, fine): UNIT * current(fdcc_dac.code(coarse, fine))
            for coarse in fdcc_dac.COARSE_CODES for fine in range(fdcc_dac.FINE_TOP + 1)}


# windows of an ideal staircase: count c holds from 10/c to 10/(c - 1) of the probe's current
PROBE = fdcc_dac.code(fdcc_dac.COARSE_CODES[20], 9)


def test_table_count_walks_the_windows():
    table = nominal_table()
    window = lambda count: (10.0 / count, 10.0 / (count - 1))
    probe_current = table[PROBE]
    nearest = lambda ratio: min(table, key=lambda value: abs(table[value] - ratio * probe_current))
    assert divider.table_count(table, PROBE, window, PROBE) == 10
    assert divider.table_count(table, PROBE, window, nearest(1.08)) == 10
    assert divider.table_count(table, PROBE, window, nearest(1.13)) == 9
    # less current counts more, up to the counter's 15
    assert divider.table_count(table, PROBE, window, nearest(0.95)) == 11
    assert divider.table_count(table, PROBE, window, nearest(0.40)) == 15


def test_table_count_refuses_a_missing_or_dead_code():
    table = nominal_table()
    window = lambda count: (10.0 / count, 10.0 / (count - 1))
    with pytest.raises(divider.MissingCode):
        divider.table_count(table, PROBE, window, 5)
    table[PROBE + 1] = 0.0
    with pytest.raises(divider.BenchError):
        divider.table_count(table, PROBE, window, PROBE + 1)


def test_a_heavy_step_beside_the_edge_moves_the_centre():
    window = lambda count: (10.0 / count, 10.0 / (count - 1))
    table = nominal_table()
    plain = divider.search(table, PROBE, window, 10)
    coarse, low = plain["coarse"], plain["low_edge"]

    # one fine step just inside the low edge is 5 % instead of 1 %, so every code above it gains 4 %
    heavy = dict(table)
    for fine in range(low, fdcc_dac.FINE_TOP + 1):
        heavy[fdcc_dac.code(coarse, fine)] *= 1.04
    moved = divider.search(heavy, PROBE, window, 10)
    assert moved["coarse"] == coarse
    assert moved["high_edge"] <= plain["high_edge"] - 3
    assert plain["code"] - moved["code"] >= 2


def test_a_reach_below_one_ends_in_the_logic_fail():
    # fine steps of a quarter percent: a sweep of 8 % cannot hold an 11 % window at any coarse level
    short = lambda value: (value >> fdcc_dac.FINE_BITS) * (84 + (value & fdcc_dac.FINE_TOP) / 4) / 100
    window = lambda count: (10.0 / count, 10.0 / (count - 1))
    with pytest.raises(trim_search.TrimFailed, match="past fine"):
        divider.search(nominal_table(short), PROBE, window, 10)


def trim_on(table, monkeypatch, low):
    """divider.trim with DAC runs that read a typed table, and the codes each run read."""
    runs = []

    def reading(setup, folder, codes):
        runs.append(sorted(codes))
        return {dac: {value: table[value] for value in codes} for dac in ("chg", "dis")}

    monkeypatch.setattr(divider, "dac_table", reading)
    window = lambda count: (10.0 / count, 10.0 / (count - 1))
    monkeypatch.setattr(divider, "window_functions", lambda stairs: {"chg": window, "dis": window})
    levels = {dac: {value: table[value] for value in table if value & fdcc_dac.FINE_TOP == 0} for dac in ("chg", "dis")}
    setup = {"folder": Path("unused"), "trip_low": 0.25}
    found = divider.trim(setup, {(10, 10): ((PROBE, low), None)}, [(10, 10)], levels)
    return found, runs, window


def test_trim_reads_only_the_codes_on_the_search_paths(monkeypatch):
    table = nominal_table()
    low = fdcc_dac.code(fdcc_dac.COARSE_CODES[17], 3)
    found, runs, window = trim_on(table, monkeypatch, low)
    assert found[(10, 10)]["chg"] == divider.search(table, PROBE, window, 10)
    assert found[(10, 10)]["dis"] == divider.search(table, low, window, 10)
    read = [value for run in runs for value in run]
    # no code is read twice, and far fewer than two whole fine sweeps
    assert len(read) == len(set(read)) and len(read) < 2 * (fdcc_dac.FINE_TOP + 1)
    for dac, probe in (("chg", PROBE), ("dis", low)):
        assert probe in read
        assert set(found[(10, 10)][dac]["readings"]) - set(table_levels(table)) <= set(read)


def table_levels(table):
    return [value for value in table if value & fdcc_dac.FINE_TOP == 0]


def test_trim_follows_the_measured_table_where_the_prediction_is_wrong(monkeypatch):
    # a 4 % fine step inside the charge window: the nominal ratio the prediction uses misses it, so the
    # path it first reads is wrong past that code, and later runs read the measured path
    table = nominal_table()
    window = lambda count: (10.0 / count, 10.0 / (count - 1))
    plain = divider.search(table, PROBE, window, 10)
    for fine in range(plain["low_edge"] + 2, fdcc_dac.FINE_TOP + 1):
        table[fdcc_dac.code(plain["coarse"], fine)] *= 1.04
    low = fdcc_dac.code(fdcc_dac.COARSE_CODES[17], 3)
    found, runs, _ = trim_on(table, monkeypatch, low)
    assert found[(10, 10)]["chg"] == divider.search(table, PROBE, window, 10)
    assert found[(10, 10)]["chg"]["code"] != plain["code"]
    assert len(runs) >= 2


def test_trim_stops_when_the_paths_never_settle(monkeypatch):
    table = nominal_table()
    monkeypatch.setattr(divider, "predicted", lambda measured, levels: table)
    # every search path asks for one more code than was read before
    fresh = iter(sorted(table))
    monkeypatch.setattr(divider, "path_codes", lambda guess, probe, window, target: {next(fresh)})
    with pytest.raises(divider.BenchError, match="unmeasured"):
        trim_on(table, monkeypatch, PROBE)


def test_aimed_code_carries_the_nominal_current_to_a_sample():
    unit = 0.625e-6
    nominal = fdcc_dac.code(94, 16)
    plain = nominal_table()
    levels = {value: current for value, current in plain.items() if value & fdcc_dac.FINE_TOP == 0}
    aimed = divider.aimed_code(levels, nominal, unit)
    assert plain[aimed] == pytest.approx(unit * fdcc_dac.units(nominal), rel=0.01)
    # a sample with 30 % more gain is aimed at 1 / 1.3 of the nominal code's units
    strong = {value: 1.3 * current for value, current in levels.items()}
    aimed = divider.aimed_code(strong, nominal, unit)
    assert 1.3 * plain[aimed] == pytest.approx(unit * fdcc_dac.units(nominal), rel=0.015)
    assert divider.aimed_code(strong, fdcc_dac.code(1, 0), unit) == fdcc_dac.code(fdcc_dac.COARSE_CODES[0], 0)


def test_outside_code_is_one_step_past_the_high_edge():
    found = {"code": fdcc_dac.code(60, 14), "coarse": 60, "low_edge": 8, "high_edge": 21}
    assert divider.outside_code(found) == fdcc_dac.code(60, 21)


# options

def test_outside_and_ck_offset_options_parse():
    plain = divider.arguments([])
    assert not plain.outside and plain.ck_offset is None and plain.splits == divider.EXTREME_SPLITS
    assert plain.samples == ["nominal", "seed11", "seed29"]
    outside = divider.arguments(["--outside", "--split", "10", "10", "--samples", "nominal"])
    assert outside.outside and outside.splits == [(10, 10)] and outside.samples == ["nominal"]
    assert divider.arguments(["--ck-offset"]).ck_offset == -1.0
    assert divider.arguments(["--ck-offset", "3.8"]).ck_offset == pytest.approx(3.8)
    assert divider.arguments(["--samples", "seed3", "seed13"]).samples == ["seed3", "seed13"]


@pytest.mark.parametrize("argv", [["--outside", "--ck-offset"], ["--drift", "--outside"], ["--ck-offset", "40"], ["--split", "6", "10"],
                                  ["--jobs", "0"], ["--outside", "yes"]])
def test_bad_options_fail(argv):
    with pytest.raises(SystemExit):
        divider.arguments(argv)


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
    ngrun.offsets((ROOT / "circuits" / "fdcc.sp").read_text(), "fdcc_trigger", up)


def test_sample_names():
    assert divider.sample_seed("nominal") is None and divider.sample_seed("both_up") is None
    assert divider.sample_seed("seed29") == 29
    for name in ("seed", "seed0", "seedx", "nokit"):
        with pytest.raises(divider.BenchError):
            divider.sample_seed(name)


def test_ck_offset_follows_the_tdc_stage_at_each_corner():
    assert divider.ck_offset_pct("ss") == pytest.approx(3.78, abs=0.01)
    assert divider.ck_offset_pct("ff") == pytest.approx(2.18, abs=0.01)
    with pytest.raises(plant.PlantError):
        divider.ck_offset_pct("nokit")


# CK path

def test_gate_fins_of_the_clock_inputs():
    assert divider.gate_fins(CIRCUITS, "tdc", "CKL") == {"pmos": 2, "nmos": 2}
    assert divider.gate_fins(CIRCUITS, "prescaler", "CK") == {"pmos": 1, "nmos": 2}
    with pytest.raises(divider.BenchError):
        divider.gate_fins(CIRCUITS, "nokit", "CK")
    with pytest.raises(divider.BenchError):
        divider.gate_fins(CIRCUITS, "prescaler", "NOPIN")
    with pytest.raises(divider.BenchError):
        divider.gate_fins(".subckt odd CK Y VDD VSS\nNp Y CK VDD VDD pmos_lvt nfin={w} l=21n\n.ends odd\n", "odd", "CK")


def trapezoid(period, rise, vdd=0.7, points=2000):
    t = numpy.linspace(0, 4 * period, 4 * points, endpoint=False)
    phase = (t / period) % 1
    up = numpy.clip(phase / rise, 0, 1)
    down = numpy.clip((phase - 0.5) / rise, 0, 1)
    return t, vdd * (up - down)


def test_ring_period_and_edge_share_known_answer():
    # 0 to 100 % in 30 % of the period, so 20 to 80 % takes 18 %
    t, v = trapezoid(200e-12, 0.3)
    period, levels = divider.one_period(t, v, 0.7, 64)
    assert period == pytest.approx(200e-12, rel=1e-3)
    assert divider.edge_share(levels, 0.7) == pytest.approx(0.18, abs=0.01)
    _, faster = divider.one_period(*trapezoid(200e-12, 0.1), 0.7, 64)
    assert divider.edge_share(faster, 0.7) == pytest.approx(0.06, abs=0.01)


def test_ring_period_refuses_a_flat_or_short_record():
    t, v = trapezoid(200e-12, 0.3)
    with pytest.raises(divider.BenchError):
        divider.one_period(t[:300], v[:300], 0.7)
    with pytest.raises(divider.BenchError):
        divider.edge_share(numpy.full(64, 0.35), 0.7)


def source_wave(text, t):
    """The sum of the series sources that ring_source writes, at times t."""
    total = numpy.zeros_like(t)
    for line in text.splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if words[3] == "sin":
            amplitude, frequency, phase = float(words[5]), float(words[6]), float(words[9])
            total += amplitude * numpy.sin(2 * numpy.pi * frequency * t + numpy.radians(phase))
        else:
            total += float(words[3])
    return total


def test_ring_source_rebuilds_the_period_and_leads_by_the_rc():
    t, v = trapezoid(200e-12, 0.3)
    _, levels = divider.one_period(t, v, 0.7, 64)
    text = divider.ring_source(levels, 5e9, lead=0.0)
    assert text.count("sin(") == divider.RING_HARMONICS and "ringp" in text
    phases = numpy.arange(64) / 64 / 5e9
    assert numpy.max(numpy.abs(source_wave(text, phases) - levels)) < 0.05
    # a sine leads by its slope times the RC: 0.35 x 2 pi x 5 GHz x 20 ps = 0.22 V at its mid crossing
    sine = 0.35 + 0.35 * numpy.sin(2 * numpy.pi * numpy.arange(64) / 64)
    led = source_wave(divider.ring_source(sine, 5e9, lead=20e-12), numpy.array([0.0]))[0]
    assert led == pytest.approx(0.35 + 0.35 * 2 * numpy.pi * 5e9 * 20e-12, rel=0.01)
    with pytest.raises(divider.BenchError):
        divider.ring_source(levels[:8], 5e9)


def test_ring_band_keeps_fine_near_the_middle():
    curves = plant.load(ROOT / "tests" / "cases" / "plant_tt.toml").dco
    band, fine = divider.ring_band(curves, 5e9)
    assert curves.frequency(band, fine) == pytest.approx(5e9, rel=0.002)
    assert 128 <= fine <= 383
    with pytest.raises(divider.BenchError):
        divider.ring_band(curves, 20e9)


# samples

def test_seeded_samples_share_offsets_with_the_dac_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(ngrun.header_text("tt"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CIRCUITS)
    seeded_header, seeded = divider.sample_files(header, netlist, "seed11", tmp_path / "seed11")
    text = seeded.read_text()
    # the DAC bench seeds the FDCC alone, and its devices carry the same offsets
    alone = ngrun.seeded_netlist(CIRCUITS, 11, ["fdcc"])
    line = next(line for line in text.splitlines() if line.startswith("Ncip0 "))
    assert line in alone.splitlines()
    assert "delvtrand=" in next(line for line in text.splitlines() if line.startswith("Np1a mid RING"))
    assert ".option seed=11" in seeded_header.read_text()
    # nominal devices keep the corner's header and run on the netlist with parallel copies merged
    nominal_header, nominal = divider.sample_files(header, netlist, "nominal", tmp_path / "nominal")
    assert nominal_header == header and nominal != netlist
    assert nominal.read_text() == ngrun.merged(CIRCUITS)[0]
    assert "delvtrand" not in nominal.read_text()


# drift record

def drift_row(sample, vdd, temp, low, high, errors=0):
    check = {"count_errors": errors, "charge_pct": (low, high), "discharge_pct": (-6.0, 6.0), "phases": [(10, 10)]}
    return sample, 10, 10, (vdd, temp), check, ""


def test_drift_report_separates_the_spare_from_the_count():
    rows = [drift_row("nominal", 0.69, 25, -5.0, 5.0), drift_row("nominal", 0.71, 25, -2.0, 8.0),
            drift_row("seed11", 0.69, 25, -4.0, 6.0), drift_row("seed11", 0.71, 25, -3.5, 6.5),
            drift_row("nominal", 0.70, 85, -3.2, 6.8), drift_row("seed11", 0.70, 85, -6.0, 2.5),
            drift_row("nominal", 0.70, 125, -1.0, 9.0, errors=1)]
    lines, counted, kept = divider.drift_report(rows, 0.70, 25)
    assert counted["supply"] == (-0.01, 0.01)
    assert kept["supply"] == (-0.01, 0)
    assert counted["temperature"] == (0, 60)
    # seed 11 keeps only 2.5 % at 85 C, so the spare holds at no temperature step
    assert kept["temperature"] == (0, 0)
    assert "margin 2.00 %" in lines[1]


def test_drift_report_takes_the_worst_sample_in_either_order():
    good = drift_row("nominal", 0.71, 25, -5.0, 5.0)
    poor = drift_row("seed29", 0.71, 25, -2.9, 7.0)
    for rows in ([good, poor], [poor, good]):
        assert divider.drift_report(rows, 0.70, 25)[2]["supply"] == (0, 0)


def test_drift_report_counts_a_point_without_a_check_as_lost():
    rows = [drift_row("nominal", 0.69, 25, -5.0, 5.0), ("seed11", 10, 10, (0.69, 25), None, "stalled")]
    lines, counted, kept = divider.drift_report(rows, 0.70, 25)
    assert counted["supply"] == (0, 0) and kept["supply"] == (0, 0)
    assert "no count (stalled)" in lines[1]


def test_drift_report_refuses_a_garbled_window():
    with pytest.raises(divider.BenchError):
        divider.drift_report([drift_row("nominal", 0.69, 25, 4.0, -4.0)], 0.70, 25)


def test_bias_deck_needs_no_ring_waveform():
    loads = ({"pmos": 2, "nmos": 2}, {"pmos": 1, "nmos": 2})
    text = divider.deck("h.spice", "c.spice", "k.spice", 4.25e9, 3000, 3000, 30e-9, None, None, loads)
    assert "Vring ring 0 0" in text and "sin(" not in text
    with pytest.raises(TypeError):
        divider.deck("h.spice", "c.spice", "k.spice", 4.25e9, 3000, 3000, 30e-9, 2e-9, None, loads)


# a probe's decision level as the sample trims carry it to the check
DECIDED = {"level": 0.2266}


def test_sample_trims_search_again_on_a_probe_at_the_first_codes(monkeypatch):
    # the first probe's windows read 3 % off; the probe at the first codes reads them true, and the
    # codes come from the second search
    table = nominal_table()
    true = lambda count: (10.0 / count, 10.0 / (count - 1))
    shifted = lambda count: (0.97 * 10.0 / count, 0.97 * 10.0 / (count - 1))
    probes = []

    second = {"level": 0.2246}

    def probe_run(setup, folder, f_ck, i, k, levels, codes=None):
        probes.append(codes)
        return (codes or (PROBE, PROBE)), {"kind": "true" if codes else "shifted",
                                           "decision": second if codes else DECIDED}, []

    monkeypatch.setattr(divider, "probe_run", probe_run)
    monkeypatch.setattr(divider, "dac_table",
                        lambda setup, folder, codes: {dac: {value: table[value] for value in codes} for dac in ("chg", "dis")})
    monkeypatch.setattr(divider, "window_functions",
                        lambda stairs: {dac: true if stairs["kind"] == "true" else shifted for dac in ("chg", "dis")})
    setup = {"folder": Path("unused"), "trip_low": 0.25, "cpu": []}
    found = divider.sample_trims(setup, [(10, 10)])
    first = divider.search(table, PROBE, shifted, 10)["code"]
    assert probes == [None, (first, first)]
    # the second search reads its windows relative to the first code, where the second probe ran
    assert found[(10, 10)]["chg"] == divider.search(table, first, true, 10)
    assert found[(10, 10)]["chg"]["code"] != first
    # the check reads its windows against the decision level of the split's last probe
    assert setup["decisions"][(10, 10)] is second


def test_probe_gaps_known_answer_both_orders():
    tables = {"chg": {100: 1.0e-6, 200: 1.05e-6}, "dis": {100: 1.0e-6, 200: 1.05e-6}}
    found = {"chg": {"code": 200}, "dis": {"code": 100}}
    assert divider.probe_gaps(tables, (100, 200), found) == pytest.approx((5.0, -100 * 0.05 / 1.05))
    swapped = {"chg": {"code": 100}, "dis": {"code": 200}}
    assert divider.probe_gaps(tables, (200, 100), swapped) == pytest.approx((-100 * 0.05 / 1.05, 5.0))
    with pytest.raises(divider.BenchError, match="no current"):
        divider.probe_gaps(tables, (300, 100), found)
    with pytest.raises(divider.BenchError, match="no current"):
        divider.probe_gaps({"chg": {100: 0.0, 200: 1e-6}, "dis": tables["dis"]}, (100, 200), found)


def test_sample_trims_probe_at_its_codes_is_not_probed_again(monkeypatch):
    # a probe at the codes its search ends on would be run again at the same codes, so it is not; one
    # 2 % low is probed again at the codes. The windows are fixed currents, count c from 10 / c to
    # 10 / (c - 1) of PROBE's, read as ratios of each probe's own current.
    table = nominal_table()
    base = table[PROBE]

    def run(codes):
        probes = []

        def probe_run(setup, folder, f_ck, i, k, levels, given=None):
            probes.append(given)
            return given or codes, {"current": table[(given or codes)[0]], "decision": DECIDED}, []

        def window_functions(stairs):
            current = stairs["current"]
            window = lambda count: (10.0 / count * base / current, 10.0 / (count - 1) * base / current)
            return {"chg": window, "dis": window}

        monkeypatch.setattr(divider, "probe_run", probe_run)
        monkeypatch.setattr(divider, "dac_table", lambda setup, folder, read: {
            dac: {value: table[value] for value in read} for dac in ("chg", "dis")})
        monkeypatch.setattr(divider, "window_functions", window_functions)
        setup = {"folder": Path("unused"), "trip_low": 0.25, "cpu": []}
        found = divider.sample_trims(setup, [(10, 10)])
        return probes, found, setup

    probes, found, setup = run((PROBE, PROBE))
    centre = (found[(10, 10)]["chg"]["code"], found[(10, 10)]["dis"]["code"])
    assert len(probes) == 2 and probes[1] == centre
    assert "again" in setup["probes"][(10, 10)] and setup["probes"][(10, 10)]["gaps"][0] > 2
    probes, found, setup = run(centre)
    assert probes == [None]
    assert (found[(10, 10)]["chg"]["code"], found[(10, 10)]["dis"]["code"]) == centre
    assert setup["probes"][(10, 10)]["gaps"] == (0.0, 0.0) and "again" not in setup["probes"][(10, 10)]


# IREF steps sized from the level-node offsets

def test_iref_step_known_answer_and_offset_sign():
    assert divider.iref_step([(0.13, 0.0088)]) == pytest.approx(0.03 * 0.1388 / 0.13, rel=1e-9)
    assert divider.iref_step([(0.13, -0.0088)]) == pytest.approx(0.03 * 0.1212 / 0.13, rel=1e-9)
    assert divider.iref_step([(0.13, 0.0)]) == pytest.approx(0.03)


def test_iref_step_moves_every_dac_at_least_the_step_in_either_order():
    high, low = (0.13, 0.0088), (0.12, -0.005)
    for levels in ((high, low), (low, high)):
        step = divider.iref_step(levels)
        assert step == pytest.approx(0.03 * 0.1388 / 0.13, rel=1e-9)
        assert divider.current_step(step, *high) == pytest.approx(0.03, rel=1e-9)
        assert divider.current_step(step, *low) > 0.031


@pytest.mark.parametrize("levels", [[(0.13, float("nan"))], [(0.13, None)], [(0.0, 0.001)], [(0.13, -0.13)],
                                    [(float("inf"), 0.0)], []])
def test_iref_step_refuses_a_missing_or_garbled_reading(levels):
    with pytest.raises(divider.BenchError):
        divider.iref_step(levels)


def test_level_offsets_need_both_dacs_at_the_codes():
    setup = {"level_nodes": {"chg_tap": {100: 0.13}, "chg_offset": {100: 0.002},
                             "dis_tap": {200: 0.11}, "dis_offset": {200: -0.001}}}
    assert divider.level_offsets(setup, 100, 200) == ((0.13, 0.002), (0.11, -0.001))
    for codes in ((100, 201), (101, 200)):
        with pytest.raises(divider.BenchError):
            divider.level_offsets(setup, *codes)
    with pytest.raises(divider.BenchError):
        divider.level_offsets({}, 100, 200)


def test_least_current_step_over_checks_in_either_order():
    def sample(offset):
        result = outcome({(7, 7): ((-5.0, 5.0), (-5.0, 5.0))})
        check = result["checks"][(7, 7)][0]
        check.update(levels=((0.13, offset), (0.13, 0.0)), iref_step=0.03)
        return result
    for order in ((0.013, 0.0), (0.0, 0.013)):
        outcomes = {name: sample(offset) for name, offset in zip(("seed11", "seed29"), order)}
        assert divider.least_current_step(outcomes) == pytest.approx(3.0 * 0.13 / 0.143)
        text = "\n".join(divider.figures(outcomes)[4])
        assert "level node +13.0 and +0.0 mV off the taps, IREF steps -/+3.00 %, current steps 2.73 and 3.00 %" in text
        assert "level node +0.0 and +0.0 mV off the taps, IREF steps -/+3.00 %, current steps 3.00 and 3.00 %" in text
    assert divider.least_current_step({"nominal": outcome({(7, 7): ((-5.0, 5.0), (-5.0, 5.0))})}) is None


@pytest.mark.parametrize("corner, step", [("ff", 2.5e-12), ("tt", 4e-12), ("ss", 4e-12)])
def test_clocked_runs_start_at_the_corner_cap(monkeypatch, corner, step):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    assert divider.first_step() == step
    assert divider.RETRY_STEP < divider.first_step()


# RST released at every phase of CK

F_RESET = 4.25e9
T_RESET = 1 / F_RESET


def reset_case(i=7, k=10, second=(), low=(), shift=(), pulses=(), no_fall=(), early=(), stuck=()):
    """Edges of an ideal reset case at 4.25 GHz on the bench's own schedule: CK rising at whole periods,
    clear falling 30 ps after the first CK rising edge after each RST fall (the second for releases in
    second, in the low half for those in low), FB rising i and falling i + k cycles after that edge, 25 ps
    late. After every other release FB rises again in the second period and falls 40 ps after RST is raised
    in its discharge phase (never, for those in stuck). shift moves a release's FB rise by whole cycles,
    pulses are FB (rise, fall) pairs added, no_fall leaves a release's FB fall out and early puts a
    release's FB rise before clear falls."""
    first, holds, cycles = divider.reset_schedule(F_RESET, i, k)
    falls = [first] + [fall for _, fall in holds]
    rises = [rise for rise, _ in holds]
    count = int((first + (cycles + 1) * T_RESET) / T_RESET) + 2
    ck_rises = T_RESET * numpy.arange(1, count)
    ck_falls = ck_rises + T_RESET / 2
    clear, fb_rises, fb_falls = [], [], []
    for n, release in enumerate(falls):
        edge = int(numpy.searchsorted(ck_rises, release)) + (n in second)
        clear.append(ck_rises[edge] + (0.6 * T_RESET if n in low else 30e-12))
        rise = ck_rises[edge + i + dict(shift).get(n, 0)] + 25e-12
        fb_rises.append(clear[-1] - 5e-12 if n in early else rise)
        if n not in no_fall:
            fb_falls.append(ck_rises[edge + i + k] + 25e-12)
        if n % 2 and n < len(rises):
            # the second period's charge phase, cut in its discharge by the raise, which takes FB down
            fb_rises.append(ck_rises[edge + 2 * i + k] + 25e-12)
            if n not in stuck:
                fb_falls.append(rises[n] + 40e-12)
    for rise, fall in pulses:
        fb_rises.append(rise)
        fb_falls.append(fall)
    return [ck_rises, ck_falls, 0.1 * T_RESET, falls, rises, clear, sorted(fb_rises), sorted(fb_falls), i, k]


def test_reset_schedule_steps_once_round_the_ck_period():
    first, holds, cycles = divider.reset_schedule(F_RESET, 7, 10)
    falls = numpy.array([first] + [fall for _, fall in holds])
    assert first == divider.release_time(F_RESET, divider.SETTLE) and len(falls) == 8
    # each release an eighth of a period later in phase, after a whole FB period, 3 cycles and a hold,
    # every other one after the second period's charge phase as well
    steps = numpy.diff(falls) / T_RESET
    assert steps == pytest.approx([7 + 10 + 3 + 3 + 0.125 + (7 if n % 2 else 0) for n in range(7)])
    assert sorted((falls / T_RESET) % 1) == pytest.approx(sorted((0.5 + numpy.arange(8) / 8) % 1))
    assert [(fall - rise) / T_RESET for rise, fall in holds] == pytest.approx([3.125] * 7)
    assert cycles == pytest.approx((falls[-1] - first) / T_RESET + 20)


def test_reset_source_holds_rst_between_releases():
    first, holds, _ = divider.reset_schedule(F_RESET, 7, 10)
    text = divider.reset_source(first, holds, 0.1 * T_RESET)
    values = text.split()
    assert values[0] == "{vdd}" and len(values) == 5 + 8 * len(holds)
    assert [float(value) for value in values[1::2]] == sorted(float(value) for value in values[1::2])
    loads = ({"pmos": 2, "nmos": 2}, {"pmos": 1, "nmos": 2})
    deck = divider.deck("h.spice", "c.spice", "k.spice", F_RESET, 3000, 3000, 60e-9, first, numpy.ones(64) * 0.35,
                        loads, holds=holds)
    assert f"Vrst rstp 0 pwl(0 {text})" in deck
    for garbled in ([(first - 1e-9, first + 1e-9)], [(first + 1e-9, first + 1e-9)], [(float("nan"), 3e-9)],
                    [holds[1], holds[0]]):
        with pytest.raises(divider.BenchError):
            divider.reset_source(first, garbled, 0.1 * T_RESET)


def test_reset_judgement_normal_releases_count_from_the_clear_edge():
    rows = divider.reset_judgement(*reset_case())
    assert [row["phases"] for row in rows] == [(7, 10)] * 8
    assert [row["edge"] for row in rows] == [1] * 8 and [row["errors"] for row in rows] == [0] * 8
    assert not any(row["low_half"] or row["moves"] for row in rows)
    # the RST pin's phase after the CK rising edge before it, an eighth of a period apart
    assert sorted(row["phase"] for row in rows) == pytest.approx(sorted((0.5 + numpy.arange(8) / 8) % 1))
    assert "release 3: RST fell" in divider.reset_line(3, rows[2])
    assert "clear after the first edge, first period 7 + 10, FB moves while RST held 0, errors 0" in \
        divider.reset_line(3, rows[2])
    rows = divider.reset_judgement(*reset_case(10, 7))
    assert [row["phases"] for row in rows] == [(10, 7)] * 8 and sum(row["errors"] for row in rows) == 0


def test_reset_judgement_allows_the_second_edge():
    rows = divider.reset_judgement(*reset_case(second=(2, 5)))
    assert [row["edge"] for row in rows] == [1, 1, 2, 1, 1, 2, 1, 1]
    assert [row["phases"] for row in rows] == [(7, 10)] * 8 and sum(row["errors"] for row in rows) == 0
    assert "clear after the second edge" in divider.reset_line(3, rows[2])


def test_reset_judgement_clear_in_a_low_half_is_an_error():
    rows = divider.reset_judgement(*reset_case(low=(4,)))
    assert rows[4]["low_half"] and rows[4]["errors"] == 1
    assert "in a CK low half" in divider.reset_line(5, rows[4])
    assert sum(row["errors"] for row in rows) == 1


def test_reset_judgement_clear_after_a_third_edge_is_an_error():
    case = reset_case()
    clear = list(case[5])
    clear[6] += 2 * T_RESET
    case[5] = clear
    rows = divider.reset_judgement(*case)
    assert rows[6]["edge"] == 3 and rows[6]["errors"] >= 1


def test_reset_judgement_a_short_or_long_first_period_is_an_error():
    rows = divider.reset_judgement(*reset_case(shift=((1, -1),)))
    assert rows[1]["phases"] == (6, 11) and rows[1]["errors"] == 1
    rows = divider.reset_judgement(*reset_case(shift=((0, -1),)))
    assert rows[0]["phases"] == (6, 11) and sum(row["errors"] for row in rows) == 1
    # a (6, 10) period: the first rise one cycle early and the fall with it
    case = reset_case()
    release = case[3][3]
    for edges in (6, 7):
        first = next(index for index, time in enumerate(case[edges]) if time > release)
        case[edges] = [time - T_RESET if index == first else time for index, time in enumerate(case[edges])]
    rows = divider.reset_judgement(*case)
    assert rows[3]["phases"] == (6, 10) and rows[3]["errors"] == 1


def test_reset_judgement_counts_fb_moves_while_rst_is_held():
    first, holds, _ = divider.reset_schedule(F_RESET, 7, 10)
    rise, fall = holds[2]
    rows = divider.reset_judgement(*reset_case(pulses=[(rise + 1.3 * T_RESET, rise + 1.8 * T_RESET)]))
    assert rows[3]["moves"] == 2 and rows[3]["errors"] == 2 and rows[3]["phases"] == (7, 10)
    assert sum(row["errors"] for row in rows) == 2
    # before the first release, from the supplies' ramp on
    rows = divider.reset_judgement(*reset_case(pulses=[(1e-9, 1.1e-9)]))
    assert rows[0]["moves"] == 2 and sum(row["errors"] for row in rows) == 2
    # high when the supplies came up, falling while RST is held
    case = reset_case()
    case[7] = [0.5e-9] + list(case[7])
    rows = divider.reset_judgement(*case)
    assert rows[0]["moves"] == 2 and rows[0]["errors"] == 2


def test_reset_judgement_a_release_without_a_whole_period_is_an_error():
    rows = divider.reset_judgement(*reset_case(no_fall=(5,)))
    assert rows[5]["phases"] is None and rows[5]["errors"] == 1
    assert "first period none whole" in divider.reset_line(6, rows[5])
    rows = divider.reset_judgement(*reset_case(early=(2,)))
    assert rows[2]["phases"] is None and rows[2]["errors"] == 1
    # clear that never falls leaves no edge and no period
    case = reset_case()
    case[5] = [time for index, time in enumerate(case[5]) if index != 7]
    rows = divider.reset_judgement(*case)
    assert rows[7]["edge"] is None and rows[7]["phases"] is None and rows[7]["errors"] == 2


@pytest.mark.parametrize("garble", ["ck_order", "ck_nan", "fb_nan", "rst_count", "rst_order", "before_up",
                                    "same_time", "split", "no_ck"])
def test_reset_judgement_refuses_garbled_input(garble):
    case = reset_case()
    if garble == "ck_order":
        case[0] = case[0][::-1]
    elif garble == "ck_nan":
        case[0] = numpy.where(numpy.arange(len(case[0])) == 40, numpy.nan, case[0])
    elif garble == "fb_nan":
        case[6] = list(case[6][:-1]) + [float("nan")]
    elif garble == "rst_count":
        case[4] = case[4][:-1]
    elif garble == "rst_order":
        case[4] = [time + 30 * T_RESET for time in case[4]]
    elif garble == "before_up":
        case[2] = case[3][0] + 1e-12
    elif garble == "same_time":
        case[7] = sorted(list(case[7]) + [case[6][0]])
    elif garble == "split":
        case[8] = 7.0
    elif garble == "no_ck":
        case[0] = case[0][case[0] > case[3][0]]
    with pytest.raises(divider.BenchError):
        divider.reset_judgement(*case)


def test_reset_split_prefers_7_10_then_the_first_trimmed():
    good = {"chg": {"code": 1}, "dis": {"code": 2}}
    failed = {"chg": {"failed": "no window"}, "dis": {"code": 2}}
    splits = [(10, 10), (7, 10)]
    assert divider.reset_split(splits, {(10, 10): good, (7, 10): good}) == (7, 10)
    assert divider.reset_split(splits, {(10, 10): good, (7, 10): failed}) == (10, 10)
    assert divider.reset_split([(10, 7), (7, 7)], {(10, 7): good, (7, 7): good}) == (10, 7)
    assert divider.reset_split(splits, {(10, 10): failed, (7, 10): failed}) is None


def test_reset_figures_sum_every_release_and_count_a_case_that_could_not_run():
    rows = divider.reset_judgement(*reset_case(low=(4,), shift=((1, -1),)))
    case = {"split": (7, 10), "ichg": 1, "idis": 2, "f_ck": F_RESET, "releases": rows, "result": object()}
    errors, lines = divider.reset_figures({"nominal": {"reset": case}, "seed11": {"reset": None},
                                           "seed29": {"checks": {}}})
    assert errors == 2 + divider.RESET_PHASES
    assert len(lines) == 1 + 8 + 1 and lines[0].startswith("nominal reset case at 7 + 10, 4.2500 GHz")
    assert divider.reset_figures({"nominal": {"checks": {}}}) == (None, [])


def test_reset_judgement_sees_swapped_edges():
    case = reset_case()
    # FB's rises taken for its falls: no period starts with a rise after clear
    swapped = list(case)
    swapped[6], swapped[7] = case[7], case[6]
    rows = divider.reset_judgement(*swapped)
    assert all(row["phases"] is None and row["errors"] >= 1 for row in rows)
    # CK's falls taken for its rises: clear then falls in what reads as a low half
    swapped = list(case)
    swapped[0], swapped[1] = case[1], case[0]
    rows = divider.reset_judgement(*swapped)
    assert all(row["low_half"] and row["errors"] >= 1 for row in rows)


def test_reset_judgement_counts_fb_left_high_by_a_raise():
    clean = divider.reset_judgement(*reset_case())
    assert [row["moves"] for row in clean] == [0] * 8 and sum(row["errors"] for row in clean) == 0
    rows = divider.reset_judgement(*reset_case(stuck=(3,)))
    assert rows[4]["moves"] == 1 and rows[4]["errors"] >= 1
    assert [row["errors"] for n, row in enumerate(rows) if n != 4] == [0] * 7
