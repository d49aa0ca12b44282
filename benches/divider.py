#!/usr/bin/env python3
"""Divider bench: the FDCC trimmed from measured count edges at every split, counted at IREF 0.97, 1.00 and 1.03."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fdcc  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
import trim_search  # noqa: E402
from fdcc_dac import units  # noqa: E402

# Mismatch: ngrun.MISMATCH_SIGMA (20 mV) on every FinFET instance of the FDCC, at each named seed
SAMPLES = ["nominal"] + list(ngrun.SEEDS)
EXTREME_SPLITS = [(7, 7), (10, 10), (7, 10), (10, 7)]
EVERY_SPLIT = [(i, k) for i in range(7, 11) for k in range(7, 11)]
IREF_STEPS = (1.00, 0.97, 1.03)
PERIODS_A_STEP = 2
RESET_CYCLES = 5
JOBS = 3
IREF_RAMP = 0.5e-9
FDCC_CELLS = ["fdcc", "fdcc_inv", "fdcc_nand2", "fdcc_nand3", "fdcc_nor2", "fdcc_nor3", "fdcc_aoi21", "fdcc_aoi22",
              "fdcc_dffr", "fdcc_dffs", "fdcc_hold", "fdcc_trigger"]


class BenchError(RuntimeError):
    pass


# The trigger's trip levels at +-3 sigma: each is set by four repeated weak and four strong devices, so
# each group's mean offset has sigma 20 mV / 2, and the level 3 sigma when both groups move it by
# 3 x 10 mV / sqrt 2. A positive offset weakens either type. A level rises when its NMOS weakens or its
# PMOS strengthens; the weak NMOS and strong PMOS set the upper trip, the weak PMOS and strong NMOS the lower.
TRIP_SHIFT = 3 * ngrun.MISMATCH_SIGMA / 2 / 2 ** 0.5
TRIGGER_GROUPS = {"upper": {"Nnw": 1, "Nps": -1}, "lower": {"Nns": 1, "Npw": -1}}
TRIP_CASES = {"both_up": (1, 1), "both_down": (-1, -1), "wider": (1, -1), "narrower": (-1, 1)}


def trigger_shifts(upper, lower):
    """delvtrand of every threshold device that moves the upper and lower trips by the given signs of 3 sigma."""
    shifts = {}
    for level, sign in (("upper", upper), ("lower", lower)):
        for group, direction in TRIGGER_GROUPS[level].items():
            for copy in range(1, 5):
                shifts[f"{group}{copy}"] = sign * direction * TRIP_SHIFT
    return shifts


def netlist_for(netlist, sample, folder):
    """The corner's netlist, with a threshold offset on every FDCC FinFET for a seeded sample, or the
    trigger's threshold devices moved for a trip case."""
    if sample == "nominal":
        return Path(netlist)
    path = Path(folder) / "cells_mismatch.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    if sample in TRIP_CASES:
        path.write_text(ngrun.offsets(text, "fdcc_trigger", trigger_shifts(*TRIP_CASES[sample])))
    else:
        path.write_text(ngrun.mismatch(text, FDCC_CELLS))
    return path


def header_for(header, sample, folder):
    if sample == "nominal" or sample in TRIP_CASES:
        return Path(header)
    return ngrun.seeded_header(header, ngrun.SEEDS[sample], folder)


def _bit_sources(name, schedule, stop, period):
    """PWL levels of one code bit, inverted, to drive a kit inverter; schedule is [(time, bit)]."""
    edge = 0.1 * period
    points = []
    level = None
    for time, bit in schedule:
        value = "{vdd}" if not bit else "0"
        if level is None:
            points.append(f"0 {value}")
        elif value != level:
            points.append(f"{time:.6g} {level} {time + edge:.6g} {value}")
        level = value
    points.append(f"{stop:.6g} {level}")
    return f"V{name} {name}_n 0 pwl({' '.join(points)})\nX{name} 0 vbench {name}_n {name} INVx1_ASAP7_75t_L\n"


