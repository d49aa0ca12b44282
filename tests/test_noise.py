import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
# written by ngspice (wrdata of a .noise run) from one of benches/noise.py's bias-point decks of an inverter at tt
TABLE = CASES / "noise_point_inverter.txt"
PS = 1e-12
FC = 1e-15


def grid(count):
    return numpy.arange(count) / count


# phase noise from the ISF

def test_sinusoidal_isf_with_white_noise_known_answer():
    # Gamma = cos(x) over q_max = 100 fC, 1e-22 A^2/Hz white at one node:
    # L(1 MHz) = Gamma_rms^2 / q_max^2 * S / (2 w^2) = 0.5 / 1e-26 * 1e-22 / (2 (2 pi 1e6)^2) = 6.333e-11
    phases = grid(64)
    sensitivity = numpy.cos(2 * math.pi * phases) / (100 * FC)
    white = numpy.full(16, 1e-22)
    found = noise.phase_noise(phases, sensitivity, grid(16), white, numpy.zeros((1, 16)), stages=1)
    assert 10 ** (found["l_dbc_hz"] / 10) == pytest.approx(6.333e-11, rel=2e-3)
    assert found["corner_hz"] == 0


def test_every_stage_adds_its_own_noise():
    phases = grid(64)
    sensitivity = numpy.cos(2 * math.pi * phases) / (100 * FC)
    one = noise.phase_noise(phases, sensitivity, grid(16), numpy.full(16, 1e-22), numpy.zeros((1, 16)), stages=1)
    three = noise.phase_noise(phases, sensitivity, grid(16), numpy.full(16, 1e-22), numpy.zeros((1, 16)), stages=3)
    assert three["l_dbc_hz"] - one["l_dbc_hz"] == pytest.approx(10 * math.log10(3), abs=1e-6)


def test_flicker_corner_follows_the_dc_part_of_the_isf():
    # Gamma = 0.5 + cos(x) with stationary 1/f noise of corner f1: corner = f1 (Gamma_dc / Gamma_rms)^2 = f1 / 3
    phases = grid(64)
    sensitivity = (0.5 + numpy.cos(2 * math.pi * phases)) / (100 * FC)
    white = numpy.full(16, 1e-22)
    flicker = numpy.full((1, 16), 1e-22 * 3e6)
    found = noise.phase_noise(phases, sensitivity, grid(16), white, flicker, stages=1)
    assert found["corner_hz"] == pytest.approx(1e6, rel=2e-3)
    white_only = noise.phase_noise(phases, sensitivity, grid(16), white, numpy.zeros((1, 16)), stages=1)
    assert found["l_dbc_hz"] - white_only["l_dbc_hz"] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_devices_on_opposite_half_cycles_add_in_power():
    # sin over one half of the cycle each: mean(h a) = +-sqrt(K) / pi, so the term is 2 K / pi^2, not 0
    phases = grid(400)
    noise_phases = (numpy.arange(400) + 0.5) / 400
    sensitivity = numpy.sin(2 * math.pi * phases)
    first = numpy.where(noise_phases < 0.5, 1.0, 0.0)
    found = noise.phase_noise(phases, sensitivity, noise_phases, numpy.full(400, 1.0),
                              numpy.vstack((first, 1 - first)), stages=1)
    assert found["flicker_term"] == pytest.approx(2 / math.pi ** 2, rel=0.02)


@pytest.mark.parametrize("bad", ["nan", "negative", "short"])
def test_phase_noise_refuses_bad_input(bad):
    phases = grid(16)
    sensitivity = numpy.cos(2 * math.pi * phases)
    white = numpy.full(16, 1e-22)
    if bad == "nan":
        white[3] = numpy.nan
    elif bad == "negative":
        white[3] = -1e-22
    else:
        white = white[:15]
    with pytest.raises(noise.NoiseError):
        noise.phase_noise(phases, sensitivity, grid(16), white, numpy.zeros((1, 16)))


# ISF from zero crossings

def synthetic_runs(shifts, period=200 * PS, cycles=40, start=8, spacing=3):
    """Six crossings a cycle; each kick delays every crossing after it by the phase it removes."""
    reference = numpy.arange(6 * cycles) * period / 6 + 1 * PS
    kicks = start * period + numpy.arange(len(shifts)) * period * (spacing + 1 / len(shifts)) + 0.25 * PS
    kicked = reference.copy()
    for when, shift in zip(kicks, shifts):
        kicked[reference > when] -= shift * period / (2 * math.pi)
    rises = kicked[::6]
    return reference, kicked, kicks, rises, period


