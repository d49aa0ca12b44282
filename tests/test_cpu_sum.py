import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_sum  # noqa: E402


def write(folder, bench, corner, text, wall_s=30.0):
    place = folder / bench / (corner or "")
    place.mkdir(parents=True, exist_ok=True)
    (place / "command.log.cmd").write_text("python3 benches/x.py\n")
    (place / "command.log").write_text(text)
    start = (place / "command.log.cmd").stat().st_mtime
    os.utime(place / "command.log", (start + wall_s, start + wall_s))


def test_sign_off_runs_every_bench_at_every_corner():
    runs = cpu_sum.bench_runs()
    assert ("loop", "ff") in runs and ("divider", "ss") in runs and ("dco", "tt") in runs
    assert ("logic", None) in runs and ("logic", "tt") not in runs


def test_sum_and_table_known_answer(tmp_path):
    write(tmp_path, "loop", "tt", "spur_dbc = -41\nbench_cpu_s = 1800.0\n", wall_s=600)
    write(tmp_path, "loop", "ff", "bench_cpu_s = 3000.0\n")
    write(tmp_path, "logic", "tt", "bench_cpu_s = 60.0\n")
    times = cpu_sum.read(tmp_path, [("loop", "tt"), ("loop", "ff"), ("logic", None)])
    assert times[("loop", "tt")] == pytest.approx((1800.0, 600.0), abs=0.01)
    text, total = cpu_sum.table(times)
    assert total == pytest.approx(81.0)
    assert "| loop | 30.0 (10.0) | 50.0 (0.5) |  |" in text
    assert "81.0 CPU minutes" in text and "within" in text


def test_the_last_cpu_line_counts_in_either_order():
    assert cpu_sum.cpu_s("bench_cpu_s = 10.0\nbench_cpu_s = 20.0\n") == 20.0
    assert cpu_sum.cpu_s("bench_cpu_s = 20.0\nbench_cpu_s = 10.0\n") == 10.0
    assert cpu_sum.cpu_s("cpu_s = 99\nbench_cpu_s = 5.5\n") == 5.5


def test_over_budget_is_said(tmp_path):
    write(tmp_path, "loop", "tt", f"bench_cpu_s = {60.0 * (cpu_sum.BUDGET_MIN + 1)}\n")
    text, _ = cpu_sum.table(cpu_sum.read(tmp_path, [("loop", "tt")]))
    assert "over" in text


@pytest.mark.parametrize("text, message", [("spur_dbc = -41\n", "no bench_cpu_s"),
                                           ("bench_cpu_s = lots\n", "not a number"),
                                           ("bench_cpu_s = nan\n", "not a CPU time")])
def test_a_garbled_log_fails(tmp_path, text, message):
    write(tmp_path, "dco", "tt", text)
    with pytest.raises(cpu_sum.SumError, match=message):
        cpu_sum.read(tmp_path, [("dco", "tt")])


def test_a_missing_log_fails(tmp_path):
    write(tmp_path, "dco", "tt", "bench_cpu_s = 1\n")
    with pytest.raises(cpu_sum.SumError, match="no command.log"):
        cpu_sum.read(tmp_path, [("dco", "tt"), ("dco", "ss")])
    assert cpu_sum.main([str(tmp_path)]) == 1


def test_a_bench_with_no_corners_runs_once(tmp_path):
    write(tmp_path, "logic", "tt", "bench_cpu_s = 60.0\n")
    write(tmp_path, "logic", "ss", "bench_cpu_s = 60.0\n")
    with pytest.raises(cpu_sum.SumError, match="2 runs"):
        cpu_sum.read(tmp_path, [("logic", None)])
