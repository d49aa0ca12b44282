import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import splits_table  # noqa: E402

FIGURES = {name: str(index) for index, (name, _) in enumerate(splits_table.COLUMNS)}


def log_text(**changes):
    figures = dict(FIGURES, locked="1")
    figures.update(changes)
    return "# presets\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_row_keeps_each_figure_in_its_column():
    cells = splits_table.row("ss-17-7-10", log_text(lock_cycle="16", last_error_codes="-1")).split(" | ")
    titles = [title for _, title in splits_table.COLUMNS]
    assert cells[0] == "| ss" and cells[1] == "17 = 7 + 10"
    assert cells[2 + titles.index("lock cycle")] == "16"
    assert cells[2 + titles.index("last error (codes)")] == "-1"


def test_split_order_is_kept():
    assert "17 = 10 + 7" in splits_table.row("tt-17-10-7", log_text())
    assert "17 = 7 + 10" in splits_table.row("tt-17-7-10", log_text())


def test_stopped_bench_is_a_row_that_says_so():
    text = "# presets\nloop bench stopped: K_dco has the wrong sign\nloop bench exit 1\n"
    line = splits_table.row("ff-14-7-7", text)
    assert "| 0 (loop bench stopped: K_dco has the wrong sign) |" in line


def test_unlocked_run_keeps_its_zero():
    line = splits_table.row("tt-20-10-10", log_text(locked="0"))
    assert line.split(" | ")[2] == "0"


@pytest.mark.parametrize("text", ["", "# presets only\n", "locked = 1\nlock_cycle = 16\n"])
def test_log_without_figures_or_stop_fails(text):
    with pytest.raises(splits_table.TableError):
        splits_table.row("tt-20-10-10", text)


@pytest.mark.parametrize("name", ["tt-20-10-9", "nokit-20-10-10", "tt-20-10"])
def test_bad_log_name_fails(name):
    with pytest.raises(splits_table.TableError):
        splits_table.row(name, log_text())


def test_missing_log_fails(tmp_path):
    with pytest.raises(splits_table.TableError):
        splits_table.table(tmp_path)


def test_cases_cover_every_modulus_and_both_splits_of_17():
    moduli = [int(case.split("-")[0]) for case in splits_table.CASES]
    assert sorted(set(moduli)) == list(range(14, 21))
    assert {"17-7-10", "17-10-7"} <= set(splits_table.CASES)
    for case in splits_table.CASES:
        modulus, low, high = map(int, case.split("-"))
        assert low + high == modulus and 7 <= low <= 10 and 7 <= high <= 10


def test_makefile_runs_the_cases_of_the_table():
    makefile = (Path(__file__).resolve().parent.parent / "Makefile").read_text()
    line = next(line for line in makefile.splitlines() if line.startswith("SPLIT_CASES"))
    assert tuple(line.split(":=", 1)[1].split()) == splits_table.CASES


def test_table_has_a_row_for_every_corner_and_case(tmp_path):
    for corner in splits_table.CORNERS:
        for case in splits_table.CASES:
            (tmp_path / f"{corner}-{case}.log").write_text(log_text())
    lines = splits_table.table(tmp_path).splitlines()
    assert len(lines) == 2 + 3 * len(splits_table.CASES)
    assert "| ss | 19 = 10 + 9 |" in "\n".join(lines)


def test_missing_log_is_a_not_run_row_only_when_asked(tmp_path):
    (tmp_path / "ss-19-10-9.log").write_text(log_text(lock_cycle="16"))
    with pytest.raises(splits_table.TableError, match="missing log"):
        splits_table.table(tmp_path)
    lines = splits_table.table(tmp_path, not_run=True).splitlines()
    assert len(lines) == 2 + 3 * len(splits_table.CASES)
    assert all(len(line.split("|")) == len(lines[0].split("|")) for line in lines)
    assert "| tt | 14 = 7 + 7 | not run |" in lines[2]
    ran = next(line for line in lines if "| ss | 19 = 10 + 9 |" in line)
    assert ran.split(" | ")[2] == "1" and "not run" not in ran
    # a log that is there but garbled still fails
    (tmp_path / "ff-20-10-10.log").write_text("# presets only\n")
    with pytest.raises(splits_table.TableError):
        splits_table.table(tmp_path, not_run=True)
