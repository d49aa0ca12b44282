import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import compare_runs  # noqa: E402


def log(folder, bench, corner, text):
    place = folder / bench / corner
    place.mkdir(parents=True, exist_ok=True)
    (place / "command.log").write_text(text)


def test_every_row_of_the_configuration_is_listed():
    found, corners = compare_runs.rows()
    names = {name for name, *_ in found}
    assert corners == ["tt", "ss", "ff"]
    assert {"dco_fine_step", "idle_tone", "jitter"} <= names
    assert ("idle_tone", "model", "idle_tone_dbc", False) in found


def test_figures_side_by_side(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    log(before, "model", "tt", "# idle tone\nidle_tone_dbc = -40.54\nidle_tone_dbc = -41.00\n")
    log(after, "model", "tt", "idle_tone_dbc = -46.10\n")
    log(after, "model", "ss", "jitter_ps = 1.8\n")
    text = compare_runs.table(before, after)
    line = next(line for line in text.splitlines() if line.startswith("| idle_tone |"))
    # the last value printed counts, a missing run and a missing figure say so
    assert line.startswith("| idle_tone | -41.00 | -46.10 | no log | not printed | no log | no log |")


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(compare_runs.CompareError):
        compare_runs.table(tmp_path / "none", tmp_path)
    assert compare_runs.main([str(tmp_path / "none"), str(tmp_path)]) == 1
