import subprocess
import sys
from pathlib import Path

import numpy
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
    # errors read as half codes about the edge between codes 24 and 25: count 24 - 1 is -3, 24 + 15 is 29
    assert figures["last_error"] == -3 and figures["errors"][0] == 29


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


def test_loop_figures_run_stopped_before_its_last_logged_cycle_fails(tmp_path):
    # a run that stops before the REF edge logging its 40th cycle leaves 39 records after the first edge
    errors = [15, 11, 6, 2] + [1, -1] * 18
    write_log(tmp_path, settling_log(errors[:39], [0] * 19 + [1] * 20))
    with pytest.raises(loop.BenchError, match="only 39 REF cycles were logged, 40 needed"):
        loop.loop_figures(loop.read_log(tmp_path), 2e-9)


def test_run_tail_stops_between_the_last_logging_edge_and_the_next():
    # the settling run's stop, counted in REF periods from its first REF edge
    assert loop.CYCLES < loop.CYCLES + loop.RUN_TAIL < loop.CYCLES + 1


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


def linear_table(low=230, high=280, f_low=5.04e9, slope=-1.6e6, carry=None, jump=0.0):
    table = {code: f_low + slope * (code - low) for code in range(low, high + 1)}
    if carry is not None:
        for code in range(carry + 1, high + 1):
            table[code] += jump
    return table


def test_table_lock_code_interpolates_the_period_between_neighbours():
    table = {254: 5.0056e9, 255: 5.004e9, 256: 4.998e9, 257: 4.9964e9}
    # 1/5e9 lies two thirds of the way from 1/5.004e9 to 1/4.998e9
    assert loop.table_lock_code(table, 5.0e9) == pytest.approx(255.6665, abs=1e-3)
    with pytest.raises(loop.BenchError):
        loop.table_lock_code(table, 5.01e9)


def test_table_frequency_looks_up_codes_and_goes_on_with_kdco_beyond_the_ends():
    setup = {"table": linear_table(), "kdco": -1.5e6, "f_centre": 9e9, "fine": 0}
    assert loop.table_frequency(setup, 231) == pytest.approx(5.0384e9)
    assert loop.table_frequency(setup, 228) == pytest.approx(5.04e9 + 3e6)
    assert loop.table_frequency(setup, 283) == pytest.approx(5.04e9 - 1.6e6 * 50 - 4.5e6)
    assert loop.table_frequency({"kdco": -1.5e6, "f_centre": 5e9, "fine": 256}, 260) == pytest.approx(4.994e9)


@pytest.mark.parametrize("codes, values", [
    ([255, 256], [5e9]),
    ([255, 256], [5e9, float("nan")]),
    ([255, 256], [5e9, -1.0]),
    ([255, 255], [5e9, 5e9]),
    ([511, 512], [5e9, 5e9]),
    ([255, 256], {255: 5e9}),
])
def test_checked_table_refuses_garbled_measurements(codes, values):
    with pytest.raises(loop.BenchError):
        loop.checked_table(codes, values)


def test_checked_table_takes_a_list_or_a_map():
    assert loop.checked_table([3, 4], [5e9, 4.9e9]) == loop.checked_table([3, 4], {4: 4.9e9, 3: 5e9})


def test_write_table_needs_adjacent_codes(tmp_path):
    loop.write_table(tmp_path, {11: 5e9, 10: 5.001e9})
    assert (tmp_path / "fine_table.txt").read_text().split("\n")[:2] == ["10 5.001000000e+09", "11 5.000000000e+09"]
    with pytest.raises(loop.BenchError):
        loop.write_table(tmp_path, {10: 5e9, 12: 4.9e9})


class StandInDco:
    """The DCO bench's table and carry search, answering from a table instead of ngspice."""

    def __init__(self, table, carry):
        self.table, self.carry, self.asked = table, carry, []

    def fine_table(self, header, netlist, folder, band, codes, guess=5e9, workers=1):
        self.asked.append((band, list(codes)))
        return {code: self.table[code] for code in codes}

    def worst_carry(self, header, netlist, folder, band, guess=5e9, workers=1):
        return self.carry, self.table[self.carry] - self.table[self.carry + 1]