def test_kick_shifts_known_answer():
    shifts = numpy.array([0.01, -0.02, 0.03, 0.0, -0.005, 0.015])
    phases, found = noise.kick_shifts(*synthetic_runs(shifts))
    assert found == pytest.approx(shifts, abs=1e-9)
    # each phase is read on the kicked run, whose edges the earlier kicks have moved
    moved = numpy.concatenate(([0], numpy.cumsum(shifts)[:-1])) / (2 * math.pi)
    expected = (numpy.arange(len(shifts)) / len(shifts) + 0.25 / 200 - 1 / 200 + moved) % 1
    assert phases == pytest.approx(expected, abs=1e-6)


def test_opposite_kick_gives_opposite_shift():
    shifts = numpy.array([0.02, 0.01, -0.03, 0.005])
    _, forward = noise.kick_shifts(*synthetic_runs(shifts))
    _, backward = noise.kick_shifts(*synthetic_runs(-shifts))
    assert backward == pytest.approx(-forward, abs=1e-9)
    assert forward[0] > 0 > backward[0]


def test_kick_shifts_refuse_runs_that_do_not_match():
    reference, kicked, kicks, rises, period = synthetic_runs(numpy.array([0.01, 0.02]))
    with pytest.raises(noise.NoiseError, match="against"):
        noise.kick_shifts(reference, kicked[:-10], kicks, rises, period)
    kicked[30] += period / 6
    with pytest.raises(noise.NoiseError, match="twelfth"):
        noise.kick_shifts(reference, kicked, kicks, rises, period)
    kicked[30] = numpy.nan
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.kick_shifts(reference, kicked, kicks, rises, period)


# jitter of a driven edge

def test_slew_divided_jitter_known_answer():
    # ramp of slope s from 0.035 V to 0.35 V, constant current C s: sigma = sqrt(S tau / 2) / (C s)
    capacitance, slope, tau = 2 * FC, 5e9, 63 * PS
    times = numpy.linspace(0, tau, 6)
    voltages = 0.035 + slope * times
    drive = numpy.full(6, capacitance * slope)
    white, flicker = numpy.full(6, 4e-24), numpy.full((1, 6), 4e-18)
    white_s, flicker_s, found = noise.edge_jitter(times, voltages, slope, drive, white, flicker)
    assert found == pytest.approx(capacitance, rel=1e-9)
    assert white_s == pytest.approx(math.sqrt(4e-24 * tau / 2) / (capacitance * slope), rel=1e-9)
    assert flicker_s == pytest.approx(math.sqrt(4e-18) * tau * math.sqrt(math.log(1e4)) / (capacitance * slope),
                                      rel=1e-9)


def test_twice_the_slope_halves_the_jitter():
    times = numpy.linspace(0, 50 * PS, 6)
    slow = noise.edge_jitter(times, 5e9 * times, 5e9, numpy.full(6, 1e-5), numpy.full(6, 4e-24), numpy.zeros((1, 6)))
    fast = noise.edge_jitter(times, 1e10 * times, 1e10, numpy.full(6, 1e-5), numpy.full(6, 4e-24),
                             numpy.zeros((1, 6)))
    assert fast[0] == pytest.approx(slow[0] / 2, rel=1e-9)


def test_falling_edge_needs_a_current_out_of_the_node():
    times = numpy.linspace(0, 50 * PS, 6)
    voltages = 0.7 - 5e9 * times
    white, flicker = numpy.full(6, 4e-24), numpy.zeros((1, 6))
    good = noise.edge_jitter(times, voltages, 5e9, numpy.full(6, -1e-5), white, flicker)
    assert good[2] == pytest.approx(2 * FC, rel=1e-9)
    with pytest.raises(noise.NoiseError, match="does not drive"):
        noise.edge_jitter(times, voltages, 5e9, numpy.full(6, 1e-5), white, flicker)


def test_worst_branch_in_both_orders():
    assert noise.worst_branch({"track": 1.4 * PS, "track_b": 1.2 * PS}) == ("track", 1.4 * PS)
    assert noise.worst_branch({"track": 1.2 * PS, "track_b": 1.4 * PS}) == ("track_b", 1.4 * PS)
    with pytest.raises(noise.NoiseError):
        noise.worst_branch({"track": float("nan")})


