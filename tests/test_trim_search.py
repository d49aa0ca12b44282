import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fdcc_dac  # noqa: E402
import trim_search  # noqa: E402


def window_counts(low, high, target):
    """Counts of a DAC whose window of the target lies between two currents, in coarse units."""
    width = high / low

    def count(code):
        current = fdcc_dac.units(code)
        if current < low:
            return min(15, target + 1 + int((low - current) / (low * (width - 1)) + 0.0))
        if current >= high:
            return max(1, target - 1 - int((current - high) / (high * (width - 1))))
        return target
    return count


def test_known_window_is_centred():
    # window 100 to 111 units: coarse 94 at fine 0 is 79 units, below it, and the edges sit on fine codes
    found = trim_search.search(window_counts(100.0, 111.0, 10), 10)
    current = fdcc_dac.units(found["code"])
    assert 100.0 <= current < 111.0
    assert abs(current - 105.5) < 1.5
    low = fdcc_dac.units(fdcc_dac.code(found["coarse"], found["low_edge"]))
    high = fdcc_dac.units(fdcc_dac.code(found["coarse"], found["high_edge"]))
    assert low >= 100.0 > fdcc_dac.units(fdcc_dac.code(found["coarse"], found["low_edge"] - 1))
    assert high >= 111.0 > fdcc_dac.units(fdcc_dac.code(found["coarse"], found["high_edge"] - 1))


def test_swapped_count_direction_fails():
    # more current must count less; a DAC wired the other way never closes its window
    backwards = lambda code: 20 - window_counts(100.0, 111.0, 10)(code)
    with pytest.raises(trim_search.TrimFailed):
        trim_search.search(backwards, 10)


def test_window_below_the_table_fails():
    with pytest.raises(trim_search.TrimFailed, match="first coarse"):
        trim_search.search(window_counts(5.0, 5.6, 10), 10)


def test_window_wider_than_the_sweep_fails():
    with pytest.raises(trim_search.TrimFailed, match="past fine"):
        trim_search.search(window_counts(100.0, 160.0, 10), 10)


def test_rtl_search_gives_the_same_code(tmp_path):
    # the RTL on a table of counts and this model on the same counts settle on the same code
    build = tmp_path / "trim_table"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "rtl" / "coarse_codes.sv"),
                    str(ROOT / "rtl" / "trim_search.sv"), str(ROOT / "tb" / "trim_table_tb.sv")], check=True)
    chance = random.Random(7)
    cases = [(100.0, 111.0, 10), (40.0, 46.7, 7), (180.0, 202.0, 9), (60.0, 67.5, 8)]
    cases += [(low, low * chance.uniform(1.1, 1.2), chance.randint(7, 10)) for low in
              (chance.uniform(30, 200) for _ in range(4))]
    for low, high, target in cases:
        count = window_counts(low, high, target)
        (tmp_path / "counts.hex").write_text("\n".join(f"{count(value):x}" for value in range(8192)) + "\n")
        result = subprocess.run(["vvp", "-n", str(build), f"+target={target}"], cwd=tmp_path, check=True,
                                capture_output=True, text=True).stdout
        line = [text for text in result.splitlines() if text.startswith("RESULT")]
        assert len(line) == 1, result
        try:
            expected = f"RESULT finished {trim_search.search(count, target)['code']}"
        except trim_search.TrimFailed as failure:
            expected = "RESULT missing" if "first coarse" in str(failure) or "past fine" in str(failure) else "RESULT broken"
        assert line[0] == expected, (low, high, target)