@pytest.mark.parametrize("carry", [255, 205])
def test_oscillator_tables_take_the_table_lock_code_and_the_carry(tmp_path, monkeypatch, carry):
    table = linear_table(low=0, high=511, f_low=5.33e9, slope=-1.6e6, carry=carry, jump=-1.4e6)
    stand_in = StandInDco(table, carry)
    monkeypatch.setitem(sys.modules, "dco", stand_in)
    setup = {"header": "h", "netlist": "n", "band": 16, "lock_code": 206.4, "f_target": 5e9}
    loop.oscillator_tables(setup, tmp_path)
    assert sorted(setup["table"]) == list(range(182, 231))
    # the 3 MHz carry into 206 moves the lock code 0.58 codes from where the straight line puts it
    assert setup["lock_code"] == pytest.approx(206.25 if carry == 255 else 205.667, abs=0.02)
    assert setup["carry"] == (carry, table[carry], table[carry + 1])
    assert stand_in.asked[0] == (16, list(range(182, 231)))
    assert len(stand_in.asked) == (2 if carry == 255 else 1)


def test_oscillator_tables_refuse_a_table_with_a_missing_code(tmp_path, monkeypatch):
    stand_in = StandInDco(linear_table(low=0, high=511, f_low=5.33e9), 255)
    stand_in.fine_table = lambda header, netlist, folder, band, codes, guess=5e9, workers=1: {code: 5e9 for code in codes[1:]}
    monkeypatch.setitem(sys.modules, "dco", stand_in)
    with pytest.raises(loop.BenchError):
        loop.oscillator_tables({"header": "h", "netlist": "n", "band": 16, "lock_code": 206.4, "f_target": 5e9},
                               tmp_path)


def test_spur_setup_moves_ref_by_the_deck_offset():
    table = {code: 5.02e9 - 1.6e6 * (code - 240) for code in range(230, 271)}
    setup = {"modulus": 20, "t_inv": 7e-12, "kdco": -1.6e6, "gains": {}, "fine": 250, "f_centre": 5.01e9,
             "f_target": 5e9, "table": table}
    steady = {"preset": 252, "f_lock": 5.0004e9}
    # the deck's DCO runs 3 MHz above the DCO bench at the preset, so REF rises by 3 MHz / N
    spur = loop.spur_setup(setup, steady, table[252] + 3e6)
    assert spur["f_target"] == pytest.approx(5.0034e9)
    assert spur["t_ref"] == pytest.approx(20 / 5.0034e9)
    assert spur["deck_offset"] == pytest.approx(3e6)
    assert (spur["fine"], spur["gains"]) == (252, {"alpha_shift": 0, "beta_shift": 0})
    assert spur["gain"] == loop.gain_code(7e-12, 5.0034e9, -1.6e6, 20 / 5.0034e9) and setup["fine"] == 250


def test_half_error_is_symmetric_about_the_code_edge():
    assert [loop.half_error(count) for count in (24, 25, 20, 29, 0, 48)] == [-1, 1, -9, 9, -49, 47]


# behavioural oscillator of the settling run, in Icarus

OSCILLATOR_BENCH = """`timescale 1ps/1fs
module oscillator_bench;
    logic [8:0] fine;
    wire fb, ck;
    real last;
    dco_divider_model #(.F_CENTRE(5.0e9), .KDCO(-2.0e6), .FINE_CENTRE(101), .FINE_TABLE(1), .CK_FIRST(100.0))
        oscillator (.fine(fine), .fb(fb), .ck(ck));
    task automatic period(input logic [8:0] code);
        fine = code;
        @(posedge ck);
        @(posedge ck) last = $realtime;
        @(posedge ck) $display("period %0d %.4f", code, $realtime - last);
    endtask
    initial begin
        fine = 9'd100;
        #1000;
        period(9'd100);
        period(9'd101);
        period(9'd98);
        period(9'd104);
        $finish;
    end
endmodule
"""


def oscillator(tmp_path, table_text):
    (tmp_path / "bench.sv").write_text(OSCILLATOR_BENCH)
    if table_text is not None:
        (tmp_path / "fine_table.txt").write_text(table_text)
    model = Path(loop.ROOT) / "benches/behavioural/dco_divider_model.sv"
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv", str(model)], cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    periods = {int(fields[1]): float(fields[2]) for fields in (line.split() for line in done.stdout.splitlines())
               if fields and fields[0] == "period"}
    return done, periods