# ngspice noise tables

def test_fit_recovers_white_and_flicker():
    frequencies = numpy.logspace(4, 8, 5)
    white, flicker = noise.fit_device(frequencies, 2e-24 + 3e-18 / frequencies)
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)


def test_fit_refuses_a_spectrum_that_is_not_one_over_f():
    frequencies = numpy.logspace(4, 8, 5)
    with pytest.raises(noise.NoiseError):
        noise.fit_device(frequencies, 2e-24 + 3e-12 / frequencies ** 2)


def test_real_table_parses_and_adds_up():
    frequencies, devices = noise.read_point(TABLE)
    assert frequencies == pytest.approx([1e4, 1e5, 1e6, 1e7, 1e8])
    assert sorted(devices) == ["nn", "np"]
    fits = noise.point_noise(TABLE)
    for name, (white, flicker) in fits.items():
        assert white + flicker / frequencies == pytest.approx(devices[name], rel=0.02)
    # the PMOS is the noisier device in this case, at 1.5e-24 A^2/Hz and a corner near 1.7 MHz
    assert fits["np"][0] == pytest.approx(1.51e-24, rel=0.02)
    assert fits["np"][1] / fits["np"][0] == pytest.approx(1.70e6, rel=0.05)


def garbled(tmp_path, change):
    lines = TABLE.read_text().split("\n")
    lines = change(lines)
    path = tmp_path / "point0.txt"
    path.write_text("\n".join(lines))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: [lines[0], lines[1].replace("e-12", "e-1x", 1)] + lines[2:], "not numbers"),
    (lambda lines: [lines[0], lines[1].replace(lines[1].split()[4], "nan", 1)] + lines[2:], "not a number"),
    (lambda lines: [lines[0].replace("onoise_spectrum", "onoise_other")] + lines[1:], "onoise_spectrum"),
    (lambda lines: [lines[0]], "not a noise table"),
    (lambda lines: [lines[0], lines[1].replace(lines[1].split()[3], "9.0e-10", 1)] + lines[2:], "add up"),
])
def test_garbled_table_raises(tmp_path, change, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_point(garbled(tmp_path, change))


def test_missing_table_raises(tmp_path):
    with pytest.raises(noise.NoiseError, match="no noise table"):
        noise.read_point(tmp_path / "point0.txt")


def finished_log(drive="1.5e-05", done=1):
    return f"drive = {drive}\nnoise_point_done = {done}\n"


LIMITS = (-0.07, 0.77)


def write_point(folder, node_volts=0.35):
    (folder / "point.txt").write_text(TABLE.read_text())
    (folder / "op.txt").write_text(" vdd                 out                 vout#branch\n"
                                   f" 7.0e-01             {node_volts:.6e}        -4.2e+00\n")


def test_finished_run_reads_its_point(tmp_path):
    write_point(tmp_path)
    result = noise.point_result(finished_log(), 0, tmp_path, LIMITS)
    assert result["drive"] == pytest.approx(1.5e-5)
    assert sorted(result["devices"]) == ["nn", "np"]


@pytest.mark.parametrize("log, code, message", [
    (finished_log(), 1, "exited"),
    (finished_log(done=0), 0, "did not reach"),
    ("noise_point_done = 1\n", 0, "no drive"),
    (finished_log(drive="nan"), 0, "no drive"),
    ("Error: no such plot named noise1\n" + finished_log(), 0, "reported"),
    ("Warning: source stepping failed\n" + finished_log(), 0, "reported"),
])
def test_failed_run_raises(tmp_path, log, code, message):
    write_point(tmp_path)
    with pytest.raises(noise.NoiseError, match=message):
        noise.point_result(log, code, tmp_path, LIMITS)


@pytest.mark.parametrize("volts", [9.2e15, -5385.0, float("nan")])
def test_broken_operating_point_raises(tmp_path, volts):
    # a branch current of -4.2 A is not a node voltage, so only the node is held to the limits
    write_point(tmp_path, volts)
    with pytest.raises(noise.NoiseError, match="outside|not a number"):
        noise.point_result(finished_log(), 0, tmp_path, LIMITS)


def test_missing_operating_point_raises(tmp_path):
    write_point(tmp_path)
    (tmp_path / "op.txt").unlink()
    with pytest.raises(noise.NoiseError, match="no operating point"):
        noise.point_result(finished_log(), 0, tmp_path, LIMITS)


def test_density_no_device_makes_raises(tmp_path):
    lines = TABLE.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    for row in rows:
        for column in (names.index("onoise_np"), names.index("onoise_spectrum")):
            row[column] = "5.0e+01"
    path = tmp_path / "point0.txt"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]))
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.read_point(path)


