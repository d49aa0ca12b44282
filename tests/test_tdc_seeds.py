import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngrun  # noqa: E402
import tdc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12


def chain(start, delays):
    return start + numpy.cumsum(delays)


def even_runs(scale=1.0):
    return {name: numpy.full(tdc.STAGES, 7 * PS * scale) for name in tdc.RUNS}


# stage delays

def test_stage_delays_known_answer():
    delays = numpy.full(tdc.STAGES, 7 * PS)
    delays[5] = 14 * PS
    delays[0] = 3 * PS
    found = tdc.stage_delays(2 * PS, chain(2 * PS, delays))
    assert found == pytest.approx(delays, abs=1e-18)


def test_stage_delays_keep_their_sign():
    taps = chain(0.0, numpy.full(tdc.STAGES, 7 * PS))
    assert numpy.all(tdc.stage_delays(taps[-1] + 7 * PS, taps[::-1]) < 0)


def test_stage_delays_need_every_tap():
    taps = chain(0.0, numpy.full(tdc.STAGES, 7 * PS))
    with pytest.raises(tdc.BenchError, match="47 tap"):
        tdc.stage_delays(0.0, taps[:-1])


def test_stage_delays_refuse_a_missing_crossing():
    taps = chain(0.0, numpy.full(tdc.STAGES, 7 * PS))
    taps[10] = numpy.nan
    with pytest.raises(tdc.BenchError, match="not a number"):
        tdc.stage_delays(0.0, taps)


# spread over nominal and seeds

def test_spread_known_answer():
    runs = even_runs()
    runs["nominal"][3] = 12 * PS
    runs[tdc.RUNS[1]][40] = 2 * PS
    spread = tdc.stage_spread(runs)
    assert spread["max"] == pytest.approx(12 * PS)
    assert spread["min"] == pytest.approx(2 * PS)
    assert spread["mean"] == pytest.approx((3 * tdc.STAGES * 7 + 5 - 5) * PS / (3 * tdc.STAGES))
    assert spread["max_lsb"] == pytest.approx(12 / (7 + 5 / tdc.STAGES))
    assert spread["min_lsb"] == pytest.approx(2 / (7 - 5 / tdc.STAGES))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_spread_picks_the_worst_run_either_way(order):
    first, second = (tdc.RUNS[k] for k in order)
    runs = even_runs()
    runs[first][7] = 9 * PS
    runs[first][8] = 6 * PS
    runs[second][20] = 10 * PS
    runs[second][21] = 5 * PS
    spread = tdc.stage_spread(runs)
    assert spread["max"] == pytest.approx(10 * PS)
    assert spread["min"] == pytest.approx(5 * PS)


def test_spread_lsb_is_against_each_runs_own_mean():
    # A slow run with a long stage in picoseconds is a narrower code than a fast run's shorter one.
    runs = even_runs()
    runs["nominal"] = numpy.full(tdc.STAGES, 10 * PS)
    runs["nominal"][0] = 13 * PS
    runs[tdc.RUNS[2]][0] = 12 * PS
    spread = tdc.stage_spread(runs)
    assert spread["max"] == pytest.approx(13 * PS)
    assert spread["max_lsb"] == pytest.approx(12 / (7 + 5 / tdc.STAGES))


def test_spread_needs_every_run():
    runs = even_runs()
    del runs[tdc.RUNS[2]]
    with pytest.raises(tdc.BenchError, match=tdc.RUNS[2]):
        tdc.stage_spread(runs)


def test_spread_refuses_a_short_run():
    runs = even_runs()
    runs[tdc.RUNS[1]] = runs[tdc.RUNS[1]][:-2]
    with pytest.raises(tdc.BenchError, match="not 48"):
        tdc.stage_spread(runs)


# bubbles

def test_bubble_words():
    assert tdc.is_thermometer([1, 1, 1, 0, 0])
    assert tdc.is_thermometer([0, 0, 0])
    assert not tdc.is_thermometer([1, 0, 1, 0, 0])
    assert not tdc.is_thermometer([0, 1, 1])


# run files

def hand_files(folder):
    return ngrun.corner_files("tt", folder)


def test_nominal_run_keeps_the_corner_files(tmp_path):
    header, netlist = hand_files(tmp_path)
    assert tdc.run_files("nominal", header, netlist, tmp_path / "nominal") == (header, netlist)