def test_oscillator_runs_at_the_table_and_goes_on_with_kdco(tmp_path):
    # a carry between 100 and 101 twice the other step, which a straight line would miss
    done, periods = oscillator(tmp_path, "99 5.004e9\n100 5.0e9\n101 4.992e9\n102 4.988e9\n")
    assert done.returncode == 0
    assert periods[100] == pytest.approx(1e12 / 5.0e9, abs=2e-3)
    assert periods[101] == pytest.approx(1e12 / 4.992e9, abs=2e-3)
    assert periods[98] == pytest.approx(1e12 / 5.006e9, abs=2e-3)
    assert periods[104] == pytest.approx(1e12 / 4.984e9, abs=2e-3)


@pytest.mark.parametrize("text", [None, "99 5.004e9\n101 4.992e9\n", "99 5.004e9\n100 five\n", "", "100 -5e9\n"])
def test_oscillator_stops_on_a_missing_or_garbled_table(tmp_path, text):
    done, periods = oscillator(tmp_path, text)
    assert "behavioural DCO" in done.stdout + done.stderr and not periods


@pytest.mark.parametrize("extra, spur_left_out", [([], False), (["--no-spur"], True)])
def test_spur_run_is_left_out_only_when_asked(monkeypatch, extra, spur_left_out):
    monkeypatch.setattr(sys, "argv", ["loop.py", "--modulus", "19", "--split", "10", "9", *extra])
    options = loop.arguments()
    assert options.no_spur is spur_left_out
    assert (options.modulus, options.split) == (19, [10, 9])


def test_split_that_misses_the_modulus_is_refused(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["loop.py", "--modulus", "19", "--split", "10", "10", "--no-spur"])
    with pytest.raises(SystemExit):
        loop.arguments()


# the spur probe's mean DCO frequency over whole cycles

def test_mean_frequency_known_answer_over_a_whole_period():
    # a clock whose period alternates 190 and 210 ps has a mean of 5 GHz over any even count of cycles
    clock = numpy.cumsum(numpy.tile([190e-12, 210e-12], 30))
    assert loop.mean_frequency(clock, 1e-9, 20) == pytest.approx(5e9, rel=1e-9)
    # the count starts at the first rising edge after start, not at start itself
    assert loop.mean_frequency(numpy.arange(1, 40) * 250e-12, 0.3e-9, 4) == pytest.approx(4e9, rel=1e-9)


def test_mean_frequency_needs_enough_edges():
    clock = numpy.arange(1, 11) * 200e-12
    with pytest.raises(loop.BenchError, match="clock edges after"):
        loop.mean_frequency(clock, 1e-9, 6)


@pytest.mark.parametrize("clock", [[1e-10, 3e-10, 2e-10, 4e-10], [1e-10, float("nan"), 3e-10, 4e-10], [[1e-10, 2e-10]]])
def test_mean_frequency_refuses_garbled_edges(clock):
    with pytest.raises(loop.BenchError, match="finite and strictly increasing"):
        loop.mean_frequency(clock, 0.0, 1)


# the model beside the transistor runs

def model_setup():
    table = {code: 5.0e9 - 1.6e6 * (code - 240.3) for code in range(216, 265)}
    return {"modulus": 20, "t_inv": 7.0e-12, "latency": -467e-12, "kdco": -1.6e6, "gains": {}, "fine": 240,
            "f_centre": table[240], "f_target": 5e9, "table": table,
            "gain": loop.gain_code(7.0e-12, 5e9, -1.6e6)}


def test_agreement_of_the_model_with_itself_is_zero():
    setup = model_setup()
    run = loop.model_run(setup, loop.TRANSISTOR_CYCLES, 240, 0.5 * 7e-12, 2e6, loop.STEP_CODES)
    trans = {"errors": [loop.half_error(int(count)) for count in run["p"]], "f_deck": setup["table"][240] + 2e6}
    found = loop.agreement(setup, trans)
    assert found["agree_pct"] == pytest.approx(0.0)
    assert found["shift_hz"] == pytest.approx(2e6)
    # REF comes earlier by the step, so the first sample after it falls by about 2 STEP_CODES half codes
    assert found["errors"][loop.STEP_CYCLE - 1] - found["errors"][loop.STEP_CYCLE - 2] == pytest.approx(
        -2 * loop.STEP_CODES, abs=3)