def slot_deck(header, netlist, kit, f_ck, slots, stop, iref_points=None, bias=None):
    """The FDCC with RST pulsed at each slot's start and the codes changed while it is held."""
    period = 1 / f_ck
    edge = 0.1 * period
    max_step = min(2e-12, period / 100)
    starts = [slot["start"] for slot in slots]
    lines = []
    pins = []
    for dac in ("ichg", "idis"):
        for bit in range(12, -1, -1):
            name = f"{dac}{bit}"
            lines.append(_bit_sources(name, [(start, slot[dac] >> bit & 1) for start, slot in zip(starts, slots)],
                                      stop, period))
            pins.append(name)
    # RST is high from the start, so the first slot only releases it
    rst = ["0 {vdd}"]
    for index, slot in enumerate(slots):
        if index:
            rst.append(f"{slot['start']:.6g} 0 {slot['start'] + edge:.6g} {{vdd}}")
        rst.append(f"{slot['release']:.6g} {{vdd}} {slot['release'] + edge:.6g} 0")
    iref = "{10u/rscale}"
    if iref_points:
        iref = "pwl(" + " ".join(f"{time:.6g} {{{scale:g}*10u/rscale}}" for time, scale in iref_points) + ")"
    preset = "" if bias is None else f"* IREF's gates start where an earlier run of this deck settled\n.ic v(iref)={bias:.6f}\n"
    return f"""divider bench at {f_ck / 1e9:.3f} GHz, {len(slots)} slots
.include {header}
.include {netlist}
.include {kit}

{fdcc.supplies_and_clock(period)}
Vrst rstp 0 pwl({' '.join(rst)})
Xrst1 0 vbench rstp rstn INVx2_ASAP7_75t_L
Xrst2 0 vbench rstn rst INVx2_ASAP7_75t_L
Xlo 0 vbench lo TIELOx1_ASAP7_75t_L
{''.join(lines)}Iref vdut iref {iref}

Xdut ck rst {' '.join(pins)} iref lo fb
+ i3 i2 i1 i0 k3 k2 k1 k0 vdut 0 fdcc

* loads: the TDC input inverter
Ntp tdc fb vbench vbench pmos_lvt nfin=4 l=21n
Ntn tdc fb 0 0 nmos_lvt nfin=4 l=21n
Ctdc tdc 0 {{cw}}

{preset}
.option method=trap
.tran {max_step / 2} {stop} 0 {max_step} uic
"""


VECTORS = ["v(ck)", "v(fb)", "v(rst)", "v(iref)", "v(xdut.clear)", "v(xdut.ramp)", "v(xdut.stx)", "v(xdut.xfbff.x)"]
# With the IREF node preset to where an earlier run of the same deck settled, the DACs follow within
# about a nanosecond. A probe starts from the nominal sample's bias, which a seed's reference devices
# move by a few millivolts, so it waits about four time constants of the IREF node.
PRESET_SETTLE = 2e-9
PROBE_SETTLE = 5e-9


def schedule(f_ck, lengths, settle=None):
    """Slot start and release times for slots of the given lengths in CK cycles after their release.

    RST rises half a cycle after a CK rising edge and falls half a cycle before one, as in the FDCC bench.
    The first slot holds RST while the DAC's bias settles after power-up (settle, s)."""
    period = 1 / f_ck
    settle = fdcc.BIAS_SETTLE if settle is None else settle
    slots, time = [], 0.5 * period
    for index, length in enumerate(lengths):
        hold = RESET_CYCLES if index else max(RESET_CYCLES, math.ceil(settle / period))
        release = time + (hold + 0.5) * period
        slots.append({"start": time, "release": release})
        time = release + (length + 0.5) * period
    return slots, time


def probe_run(header, netlist, folder, f_ck, i, k, bias):
    """The probe codes aimed at the centres of the i and k windows, run for two whole periods.

    A seed can halve the DAC's gain at the probe codes, which doubles the period, so the run is long
    enough for two periods of twice the modulus."""
    probe = fdcc.probe_codes(f_ck, i, k)
    return probe, single_run(header, netlist, folder, f_ck, *probe, 4 * (i + k) + 4, bias=bias,
                             settle=None if bias is None else PROBE_SETTLE)


def predicted_count(probe, window_for, value):
    """Count a code would give, from a run's staircase at the probe codes and the code map (15 beyond it)."""
    ratio = units(value) / units(probe)
    for count in range(3, 15):
        try:
            low, _ = window_for(count)
        except measure.MeasureError:
            return 15
        if ratio >= low:
            return count
    return 15


def search_on_windows(stairs, trip_offset, base, i, k):
    """Codes the logic's search settles on, given the windows one run's staircase measured around base codes."""
    trip = stairs["trip_low"] + trip_offset
    found = {}
    for dac, target, probe, window in (
            ("ichg", i, base[0], lambda count: fdcc.windows(stairs, trip, count, 10)[0]),
            ("idis", k, base[1], lambda count: fdcc.windows(stairs, trip, 10, count)[1])):
        try:
            found[dac] = trim_search.search(lambda value: predicted_count(probe, window, value), target)
        except trim_search.TrimFailed as failure:
            raise BenchError(f"{dac} at {i} + {k}: {failure}") from failure
    return found


