"""The loop filter RTL against a bit-exact Python copy of its arithmetic, cycle by cycle, in Icarus."""

import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tb" / "filter_vectors_tb.sv"

SET_POINT = 24
FINE_PRESET = 256
LFSR_SEED = 0xACE1
SEED = 20240
# G, alpha and beta of the tracking pair and of the acquisition gear at G = 5.5
TRACKING = (1408, 37, 12)
GEARED = (1408, 74, 192)


class VectorError(RuntimeError):
    pass


def advanced(state):
    """Eight steps of the Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1, shifting towards bit 15."""
    for _ in range(8):
        feedback = (state >> 15 ^ state >> 13 ^ state >> 12 ^ state >> 10) & 1
        state = (state << 1 | feedback) & 0xFFFF
    return state


def reference(lines, held=None):
    """FINE, sat_high and sat_low after each REF rising edge, for lines of
    (reset, ones, G, alpha, beta, preset, load, hold). held collects the cycles whose integral step
    was dropped at a rail, with the rail."""
    edge = 2 * SET_POINT + 1
    state = None
    updates = []
    for reset, ones, gain, alpha, beta, preset, load, hold in lines:
        if reset or state is None:
            state = {"kp": 0, "ki": 0, "lfsr": LFSR_SEED, "base": FINE_PRESET, "fine": FINE_PRESET, "integral": 0,
                     "accumulated": FINE_PRESET << 21, "last": 0, "high": 0, "low": 0}
        error = 2 * ones - edge
        following = advanced(state["lfsr"])
        if load:
            state.update(base=preset, fine=preset, integral=0, accumulated=preset << 21, last=0, high=0, low=0)
        elif not hold:
            windup = (state["high"] and state["last"] > 0) or (state["low"] and state["last"] < 0)
            if windup and held is not None:
                held.append((len(updates), "high" if state["high"] else "low"))
            step = 0 if windup else state["last"] * state["ki"]
            total = 16 * error * state["kp"] + step + state["accumulated"]
            code = total >> 21
            integral = state["integral"] + step
            if not -(1 << 32) <= integral < 1 << 32:
                raise VectorError(f"integrator {integral} leaves its 33 bits")
            state.update(fine=min(max(code, 0), 511), high=int(code > 511), low=int(code < 0), integral=integral,
                         accumulated=integral + (state["base"] << 21) + ((following & 0xFF) << 13), last=error)
        state.update(kp=gain * alpha, ki=gain * beta, lfsr=following)
        updates.append((state["fine"], state["high"], state["low"]))
    return updates


def read_record(path, count):
    """One (position, FINE, sat_high, sat_low) a REF cycle; a short, long or garbled record raises."""
    if not Path(path).is_file():
        raise VectorError(f"no record at {path}")
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not re.fullmatch(r"\d+ \d+ [01] [01]", line):
            raise VectorError(f"record line {number} is unreadable: {line!r}")
        rows.append(tuple(int(field) for field in line.split()))
    if len(rows) != count:
        raise VectorError(f"{len(rows)} records for {count} vector lines")
    return rows