def test_agreement_sees_a_response_of_the_wrong_sign():
    setup = model_setup()
    run = loop.model_run(setup, loop.TRANSISTOR_CYCLES, 240, 0.5 * 7e-12, 0.0, loop.STEP_CODES)
    errors = [loop.half_error(int(count)) for count in run["p"]]
    trans = {"errors": [-error for error in errors], "f_deck": setup["table"][240]}
    # every error after the step of about 24 half codes is mirrored, so the rms difference is well over the step
    assert loop.agreement(setup, trans)["agree_pct"] > 100


def test_steady_state_holds_its_preset_on_the_edge():
    steady = loop.steady_state(model_setup())
    assert 0.0 <= steady["fraction"] < 1.0 and steady["preset"] in (240, 241)
    assert abs(steady["phase_s"]) < 3 * 7e-12
    assert steady["tone_dbc"] < -35


def test_survived_drift_from_the_nearer_rail_limit():
    setup = model_setup()
    plant = loop.model_plant(setup, setup["table"], setup["gain"], loop.QUIET)
    found = loop.survived_drift(plant, 8e9, -4e6)
    # lock code 240.3 sits 208.3 codes from 32 and 238.7 from 479, at 1.6 MHz a code: 333 MHz
    assert found["supply_mv"] == pytest.approx(333.3e6 / 8e9 * 1e3, rel=1e-3)
    assert found["temperature_k"] == pytest.approx(333.3e6 / 4e6, rel=1e-3)
    with pytest.raises(loop.BenchError):
        loop.survived_drift(plant, 0.0, -4e6)


# the loop decks' netlist, solver and probe

DRAWN = """.subckt cell a y vdd vss
Nn1 y a vss vss nmos_lvt l=20n nfin=2
Nn2 y a vss vss nmos_lvt l=20n nfin=3
Np1 y a vdd vdd pmos_lvt l=20n nfin=2
.ends
"""


def deck_setup(tmp_path):
    drawn = tmp_path / "cells.spice"
    drawn.write_text(DRAWN)
    return {"vdd": 0.7, "f_target": 5e9, "header": tmp_path / "header.spice", "netlist": drawn,
            "kit": tmp_path / "kit_cells.spice", "band": 16, "ichg": 100, "idis": 90, "iref_v": 0.3,
            "t_inv": 5.5e-12, "modulus": 20, "f_centre": 5e9}


def test_nominal_netlist_joins_the_parallel_copies(tmp_path):
    setup = deck_setup(tmp_path)
    path = loop.nominal_netlist(setup, tmp_path)
    text = path.read_text()
    assert setup["deck_netlist"] == path and setup["merged_lines"] == 1
    assert "Nn1 y a vss vss nmos_lvt l=20n nfin=5" in text and "nfin=3" not in text
    assert "Np1 y a vdd vdd pmos_lvt l=20n nfin=2" in text
    assert setup["netlist"].read_text() == DRAWN


def test_nominal_netlist_refuses_a_netlist_with_offsets(tmp_path):
    setup = deck_setup(tmp_path)
    setup["netlist"].write_text(DRAWN.replace("nfin=3", "nfin=3 delvtrand=0.01"))
    with pytest.raises(loop.ngrun.SimulationError):
        loop.nominal_netlist(setup, tmp_path)


def test_transistor_deck_runs_the_merged_netlist_with_klu(tmp_path):
    setup = deck_setup(tmp_path)
    loop.nominal_netlist(setup, tmp_path)
    deck = loop.transistor_deck(setup, 1e-9, 10e-9, 2, 3e-9)
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert str(setup["deck_netlist"]) in includes and str(setup["netlist"]) not in includes
    assert deck.splitlines().count(".option klu") == 1


def test_transistor_deck_needs_the_merged_netlist(tmp_path):
    with pytest.raises(KeyError):
        loop.transistor_deck(deck_setup(tmp_path), 1e-9, 10e-9, 2, 3e-9)


def fake_probe(calls, fail=False):
    def probe(setup, folder, name, dco="transistor", fine=None, cycles=4):
        calls.append((name, fine, cycles))
        if fail:
            raise loop.BenchError("the probe ended early")
        return {"cpu_s": 12.0, "clock": [fine], "release": 3e-9, "fb_first": 5e-9}
    return probe


