"""Bench for the prescaler."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import ngrun

KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L"]
ENABLE_AT = 0.3e-9
SETTLE_PERIODS = 2
COUNTED_PERIODS = 7


def deck(header, netlist, kit, f_ck, div8, enable, stop):
    period = 1.0 / f_ck
    edge = min(10e-12, 0.1 * period)
    tie = "TIEHIx1_ASAP7_75t_L" if div8 else "TIELOx1_ASAP7_75t_L"
    enable_level = "{vdd}" if enable else "0"
    max_step = min(2e-12, period / 50)
    return f"""prescaler bench at {f_ck / 1e9:.3f} GHz, divide by {8 if div8 else 4}
.include {header}
.include {netlist}
.include {kit}

* supplies, the block on its own
Vdut vdut 0 {{vdd}}
Vbench vbench 0 {{vdd}}

* clock and enable through kit inverters
Vck ckp 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge} {period})
Xck1 0 vbench ckp ck1 INVx2_ASAP7_75t_L
Xck2 0 vbench ck1 ck INVx4_ASAP7_75t_L
Ven enp 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 20e-12} {enable_level})
Xen1 0 vbench enp en1 INVx2_ASAP7_75t_L
Xen2 0 vbench en1 en INVx4_ASAP7_75t_L
Xdiv 0 vbench div8 {tie}

Xdut ck en div8 q vdut 0 prescaler

* a kit INVx2 stands in for the clock input of the counter
Xload 0 vbench q qload INVx2_ASAP7_75t_L

.option method=trap
.tran {max_step / 2} {stop} 0 {max_step}
"""


def _run(header, netlist, folder, f_ck, div8, enable=True, periods=SETTLE_PERIODS + COUNTED_PERIODS + 1):
    ratio = 8 if div8 else 4
    stop = ENABLE_AT + periods * ratio / f_ck
    Path(folder).mkdir(parents=True, exist_ok=True)
    kit = ngrun.kit_cells(KIT, folder)
    vectors = ["v(ck)", "v(q)", "v(xdut.q1)", "v(xdut.q2)", "v(xdut.q3)", "v(xdut.gck)", "i(vdut)"]
    return ngrun.run(deck(header, netlist, kit, f_ck, div8, enable, stop), folder, stop, vectors)


def _counts(result, vdd, f_ck, div8):
    t = result.data["time"]
    ratio = 8 if div8 else 4
    start = ENABLE_AT + SETTLE_PERIODS * ratio / f_ck
    ck = measure.crossings(t, result.data["v(ck)"], vdd / 2, "rise", start)
    q = measure.crossings(t, result.data["v(q)"], vdd / 2, "rise", start)
    if len(q) < 2:
        return []
    return [int(count) for count in measure.cycles_between(ck, q)]


def divide(header, netlist, folder, f_ck, div8):
    """Q periods in CK cycles, counted after the divider has settled."""
    result = _run(header, netlist, folder, f_ck, div8)
    return _counts(result, ngrun.corner_vdd(), f_ck, div8)


def divides(counts, ratio):
    return int(len(counts) >= 6 and all(count == ratio for count in counts))


def top_frequency(header, netlist, folder, runs):
    """Highest CK frequency that divides by 8: doubling from 6.5 GHz, then two bisections."""
    vdd = ngrun.corner_vdd()

    def works(f_ck):
        result = _run(header, netlist, Path(folder) / f"fmax_{f_ck / 1e9:.2f}", f_ck, True)
        runs.append(result)
        return divides(_counts(result, vdd, f_ck, True), 8)

    good, bad = None, None
    f_ck = 6.5e9
    while good is None or bad is None:
        if works(f_ck):
            good = f_ck
            if bad is None:
                f_ck *= 2
        else:
            bad = f_ck
            if good is None:
                f_ck /= 2
        if f_ck < 2e9 or f_ck > 100e9:
            break
    if good is None:
        return 0.0
    if bad is None:
        return good
    for _ in range(2):
        middle = (good + bad) / 2
        if works(middle):
            good = middle
        else:
            bad = middle
    return good


def edges(t, v, level, start):
    return len(measure.crossings(t, v, level, "rise", start)) + len(measure.crossings(t, v, level, "fall", start))


def main():
    corner = ngrun.corner_name()
    folder = ngrun.work_folder("presc")
    header, netlist = ngrun.corner_files(corner, folder)
    vdd = ngrun.corner_vdd()
    runs = []

    # division at the top band
    div4 = _run(header, netlist, folder / "div4", 5.3e9, False)
    div8 = _run(header, netlist, folder / "div8", 5.3e9, True)
    runs += [div4, div8]
    div4_ok = divides(_counts(div4, vdd, 5.3e9, False), 4)
    div8_ok = divides(_counts(div8, vdd, 5.3e9, True), 8)

    # held off with the clock running
    idle = _run(header, netlist, folder / "idle", 5.3e9, False, enable=False)
    runs.append(idle)
    t = idle.data["time"]
    nodes = ["v(q)", "v(xdut.gck)", "v(xdut.q1)", "v(xdut.q2)", "v(xdut.q3)"]
    idle_toggles = sum(edges(t, idle.data[node], vdd / 2, ENABLE_AT) for node in nodes)
    if edges(t, idle.data["v(ck)"], vdd / 2, ENABLE_AT) < 20:
        raise ngrun.SimulationError("the clock did not run in the idle case")

    # power at 5 GHz, divide by 4, over whole Q periods
    power = _run(header, netlist, folder / "power", 5.0e9, False)
    runs.append(power)
    t = power.data["time"]
    q = measure.crossings(t, power.data["v(q)"], vdd / 2, "rise", ENABLE_AT + SETTLE_PERIODS * 4 / 5.0e9)
    if len(q) < 4:
        raise ngrun.SimulationError("too few Q periods for the power window")
    power_uw = 1e6 * measure.average_power(t, -power.data["i(vdut)"], vdd, q[0], q[-1])

    f_max = top_frequency(header, netlist, folder, runs)

    print(f"div4_ok = {div4_ok}")
    print(f"div8_ok = {div8_ok}")
    print(f"f_max_ghz = {f_max / 1e9:.2f}")
    print(f"idle_toggles = {idle_toggles}")
    print(f"power_uw = {power_uw:.1f}")
    print(f"cpu_s = {sum(run.cpu_s for run in runs):.1f}")
    print(f"# schematic at {corner}, runs in {folder}: div4, div8, idle, power and fmax_*")
    for name, run in zip(["div4", "div8", "idle", "power"], runs):
        print(f"# {name}: {run.cpu_s:.1f} s CPU, {run.steps} steps, {run.ms_per_step:.2f} ms a step")
    print(f"# fmax: {len(runs) - 4} runs, {sum(run.cpu_s for run in runs[4:]):.1f} s CPU")


if __name__ == "__main__":
    main()