def trim_split(header, netlist, folder, f_ck, i, k, trip_offset, bias):
    """ICHG for i and IDIS for k, by the logic's search on measured windows, and their check.

    The probe's staircase gives the windows as ratios of its own current, which the code map carries to
    other codes. A second run at the codes found measures the windows again around them, where the map's
    errors no longer matter, and the search is repeated there. The check then runs at its codes."""
    vdd = ngrun.corner_vdd()
    probe, first = probe_run(header, netlist, folder / "probe", f_ck, i, k, bias)
    bias = settled_bias(first)
    found = search_on_windows(fdcc.staircase(first, vdd), trip_offset, probe, i, k)
    codes = found["ichg"]["code"], found["idis"]["code"]
    # the second period, as in the check, because the first after RST reads its windows some percent apart
    second = single_run(header, netlist, folder / "reprobe", f_ck, *codes, 2 * (i + k) + 4, bias=bias)
    found = search_on_windows(fdcc.staircase(second, vdd, pair=1), trip_offset, codes, i, k)
    moved = (found["ichg"]["code"], found["idis"]["code"]) != codes
    codes = found["ichg"]["code"], found["idis"]["code"]
    check = check_split(header, netlist, folder / "check", f_ck, i, k, *codes, trip_offset, bias=bias)
    return {"ichg": found["ichg"], "idis": found["idis"], "check": check, "runs": [first, second, check["result"]],
            "moved": moved}


def single_run(header, netlist, folder, f_ck, ichg, idis, cycles, iref_points=None, bias=None, settle=None):
    """One release of RST and the given CK cycles after it."""
    if settle is None:
        settle = None if bias is None else PRESET_SETTLE
    slots, stop = schedule(f_ck, [cycles], settle)
    slots[0].update(ichg=ichg, idis=idis)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = ngrun.kit_cells(fdcc.KIT, folder)
    return ngrun.run(slot_deck(header, netlist, kit, f_ck, slots, stop, iref_points, bias), folder, stop, VECTORS)


def settled_bias(result):
    """The IREF node at the end of a run, where it has settled."""
    value = float(result.data["v(iref)"][-1])
    if not 0.1 < value < 0.7:
        raise BenchError(f"IREF node at {value:.3f} V at the end of a run, no bias")
    return value


def check_split(header, netlist, folder, f_ck, i, k, ichg, idis, trip_offset, iref_steps=IREF_STEPS, bias=None):
    """Every FB period with IREF stepped 1.00, 0.97, 1.03, and the window margins at 1.00 from the staircase."""
    vdd = ngrun.corner_vdd()
    period = 1 / f_ck
    release = schedule(f_ck, [0], None if bias is None else PRESET_SETTLE)[0][0]["release"]
    step_cycles = PERIODS_A_STEP * (i + k)
    points = [(0, iref_steps[0])]
    for index, scale in enumerate(iref_steps[1:], 1):
        time = release + (1 + index * step_cycles) * period
        points += [(time - IREF_RAMP, iref_steps[index - 1]), (time, scale)]
    result = single_run(header, netlist, folder, f_ck, ichg, idis, len(iref_steps) * step_cycles + 6, points, bias)
    data = result.data
    t = data["time"]
    ck = measure.crossings(t, data["v(ck)"], vdd / 2, "rise")
    released = measure.crossings(t, data["v(rst)"], vdd / 2, "fall")
    if len(released) != 1:
        raise BenchError(f"RST fell {len(released)} times in {folder}, once expected")
    rises = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    falls = measure.crossings(t, data["v(fb)"], vdd / 2, "fall")
    phases = measure.phase_counts(ck, released[0], rises, falls)
    whole = len(iref_steps) * PERIODS_A_STEP
    if len(phases) < whole:
        raise BenchError(f"only {len(phases)} whole FB periods in {folder}, {whole} expected")
    _, errors = measure.period_errors(phases, i, k)
    stairs = fdcc.staircase(result, vdd, pair=1)
    charge, discharge = fdcc.windows(stairs, stairs["trip_low"] + trip_offset, i, k)
    return {"phases": phases, "count_errors": errors, "charge_pct": fdcc.margins(charge),
            "discharge_pct": fdcc.margins(discharge), "cpu_s": result.cpu_s, "stairs": stairs, "result": result}