def test_shared_probe_runs_one_deck_once(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "probe_dco", fake_probe(calls))
    monkeypatch.setattr(loop, "PROBES", {})
    setup = {"fine": 209}
    first = loop.shared_probe(setup, tmp_path, "transistor", "transistor", 209, 6)
    second = loop.shared_probe(setup, tmp_path, "spur", fine=209, cycles=6)
    assert calls == [("transistor", 209, 6)]
    assert (first["cpu_s"], second["cpu_s"]) == (12.0, 0.0) and second["clock"] == [209]


def test_shared_probe_runs_each_code_and_length_of_its_own(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "probe_dco", fake_probe(calls))
    monkeypatch.setattr(loop, "PROBES", {})
    setup = {"fine": 209}
    loop.shared_probe(setup, tmp_path, "transistor", "transistor", 209, 6)
    spur = loop.shared_probe(setup, tmp_path, "spur", fine=210, cycles=6)
    loop.shared_probe(setup, tmp_path, "short", fine=209, cycles=4)
    assert calls == [("transistor", 209, 6), ("spur", 210, 6), ("short", 209, 4)]
    assert spur["cpu_s"] == 12.0 and spur["clock"] == [210]


def test_shared_probe_failure_reaches_every_caller(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "probe_dco", fake_probe(calls, fail=True))
    monkeypatch.setattr(loop, "PROBES", {})
    for name in ("transistor", "spur"):
        with pytest.raises(loop.BenchError):
            loop.shared_probe({"fine": 209}, tmp_path, name, fine=209, cycles=6)
    assert len(calls) == 1


def test_settling_deck_runs_klu_on_the_drawn_netlist(tmp_path):
    setup = deck_setup(tmp_path)
    deck = loop.settling_deck(setup, "transistor", 1e-9, 10e-9, cycles=2)
    assert f".include {setup['netlist']}" in deck.splitlines()
    assert deck.splitlines().count(".option klu") == 1


def divider_run(pulses=(), vdd=0.7, period=200e-12, release=1.03e-9, split=(7, 10), stop=12e-9):
    """CKL from 0.1 ns, RST held until release (rising with the supply), FB of the split from the first
    CK rising edge after the release, and FB driven high over the given (start, stop) pulses."""
    time = numpy.arange(0, stop, 1e-12)
    ramp = numpy.clip(time / loop.SUPPLY_RAMP, 0, 1)
    ckl = numpy.where((time > 0.1e-9) & (((time - 0.1e-9) / period) % 1 < 0.5), vdd, 0.0)
    rst = numpy.where(time < release, vdd * ramp, 0.0)
    first = 0.1e-9 + period * numpy.ceil((release - 0.1e-9) / period)
    since = numpy.floor((time - first - 25e-12) / period)
    fb = numpy.where((since >= 0) & (since % sum(split) >= split[0]), vdd, 0.0)
    for start, end in pulses:
        fb = numpy.where((time >= start) & (time < end), vdd, fb)
    data = {"time": time, "v(ckl)": ckl, "v(rst)": rst, "v(fb)": fb}
    return type("Run", (), {"data": data})(), {"vdd": vdd, "f_centre": 1 / period, "split": split}


def test_divider_counts_ignore_a_glitch_while_the_supply_ramps():
    run, setup = divider_run(pulses=[(20e-12, 30e-12)])
    phases, count_errors, split_errors, moves = loop.divider_counts(setup, run, "run")
    assert phases == [(7, 10)] * 3 and (count_errors, split_errors, moves) == (0, 0, 0)


def test_divider_counts_take_a_move_while_rst_is_held_as_miscounts():
    run, setup = divider_run(pulses=[(0.5e-9, 0.6e-9)])
    phases, count_errors, split_errors, moves = loop.divider_counts(setup, run, "run")
    assert phases == [(7, 10)] * 3 and (count_errors, split_errors, moves) == (2, 0, 2)
    # FB high as the supplies come up and falling while RST is held
    run, setup = divider_run(pulses=[(20e-12, 300e-12)])
    assert loop.divider_counts(setup, run, "run")[1:] == (2, 0, 2)


def test_divider_counts_need_one_release_after_the_supplies_are_up():
    run, setup = divider_run()
    run.data["v(rst)"] = numpy.where((run.data["time"] > 2e-9) & (run.data["time"] < 2.1e-9), 0.7, run.data["v(rst)"])
    with pytest.raises(loop.BenchError):
        loop.divider_counts(setup, run, "run")
