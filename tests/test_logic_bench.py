import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


def case_file(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


def result(name, checks, status="done", figures=None):
    return json.dumps({"case": name, "status": status, "message": "", "figures": figures or {},
                       "checks": [{"name": check, "passed": passed, "detail": ""} for check, passed in checks]})


def test_band_gap_expands_in_order(tmp_path):
    path = case_file(tmp_path, '[[case]]\nname = "a"\nkind = "fail"\n[[case]]\nname = "gap"\nkind = "band_gap"\nsteps = 3\n')
    assert logic.expected_cases(path) == ["a", "gap_01", "gap_02", "gap_03"]


@pytest.mark.parametrize("text", ["", '[[case]]\nkind = "fail"\n', "[[case]\nname = 1"])
def test_unusable_case_file_raises(tmp_path, text):
    with pytest.raises(logic.BenchError):
        logic.expected_cases(case_file(tmp_path, text))


def test_missing_case_file_raises(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.expected_cases(tmp_path / "none.toml")


def test_results_follow_the_case_order(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(result("b", [("x", True)]) + "\n" + result("a", [("y", False)]) + "\n")
    assert [entry["case"] for entry in logic.read_results(path, ["a", "b"])] == ["a", "b"]


@pytest.mark.parametrize("lines", [
    ["{not json"],
    [json.dumps({"case": "a", "status": "done", "checks": [{"name": "x", "passed": "yes"}]})],
    [json.dumps({"case": "a", "status": "finished", "checks": []})],
    [result("b", [("x", True)])],
])
def test_garbled_or_missing_results_raise(tmp_path, lines):
    path = tmp_path / "results.jsonl"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic.BenchError):
        logic.read_results(path, ["a"])


def test_no_results_file_raises(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "results.jsonl", ["a"])


def test_summary_counts_every_missed_check():
    entries = [json.loads(result("good", [("x", True), ("y", True)])),
               json.loads(result("bad", [("x", False), ("y", True), ("z", False)])),
               json.loads(result("empty", []))]
    lines, failures, broken = logic.summary(entries)
    assert failures == 3 and broken == []
    assert lines[0].startswith("# case good: pass") and lines[1].startswith("# case bad: MISS")
    assert sum("missed:" in line for line in lines) == 2


def test_summary_lists_a_hang_as_broken():
    entries = [json.loads(result("stuck", [("x", True)], status="hang"))]
    lines, failures, broken = logic.summary(entries)
    assert broken == ["stuck"] and failures == 1 and "HANG" in lines[0]


def test_reset_unknown_is_read_once():
    assert logic.reset_unknown("build\nreset_unknown = 3\n") == 3
    for text in ("reset_unknown = \n", "nothing\n", "reset_unknown = 0\nreset_unknown = 0\n"):
        with pytest.raises(logic.BenchError):
            logic.reset_unknown(text)