def trip_offset(header, netlist, folder):
    """Static lower trip less the one the moving ramp shows, at nominal and 10 + 10, and the settled bias.

    A discharge is decided half a cycle after its last packet, at the static trip, which a seeded FDCC
    cannot show on its own, so the seeds take the nominal offset from the level their ramp shows."""
    _, trip_low, swept = fdcc.trips(header, netlist, folder)
    _, result = probe_run(header, netlist, folder / "ramp", 5e9, 10, 10, None)
    stairs = fdcc.staircase(result, ngrun.corner_vdd())
    return trip_low - stairs["trip_low"], settled_bias(result), swept.cpu_s + result.cpu_s


def sample_run(header, netlist, folder, sample, splits, offset, jobs, bias):
    folder = Path(folder) / sample
    header = header_for(header, sample, folder)
    netlist = netlist_for(netlist, sample, folder)
    if sample in TRIP_CASES:
        offset, bias, _ = trip_offset(header, netlist, folder / "trips")
    outcome = {"trims": {}, "checks": {}}

    def split_run(i, k):
        trim = trim_split(header, netlist, folder / f"split_{i}_{k}", 250e6 * (i + k), i, k, offset, bias)
        return trim, trim["check"]

    with ThreadPoolExecutor(jobs) as pool:
        jobs_by_split = {split: pool.submit(split_run, *split) for split in splits}
        for split, job in jobs_by_split.items():
            outcome["trims"][split], outcome["checks"][split] = job.result()
    return outcome


def window_margin(edges):
    """Least distance (% of current) from a code to its window's edges, given as the edges' distances from it."""
    low, high = edges
    if not (numpy.isfinite(low) and numpy.isfinite(high)) or low >= high:
        raise BenchError(f"window edges {low}, {high} % are not a window")
    return min(-low, high)


def figures(outcomes, offset_cpu):
    worst = None
    errors = 0
    cpu = offset_cpu
    lines = []
    for sample, outcome in outcomes.items():
        cpu += sum(run.cpu_s for trim in outcome["trims"].values() for run in trim["runs"])
        for (i, k), check in sorted(outcome["checks"].items()):
            errors += check["count_errors"]
            for phase, edges in (("charge", check["charge_pct"]), ("discharge", check["discharge_pct"])):
                margin = window_margin(edges)
                if worst is None or margin < worst[0]:
                    worst = (margin, sample, f"{i} + {k}", phase)
            trim = outcome["trims"][(i, k)]
            lines.append(f"{sample} {i} + {k}: ICHG {trim['ichg']['code']} IDIS {trim['idis']['code']} "
                         f"{'moved' if trim['moved'] else 'held'} at the second reading "
                         f"charge {check['charge_pct'][0]:.2f} {check['charge_pct'][1]:+.2f} % "
                         f"discharge {check['discharge_pct'][0]:.2f} {check['discharge_pct'][1]:+.2f} % "
                         f"miscounts {check['count_errors']} phases {check['phases']}")
    if worst is None:
        raise BenchError("no split was checked")
    return worst, errors, cpu, lines


# drift after trim: supply steps (V) and temperatures (C) from the tt corner
SUPPLY_STEPS = (-0.05, -0.04, -0.03, -0.02, -0.01, 0.01, 0.02, 0.03, 0.04, 0.05)
TEMPERATURES = (-40, 0, 50, 85, 125)


def drifted_header(folder, vdd, temp):
    """The tt header with the supply and the temperature moved."""
    text = ngrun.header_text("tt")
    text = text.replace(".option seed=1\n", "")
    lines = [line for line in text.splitlines() if not line.startswith((".temp", ".param vdd="))]
    path = Path(folder) / f"header_{vdd:.3f}V_{temp:g}C.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines + [f".temp {temp:g}", f".param vdd={vdd:.4f}", ""]))
    return path