def build(folder, filter_source=None):
    """Icarus build of the testbench, with a changed copy of the loop filter if one is given."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise VectorError("Icarus (iverilog, vvp) is not installed")
    sources = sorted(RTL.glob("*.sv"))
    if filter_source is not None:
        changed = folder / "loop_filter.sv"
        changed.write_text(filter_source)
        sources = [changed if path.name == "loop_filter.sv" else path for path in sources]
    program = folder / "filter_vectors.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-s", "filter_vectors_tb", "-o", str(program),
                           *map(str, sources), str(BENCH)], capture_output=True, text=True)
    if done.returncode:
        raise VectorError("iverilog failed: " + done.stderr[-600:])
    return program


def simulate(program, lines, folder):
    vectors, record = folder / "vectors.txt", folder / "record.txt"
    vectors.write_text("".join(" ".join(str(int(field)) for field in line) + "\n" for line in lines))
    record.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-N", str(program), f"+vectors={vectors}", f"+record={record}"],
                          capture_output=True, text=True, timeout=60)
    if done.returncode or f"cycles = {len(lines)}" not in done.stdout:
        raise VectorError(f"the testbench stopped: {(done.stdout + done.stderr)[-600:]}")
    return read_record(record, len(lines))


def line(ones, gains=TRACKING, reset=0, preset=FINE_PRESET, load=0, hold=0):
    return (reset, ones, *gains, preset, load, hold)


def sequence(seed=SEED):
    """A seeded run: noise about the code edge, phase steps, both rails with the integrator held,
    the gear change, HOLD, LOAD under HOLD, the largest gains and a reset part way."""
    draw = random.Random(seed)

    def noisy(centre, count, gains, spread=1.5):
        return [line(min(max(round(draw.gauss(centre, spread)), 0), 48), gains) for _ in range(count)]

    lines = [line(25, GEARED, reset=1)]
    lines += noisy(24.5, 30, GEARED) + noisy(32.5, 12, GEARED) + noisy(16.5, 12, GEARED)
    lines += noisy(24.5, 20, TRACKING)
    lines += [line(30, TRACKING, hold=1) for _ in range(4)] + noisy(24.5, 6, TRACKING)
    strong = (2048, 255, 255)
    lines += [line(30, strong, preset=470, load=1)] + noisy(40, 20, strong, 3) + noisy(10, 30, strong, 3)
    lines += noisy(4, 30, strong, 2) + noisy(37, 30, strong, 3)
    lines += [line(20, strong, preset=40, load=1, hold=1)] + [line(draw.randrange(49), strong) for _ in range(25)]
    largest = (4095, 255, 255)
    lines += [line(0, largest, preset=256, load=1)] + [line(draw.choice((0, 48)), largest) for _ in range(20)]
    lines += [line(26, GEARED, reset=1)] + noisy(24.5, 20, GEARED)
    return lines


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return build(tmp_path_factory.mktemp("filter_vectors"))


def fine_codes(rows):
    return [row[1] for row in rows]


def test_lfsr_first_outputs_by_hand():
    # worked bit by bit from 0xACE1: the low bytes are the feedback bits of each REF cycle, first at bit 7
    assert [advanced(LFSR_SEED), advanced(advanced(LFSR_SEED)), advanced(advanced(advanced(LFSR_SEED)))] == \
        [0xE1E4, 0xE455, 0x55DD]


def test_known_answer_proportional(program, tmp_path):
    # G 2, alpha 1/2 and 26 ones: e = +3 half codes, a step of 1.5 codes. The first update after reset
    # holds the preset (the gain registers start at 0), then floor(256 + 1.5 + u / 256) for u of
    # 0xE4, 0x55 and 0xDD, so 258, 257 and 258.
    lines = [line(26, (512, 128, 0), reset=1)] + [line(26, (512, 128, 0)) for _ in range(3)]
    assert fine_codes(simulate(program, lines, tmp_path)) == [256, 258, 257, 258]
    assert [update[0] for update in reference(lines)] == [256, 258, 257, 258]


def test_known_answer_integral(program, tmp_path):
    # G 2, beta 255/4096 and 30 ones: e = +11, an integral step of 11 x 130560 / 2^21 = 0.6848 code
    # that reaches FINE one update after the sample. 256, then floor(256 + 0.6848 + 0.8906) = 257,
    # floor(256 + 2 x 0.6848 + 0.3320) = 257 and floor(256 + 3 x 0.6848 + 0.8633) = 258.
    lines = [line(30, (512, 0, 255), reset=1)] + [line(30, (512, 0, 255)) for _ in range(3)]
    assert fine_codes(simulate(program, lines, tmp_path)) == [256, 257, 257, 258]
    assert [update[0] for update in reference(lines)] == [256, 257, 257, 258]


def test_seeded_sequence_matches_reference(program, tmp_path):
    lines = sequence()
    rows = simulate(program, lines, tmp_path)
    held = []
    expected = reference(lines, held)
    assert [row[0] for row in rows] == [entry[1] for entry in lines]
    mismatches = [(cycle, row[1:], want) for cycle, (row, want) in enumerate(zip(rows, expected)) if row[1:] != want]
    assert not mismatches, f"{len(mismatches)} cycles differ, first {mismatches[0]}"

    # the run holds the integrator at both rails for several cycles, and leaves each
    high = [cycle for cycle, (_, sat_high, _) in enumerate(expected) if sat_high]
    low = [cycle for cycle, (_, _, sat_low) in enumerate(expected) if sat_low]
    assert sum(rail == "high" for _, rail in held) >= 5 and sum(rail == "low" for _, rail in held) >= 5
    assert any(not expected[cycle + 1][1] for cycle in high[:-1]) and any(not expected[cycle + 1][2] for cycle in low[:-1])


MUTATIONS = {
    "proportional sign": [
        ("assign total = ready + $signed(rows[0]) + $signed(rows[1]) + $signed(rows[2]) + $signed(rows[3])",
         "assign total = ready + $signed({3'b0, edge_product, 5'b0}) - $signed(rows[0]) - $signed(rows[1]) - $signed(rows[2]) - $signed(rows[3])"),
        ("+ $signed(rows[4]) + $signed(rows[5]);", "- $signed(rows[4]) - $signed(rows[5]);"),
    ],
    "KP doubled": [("kp <= gain * alpha;", "kp <= 2 * gain * alpha;")],
    "KI doubled": [("ki <= gain * beta;", "ki <= 2 * gain * beta;")],
    "integral sign": [("assign integral_step = windup ? 27'sd0 : last_error * $signed({1'b0, ki});",
                       "assign integral_step = windup ? 27'sd0 : -(last_error * $signed({1'b0, ki}));")],
}


@pytest.mark.parametrize("name", MUTATIONS)
def test_changed_arithmetic_fails_the_comparison(name, tmp_path):
    source = (RTL / "loop_filter.sv").read_text()
    for original, changed in MUTATIONS[name]:
        if source.count(original) != 1:
            raise VectorError(f"the text to change for '{name}' is not in loop_filter.sv once: {original}")
        source = source.replace(original, changed)
    program = build(tmp_path, source)
    lines = sequence()
    rows = simulate(program, lines, tmp_path)
    assert [row[1:] for row in rows] != reference(lines)


@pytest.mark.parametrize("text", ["", "12 256 0\n", "12 256 0 0\n12 256 0 x\n", "12 256 0 2\n"])
def test_garbled_or_short_record_raises(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(VectorError):
        read_record(path, 2 if text.count("\n") >= 2 else 1)


def test_missing_record_raises(tmp_path):
    with pytest.raises(VectorError):
        read_record(tmp_path / "none.txt", 1)
