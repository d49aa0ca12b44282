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


CELLS = """.subckt inv A Y VDD VSS
Np Y A VDD VDD pmos_lvt nfin=2 l=21n $ 2 fins: drive
Nn Y A VSS VSS nmos_lvt nfin=1 l=21n
.ends inv
.subckt other A Y VDD VSS
Nx Y A VSS VSS nmos_lvt nfin=1 l=21n
.ends other
"""


def test_mismatch_marks_every_finfet_of_the_named_cells_only():
    text = ngrun.mismatch(CELLS, ["inv"])
    assert "Np Y A VDD VDD pmos_lvt nfin=2 l=21n delvtrand={agauss(0,0.02,1)} $ 2 fins: drive" in text
    assert "Nn Y A VSS VSS nmos_lvt nfin=1 l=21n delvtrand={agauss(0,0.02,1)}" in text
    assert "Nx Y A VSS VSS nmos_lvt nfin=1 l=21n\n" in text
    assert text.count("delvtrand") == 2


def test_mismatch_refuses_a_missing_cell_and_a_second_pass():
    with pytest.raises(ngrun.SimulationError, match="nokit"):
        ngrun.mismatch(CELLS, ["nokit"])
    with pytest.raises(ngrun.SimulationError, match="already"):
        ngrun.mismatch(ngrun.mismatch(CELLS, ["inv"]), ["inv"])


def test_offsets_set_named_devices_in_both_signs():
    text = ngrun.offsets(CELLS, "inv", {"Np": 0.06, "Nn": -0.06})
    assert "pmos_lvt nfin=2 l=21n delvtrand=0.06 $" in text and "nmos_lvt nfin=1 l=21n delvtrand=-0.06\n" in text
    assert "Nx Y A VSS VSS nmos_lvt nfin=1 l=21n\n" in text
    with pytest.raises(ngrun.SimulationError, match="Nq"):
        ngrun.offsets(CELLS, "inv", {"Nq": 0.06})


def test_mismatch_moves_a_current_and_the_seed_repeats_it(tmp_path):
    # a 1-fin NMOS at 0.35 V of gate drive: 20 mV sigma moves its current by tens of percent
    header = tmp_path / "header.spice"
    header.write_text(ngrun.header_text("tt"))
    cell = ".subckt sink D G VSS\nNs D G VSS VSS nmos_lvt nfin=1 l=42n\n.ends sink\n"
    deck = "mismatch sample\n.include HEADER\n" + ngrun.mismatch(cell, ["sink"]) + """
Vd d 0 0.35
Vg g 0 0.35
X1 d g 0 sink
Vd2 d2 0 0.35
X2 d2 g 0 sink
.tran 1p 2p
.meas tran i1 find i(Vd) at=1p
.meas tran i2 find i(Vd2) at=1p
"""
    runs = [ngrun.run(deck.replace("HEADER", str(ngrun.seeded_header(header, seed, tmp_path))), tmp_path / f"s{n}", 2e-12)
            for n, seed in enumerate((11, 11, 29))]
    first, again, other = ([run.measures["i1"], run.measures["i2"]] for run in runs)
    assert first == again
    assert first != other
    assert abs(first[0] / first[1] - 1) > 1e-3
    with pytest.raises(ngrun.SimulationError):
        ngrun.seeded_header(header, 0, tmp_path)


COPIES = """.subckt leg A Y VDD VSS nf=1
Nw1 Y A VDD VDD pmos_lvt nfin=1 l=70n $ weak leg
Nw2 Y A VDD VDD pmos_lvt nfin=1 l=70n
Nw3 Y A VDD VDD pmos_lvt nfin=2 l=70n
Ns1 Y A VDD VDD pmos_lvt nfin=1 l=21n
Nn1 Y A VSS VSS nmos_lvt nfin={nf} l=21n
Nn2 Y A VSS VSS nmos_lvt nfin={2*nf} l=21n
Nd1 Y B VSS VSS nmos_lvt nfin=1 l=21n
.ends leg
.subckt other A Y VDD VSS
Nw4 Y A VDD VDD pmos_lvt nfin=1 l=70n
.ends other
"""


