import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngrun  # noqa: E402

RC = """rc step
vin in 0 pulse(0 1 10p 1p 1p 1n 2n)
r1 in out 1k
c1 out 0 1p
.tran 1p {stop}
"""


def test_good_run_gives_measures_and_vectors(tmp_path):
    deck = RC.format(stop="3n") + ".meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
    result = ngrun.run(deck, tmp_path, 3e-9, vectors=["v(out)"])
    assert result.measures["delay"] == pytest.approx(0.693e-9, rel=0.02)
    assert result.data["time"][-1] == pytest.approx(3e-9)
    assert result.steps > 100


def test_failed_measure_raises(tmp_path):
    deck = RC.format(stop="3n") + ".meas tran never when v(out)=5\n"
    with pytest.raises(ngrun.SimulationError, match="never"):
        ngrun.run(deck, tmp_path, 3e-9)


def test_short_run_raises(tmp_path):
    with pytest.raises(ngrun.SimulationError, match="short of"):
        ngrun.run(RC.format(stop="1n"), tmp_path, 3e-9)


def test_unknown_subcircuit_raises(tmp_path):
    with pytest.raises(ngrun.SimulationError):
        ngrun.run(RC.format(stop="1n") + "x1 in out nokit_cell\n", tmp_path, 1e-9)


def test_unknown_kit_cell_raises(tmp_path):
    with pytest.raises(ngrun.SimulationError, match="nokit"):
        ngrun.kit_cells(["INVx1_nokit"], tmp_path)


def test_kit_cell_is_renamed_for_ngspice(tmp_path):
    text = ngrun.kit_cells(["INVx1_ASAP7_75t_L"], tmp_path).read_text()
    assert ".subckt INVx1_ASAP7_75t_L" in text and ".subckt PM_INVx1_ASAP7_75t_L%A" in text
    assert "\nNM0 " in text and " W=" not in text


def test_corner_header_follows_limits():
    text = ngrun.header_text("ss")
    assert "7nm_SS.pm" in text and ".temp 125" in text and ".param vdd=0.665" in text and ".param cscale=1.15" in text
    with pytest.raises(ngrun.SimulationError):
        ngrun.header_text("nokit")


def test_parallel_runs_keep_their_own_cpu(tmp_path):
    # a long run beside a short one: each reports its own CPU, never the sum of both
    import concurrent.futures
    decks = {"long": RC.format(stop="150n").replace(".tran 1p", ".tran 0.1p"), "short": RC.format(stop="3n")}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(ngrun.run, deck, tmp_path / name, 150e-9 if name == "long" else 3e-9)
                for name, deck in decks.items()}
        results = {name: job.result() for name, job in jobs.items()}
    assert results["long"].cpu_s > 0.2
    assert results["short"].cpu_s < 0.5 * results["long"].cpu_s