def drift(netlist, folder, splits, offset, jobs, bias):
    """Codes trimmed at tt, then held while the supply or the temperature moves; counts and margins at each step."""
    nominal = ngrun.corner("tt")
    points = [(nominal["vdd"] + step, nominal["temp"]) for step in SUPPLY_STEPS]
    points += [(nominal["vdd"], temp) for temp in TEMPERATURES if temp != nominal["temp"]]
    header = drifted_header(folder, nominal["vdd"], nominal["temp"])
    rows = []
    for i, k in splits:
        f_ck = 250e6 * (i + k)
        trim = trim_split(header, netlist, folder / f"trim_{i}_{k}", f_ck, i, k, offset, bias)
        codes = trim["ichg"]["code"], trim["idis"]["code"]

        def point_run(point, i=i, k=k, f_ck=f_ck, codes=codes):
            # a moved supply or temperature moves the bias too, so every point settles from power-up
            vdd, temp = point
            moved = drifted_header(folder, vdd, temp)
            name = f"drift_{i}_{k}_{vdd:.3f}V_{temp:g}C"
            try:
                check = check_split(moved, netlist, folder / name, f_ck, i, k, *codes, offset, iref_steps=(1.0,))
            except (measure.MeasureError, ngrun.SimulationError, BenchError) as failure:
                return point, None, str(failure)
            return point, check, ""

        with ThreadPoolExecutor(jobs) as pool:
            for point, check, failure in pool.map(point_run, points):
                rows.append((i, k, codes, point, check, failure))
    return rows


def held_range(holds):
    """The furthest steps below and above zero reached with every step between them held."""
    low = high = 0
    for step in sorted((step for step in holds if step < 0), reverse=True):
        if not holds[step]:
            break
        low = step
    for step in sorted(step for step in holds if step > 0):
        if not holds[step]:
            break
        high = step
    return low, high


def drift_report(rows, vdd0, temp0):
    """Lines of the drift table, and the supply and temperature range over which every count held."""
    lines = []
    supply, heat = {}, {}
    for i, k, codes, (vdd, temp), check, failure in rows:
        if check is None:
            lines.append(f"{i} + {k} at {vdd:.3f} V, {temp:g} C: no count ({failure})")
            ok = False
        else:
            ok = check["count_errors"] == 0
            lines.append(f"{i} + {k} at {vdd:.3f} V, {temp:g} C: miscounts {check['count_errors']}, charge "
                         f"{check['charge_pct'][0]:.2f} {check['charge_pct'][1]:+.2f} %, discharge "
                         f"{check['discharge_pct'][0]:.2f} {check['discharge_pct'][1]:+.2f} %, phases {check['phases']}")
        if temp == temp0:
            step = round(vdd - vdd0, 4)
            supply[step] = supply.get(step, True) and ok
        else:
            step = temp - temp0
            heat[step] = heat.get(step, True) and ok
    return lines, held_range(supply), held_range(heat)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--every-split", action="store_true", help="all sixteen splits instead of the four extremes")
    parser.add_argument("--split", type=int, nargs=2, action="append", metavar=("I", "K"),
                        help="one split to run (repeatable) instead of the four extremes")
    parser.add_argument("--samples", nargs="+", default=SAMPLES, choices=SAMPLES + list(TRIP_CASES),
                        help="nominal, the seeds, or the trigger's trips moved by 3 sigma")
    parser.add_argument("--drift", action="store_true",
                        help="trim at nominal, then move the supply and the temperature with the codes held")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    return parser.parse_args()


def main():
    options = arguments()
    corner = ngrun.corner_name()
    folder = ngrun.work_folder("divider")
    header, netlist = ngrun.corner_files(corner, folder)
    splits = EVERY_SPLIT if options.every_split else EXTREME_SPLITS
    if options.split:
        splits = [tuple(split) for split in options.split]
    offset, bias, offset_cpu = trip_offset(header, netlist, folder / "trips")
    if options.drift:
        if corner != "tt":
            raise BenchError("the drift run starts from the tt corner")
        rows = drift(netlist, folder / "drift", splits, offset, options.jobs, bias)
        nominal = ngrun.corner("tt")
        lines, supply, heat = drift_report(rows, nominal["vdd"], nominal["temp"])
        for line in lines:
            print(line)
        print(f"supply_held_mv = {1e3 * supply[0]:+.0f} {1e3 * supply[1]:+.0f}")
        print(f"temperature_held_c = {heat[0]:+g} {heat[1]:+g}")
        return
    outcomes = {sample: sample_run(header, netlist, folder, sample, splits, offset, options.jobs, bias)
                for sample in options.samples}
    worst, errors, cpu, lines = figures(outcomes, offset_cpu)
    for line in lines:
        print(line)
    print(f"sigma = {1e3 * ngrun.MISMATCH_SIGMA:g} mV on every FDCC FinFET instance, seeds "
          + ", ".join(f"{name} ({seed})" for name, seed in ngrun.SEEDS.items()))
    print(f"worst margin at {worst[1]}, {worst[2]}, {worst[3]}")
    print(f"margin_pct = {worst[0]:.2f}")
    print(f"count_errors = {errors}")
    print(f"splits = {len(splits)}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