def test_merge_adds_the_fins_of_parallel_copies_only():
    text, removed = ngrun.merged(COPIES)
    assert removed == 3
    assert "Nw1 Y A VDD VDD pmos_lvt nfin=4 l=70n $ weak leg" in text
    assert "* Nw2 merged into Nw1" in text and "* Nw3 merged into Nw1" in text
    # another length, another gate and another subcircuit stay apart
    assert "Ns1 Y A VDD VDD pmos_lvt nfin=1 l=21n" in text
    assert "Nd1 Y B VSS VSS nmos_lvt nfin=1 l=21n" in text
    assert "Nw4 Y A VDD VDD pmos_lvt nfin=1 l=70n" in text
    assert "Nn1 Y A VSS VSS nmos_lvt nfin={(nf)+(2*nf)} l=21n" in text


def test_merge_refuses_a_netlist_with_offsets():
    with pytest.raises(ngrun.SimulationError, match="offsets"):
        ngrun.merged(ngrun.mismatch(COPIES, ["leg"]))


def test_merged_copies_draw_the_same_current(tmp_path):
    # three 1-fin sinks in parallel against their merged line: the same current to well under a part in 1e4
    header = tmp_path / "header.spice"
    header.write_text(ngrun.header_text("tt"))
    cell = (".subckt sinks D G VSS\nNs1 D G VSS VSS nmos_lvt nfin=1 l=42n\nNs2 D G VSS VSS nmos_lvt nfin=1 l=42n\n"
            "Ns3 D G VSS VSS nmos_lvt nfin=1 l=42n\n.ends sinks\n")
    deck = f"copies\n.include {header}\nCELL\nVd d 0 0.35\nVg g 0 0.35\nX1 d g 0 sinks\n.tran 1p 2p\n" \
           ".meas tran i1 find i(Vd) at=1p\n"
    drawn = ngrun.run(deck.replace("CELL", cell), tmp_path / "drawn", 2e-12).measures["i1"]
    text, removed = ngrun.merged(cell)
    joined = ngrun.run(deck.replace("CELL", text), tmp_path / "merged", 2e-12).measures["i1"]
    assert removed == 2
    assert joined == pytest.approx(drawn, rel=1e-4)
    assert abs(drawn) > 1e-6


def test_run_slots_bound_the_runs_at_once(tmp_path, monkeypatch):
    # six holders through two slots: never more than two at a time, and every one gets its turn
    import concurrent.futures
    import threading
    import time
    monkeypatch.setenv(ngrun.SLOTS, f"2:{tmp_path / 'slots'}")
    busy, peak, done, lock = [0], [0], [0], threading.Lock()

    def held(_):
        with ngrun.slot():
            with lock:
                busy[0] += 1
                peak[0] = max(peak[0], busy[0])
            time.sleep(0.2)
            with lock:
                busy[0] -= 1
                done[0] += 1

    with concurrent.futures.ThreadPoolExecutor(6) as pool:
        list(pool.map(held, range(6)))
    assert peak[0] == 2 and done[0] == 6


def test_garbled_slot_setting_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(ngrun.SLOTS, "eight")
    with pytest.raises(ngrun.SimulationError, match="COUNT:FOLDER"):
        ngrun.run(RC.format(stop="1n"), tmp_path, 1e-9)


def test_urgent_run_takes_the_next_slot(tmp_path, monkeypatch):
    # one slot held: a plain run waits, then an urgent one; the urgent one must get the slot first
    import threading
    import time
    monkeypatch.setenv(ngrun.SLOTS, f"1:{tmp_path / 'slots'}")
    order, release = [], threading.Event()

    def holder():
        with ngrun.slot(first=False):
            release.wait(5)

    def waiter(name, first):
        with ngrun.slot(first=first):
            order.append(name)

    threads = [threading.Thread(target=holder)]
    threads[0].start()
    time.sleep(0.3)
    for name, first in (("plain", False), ("urgent", True)):
        threads.append(threading.Thread(target=waiter, args=(name, first)))
        threads[-1].start()
        time.sleep(0.3)
    release.set()
    for thread in threads:
        thread.join(10)
    assert order == ["urgent", "plain"]
