import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


def write_log(folder, lines):
    (folder / "loop_log.txt").write_text("\n".join(lines) + "\n")


def word(ones):
    return "0" * (48 - ones) + "1" * ones


def test_read_log_decodes_word_and_time(tmp_path):
    write_log(tmp_path, [f"4001000 {word(27)} 3 259 0 0"])
    record = loop.read_log(tmp_path)[0]
    assert record["time"] == pytest.approx(4.001e-9)
    assert sum(record["q"]) == 27 and record["q"][0] == 1 and record["q"][47] == 0
    assert (record["error"], record["fine"], record["locked"]) == (3, 259, 0)


@pytest.mark.parametrize("line", ["4001000 0101 3 259 0 0", f"4001000 {word(3)} 3 259 0", f"4001000 {'2' * 48} 3 259 0 0"])
def test_read_log_garbled_line_fails(tmp_path, line):
    write_log(tmp_path, [line])
    with pytest.raises(loop.BenchError):
        loop.read_log(tmp_path)


def test_read_log_missing_file_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.read_log(tmp_path)


def settling_log(errors, locked):
    lines = [f"1000 {'x' * 48} 0 256 0 0"]
    for cycle, (error, lock) in enumerate(zip(errors, locked), 1):
        lines.append(f"{cycle * 4000000 + 1000} {word(24 + error)} {error} 256 {lock} 0")
    return lines


def test_loop_figures_locks_and_takes_last_error(tmp_path):
    errors = [15, 11, 6, 2] + [1, -1] * 18
    write_log(tmp_path, settling_log(errors + [0, 0], [0] * 19 + [1] * 23))
    figures = loop.loop_figures(loop.read_log(tmp_path), 2e-9)
    assert (figures["locked"], figures["lock_cycle"], figures["asserted"]) == (1, 4, 20)
    assert figures["last_error"] == -1 and figures["errors"][0] == 15


def test_loop_figures_lock_before_the_count_is_not_earned(tmp_path):
    errors = [15, 11, 6, 2] + [1, -1] * 18
    write_log(tmp_path, settling_log(errors, [0] * 5 + [1] * 35))
    figures = loop.loop_figures(loop.read_log(tmp_path), 2e-9)
    assert (figures["locked"], figures["earned"]) == (0, False)


def test_loop_figures_unknown_word_in_window_fails(tmp_path):
    write_log(tmp_path, [f"{cycle * 4000000} {'x' * 48} 0 256 1 0" for cycle in range(1, 43)])
    with pytest.raises(loop.BenchError):
        loop.loop_figures(loop.read_log(tmp_path), 2e-9)


def test_loop_figures_short_record_fails(tmp_path):
    write_log(tmp_path, [f"{cycle * 4000000} {word(24)} 0 256 1 0" for cycle in range(1, 20)])
    with pytest.raises(loop.BenchError):
        loop.loop_figures(loop.read_log(tmp_path), 2e-9)


def test_ref_edges_step_moves_later_edges_earlier():
    edges = loop.ref_edges(1e-9, 30e-12, 5)
    assert edges[1] - edges[0] == pytest.approx(loop.T_REF)
    assert edges[loop.STEP_CYCLE - 1] - edges[loop.STEP_CYCLE - 2] == pytest.approx(loop.T_REF - 30e-12)
    assert edges[-1] - edges[-2] == pytest.approx(loop.T_REF)


def test_gain_code_known_answer():
    # 7.5 ps stage, 5 GHz, -1.2 MHz a code: G = 7.5e-12 * 5e9 / (1.2e6 * 4e-9) = 7.8125
    assert loop.gain_code(7.5e-12, 5e9, -1.2e6) == 2000
    assert loop.gain_code(7.5e-12, 5e9, -2.4e6) == 1000
    with pytest.raises(loop.BenchError):
        loop.gain_code(7.5e-12, 5e9, -1e3)


@pytest.mark.parametrize("kdco", [1.2e6, 0.0])
def test_gain_code_refuses_a_dco_that_speeds_up_with_fine(kdco):
    with pytest.raises(loop.BenchError, match="negative K_dco"):
        loop.gain_code(7.5e-12, 5e9, kdco)


def test_start_preset_is_far_enough_on_the_chosen_side():
    assert loop.start_preset(210.3, 1) == 227
    assert loop.start_preset(210.3, -1) == 193
    assert all(abs(loop.start_preset(lock, sign) - lock) >= 16 for lock in (200.0, 200.5, 200.49) for sign in (1, -1))
    with pytest.raises(loop.BenchError):
        loop.start_preset(40.0, -1)


def test_step_cap_follows_the_stage_delay_and_the_dco_period():
    assert loop.step_cap(5.46e-12) == pytest.approx(2.457e-12)
    assert loop.step_cap(7.0e-12) == pytest.approx(3.15e-12)
    assert loop.step_cap(20e-12) == pytest.approx(5e-12)
    assert loop.step_cap(7.0e-12, 5e9) == pytest.approx(2.5e-12)
    assert loop.step_cap(7.0e-12, 3.5e9) == pytest.approx(3.15e-12)