# stages taken out of a cell

NETLIST = """* test cells
.subckt nand A B Y VDD VSS w=1
Npa Y A VDD VDD pmos_lvt nfin={w} l=21n
Npb Y B VDD VDD pmos_lvt nfin={w} l=21n
Nna Y A mid VSS nmos_lvt nfin={2*w} l=21n
Nnb mid B VSS VSS nmos_lvt nfin={2*w} l=21n
Nload Z Y VSS VSS nmos_lvt nfin=1 l=21n
Cw_mid mid VSS {cw}
.ends nand
.subckt top A B Y VDD VSS
Xg A B Y VDD VSS nand w=3
.ends top
"""


def test_stage_keeps_the_drivers_and_their_stack():
    text = noise.stage_cell(NETLIST, "nand", "Y", ("A", "B"), "stage")
    assert text.splitlines()[0] == ".subckt stage Y A B VDD VSS w=1"
    assert [line.split()[0] for line in text.splitlines()[1:-1]] == ["Npa", "Npb", "Nna", "Nnb"]
    assert noise.instance_parameters(NETLIST, "top", "Xg") == "w=3"


def test_stage_refuses_a_gate_that_nothing_holds():
    with pytest.raises(noise.NoiseError, match="neither held nor driven"):
        noise.stage_cell(NETLIST, "nand", "Y", ("A",), "stage")
    with pytest.raises(noise.NoiseError, match="no subcircuit"):
        noise.stage_cell(NETLIST, "nokit_cell", "Y", ("A", "B"), "stage")


def test_failed_point_runs_again_with_the_next_settings(tmp_path, monkeypatch):
    calls = []

    def point(deck, bias, folder, limits, settings):
        calls.append(settings)
        if settings == noise.SETTINGS[0] and bias["set"]["V1"] > 0.3:
            failure = noise.NoiseError("no operating point")
            failure.cpu_s = 2.0
            raise failure
        return {"drive": 1e-5, "devices": {}}, 1.0

    monkeypatch.setattr(noise, "noise_point", point)
    points = [{"set": {"V1": volts}, "sense": "V2", "input": "V1"} for volts in (0.1, 0.5)]
    results, cpu = noise.run_noise("* deck", points, tmp_path, LIMITS)
    assert [result["settings"] for result in results] == [0, 1]
    assert cpu == pytest.approx(4.0)
    assert calls == [noise.SETTINGS[0], noise.SETTINGS[0], noise.SETTINGS[1]]


def test_point_that_fails_every_setting_raises(tmp_path, monkeypatch):
    def point(deck, bias, folder, limits, settings):
        raise noise.NoiseError("no operating point")

    monkeypatch.setattr(noise, "noise_point", point)
    with pytest.raises(noise.NoiseError, match="bias point 0 has no sound operating point"):
        noise.run_noise("* deck", [{"set": {"V1": 0.1}, "sense": "V2", "input": "V1"}], tmp_path, LIMITS)


def test_point_run_holds_a_shared_run_slot(tmp_path, monkeypatch):
    import contextlib
    import types

    held = []

    @contextlib.contextmanager
    def slot(first=None):
        held.append("taken")
        yield
        held.append("given back")

    def popen(command, **options):
        held.append(f"ngspice while {held[-1]}")
        return types.SimpleNamespace(pid=12345)

    usage = types.SimpleNamespace(ru_utime=1.5, ru_stime=0.5)
    monkeypatch.setattr(noise.ngrun, "slot", slot)
    monkeypatch.setattr(noise.subprocess, "Popen", popen)
    monkeypatch.setattr(noise.os, "wait4", lambda pid, options: (pid, 0, usage))
    bias = {"set": {"V1": 0.1}, "sense": "V2", "input": "V1"}

    # the empty log then fails as an unfinished run, with its CPU kept
    with pytest.raises(noise.NoiseError, match="did not reach its end") as failure:
        noise.noise_point("* deck", bias, tmp_path / "point", LIMITS, noise.SETTINGS[0])
    assert held == ["taken", "ngspice while taken", "given back"]
    assert failure.value.cpu_s == pytest.approx(2.0)