def test_seed_run_offsets_every_tdc_finfet(tmp_path):
    header, netlist = hand_files(tmp_path)
    seed_header, cells = tdc.run_files("seed29", header, netlist, tmp_path / "seed29")
    seeds = re.findall(r"(?im)^\.options?\b.*\bseed\s*=\s*(\d+)", Path(seed_header).read_text())
    assert seeds == ["29"]

    text = Path(cells).read_text()
    for name in tdc.SUBCIRCUITS:
        body = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text).group(0)
        finfets = re.findall(r"(?m)^N\S*\s.*$", body)
        assert finfets
        assert all("delvtrand={agauss(0,0.02,1)}" in line for line in finfets)
    outside = re.sub(r"(?ims)^\.subckt\s+tdc\w*\s.*?^\.ends", "", text)
    assert "delvtrand" not in outside


def test_unknown_seed_fails(tmp_path):
    header, netlist = hand_files(tmp_path)
    with pytest.raises(tdc.BenchError, match="seed7"):
        tdc.run_files("seed7", header, netlist, tmp_path / "seed7")


def test_netlist_without_the_tdc_fails(tmp_path):
    header, _ = hand_files(tmp_path)
    netlist = tmp_path / "other.spice"
    netlist.write_text((ROOT / "circuits" / "prescaler.sp").read_text())
    with pytest.raises(ngrun.SimulationError, match="tdc"):
        tdc.run_files("seed11", header, netlist, tmp_path / "seed11")


# the seeds reach the simulator

CHAIN = """* four TDC stages
.include {header}
.include {cells}
Vdd VDD 0 {{vdd}}
Vin in 0 PULSE(0 {{vdd}} 20p 10p 10p 200p 400p)
X0 in n0 VDD 0 tdc_inv
X1 n0 n1 VDD 0 tdc_inv
X2 n1 n2 VDD 0 tdc_inv
X3 n2 n3 VDD 0 tdc_inv
X4 n3 n4 VDD 0 tdc_inv
.option method=trap
.tran 0.5p 150p 0 1p
.meas tran d1 trig v(n0) val={half} fall=1 targ v(n1) val={half} rise=1
.meas tran d2 trig v(n1) val={half} rise=1 targ v(n2) val={half} fall=1
.meas tran d3 trig v(n2) val={half} fall=1 targ v(n3) val={half} rise=1
"""


def chain_delays(tmp_path, name):
    header, netlist = hand_files(tmp_path)
    header, cells = tdc.run_files(name, header, netlist, tmp_path / name)
    deck = CHAIN.format(header=header, cells=cells, half=ngrun.corner_vdd("tt") / 2)
    measures = ngrun.run(deck, tmp_path / name / "run", 150e-12).measures
    return numpy.array([measures[f"d{k}"] for k in (1, 2, 3)])


def test_seeds_draw_their_own_offsets(tmp_path):
    nominal = chain_delays(tmp_path, "nominal")
    first, second = (chain_delays(tmp_path, name) for name in list(ngrun.SEEDS))
    assert nominal == pytest.approx(numpy.full(3, nominal.mean()), rel=0.08)
    assert numpy.all((nominal > 3 * PS) & (nominal < 12 * PS))
    # each instance draws afresh, and the two seeds differ
    assert numpy.ptp(first - nominal) > 0.02 * nominal.mean()
    assert numpy.max(numpy.abs(first - second)) > 0.02 * nominal.mean()


# seed sweeps against their own taps

def sweep_of(taps, instant, step):
    offsets = numpy.arange(taps[0] - instant - 7 * PS, taps[-1] - instant + 7 * PS, step)
    return offsets, numpy.searchsorted(taps, offsets + instant, side="right")


def test_counts_that_follow_the_taps_agree():
    delays = numpy.full(tdc.STAGES, 7 * PS)
    delays[20:30] = 9 * PS
    taps = chain(0.0, delays)
    offsets, counts = sweep_of(taps, 40 * PS, 14.6 * PS)
    assert tdc.count_error(offsets, counts, taps) == 0
    counts[8] -= 1
    assert tdc.count_error(offsets, counts, taps) == 1


def test_counts_of_a_stretched_sweep_disagree():
    taps = chain(0.0, numpy.full(tdc.STAGES, 7 * PS))
    offsets, counts = sweep_of(taps, 40 * PS, 14.6 * PS)
    assert tdc.count_error(offsets * 1.1, counts, taps) > 1
    assert tdc.count_error(offsets / 1.1, counts, taps) > 1


def test_counts_all_outside_the_chain_fail():
    taps = chain(0.0, numpy.full(tdc.STAGES, 7 * PS))
    with pytest.raises(tdc.BenchError, match="no count inside"):
        tdc.count_error(numpy.array([0.0, 1.0]), numpy.array([0, tdc.STAGES]), taps)
