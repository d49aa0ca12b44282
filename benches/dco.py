#!/usr/bin/env python3
"""DCO bench: band and fine tuning curves, single fine steps, gain and power at one corner."""

import concurrent.futures
import math
import sys
import threading
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402

BANDS = 32
FINE_TOP = 511
KDCO_SPAN = 16
KIT = ["TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L", "INVx1_ASAP7_75t_L"]

RAMP = 50e-12
EN_DELAY = 100e-12
SKIP = 2
CYCLES = 6
# Single steps are a few hundred ppm of f, so their runs fit 16 cycles after 4 to settle from rest.
# A code stepped in place runs one slow period and then settles, so two edges are dropped after it.
STEP_SKIP = 4
STEP_SETTLE = 2
STEP_CYCLES = 16
STEPS_PER_CYCLE = 80
# 2.5 ps, 80 steps a cycle at 5 GHz: the loop decks are compared with the fine tables at this cap
MAX_STEP = 2.5e-12
GUESS = 5e9

# Codes stepped in place: a bit moves over 10 ps, and every window is sized for a frequency 8 % under
# its guess so that a code a few percent slow still gets its cycles.
CODE_EDGE = 10e-12
WINDOW_SIZING = 0.92

# Single steps are measured code by code on both sides of every carry into a multiple of 16 from
# 128 to 384, the edges of the middle half included, plus every step from 128 to 137 and a few plain
# LSB steps higher up. A code's step grows as the frequency squared, so the steps at the bottom of the
# middle half are the largest, and the carries into 2, 4 and 8 are read there.
MIDDLE = (128, 383)
CARRIES = tuple(range(MIDDLE[0] - 1, MIDDLE[1] + 1, 16))
PLAIN = (*range(MIDDLE[0], MIDDLE[0] + 9), 200, 264, 330)
# Mismatch: every FinFET instance of the DCO draws its own threshold offset, sigma 20 mV
MISMATCH_CELLS = ("dco", "dco_leg", "dco_band_enable", "dco_fine_bit", "dco_tap", "dco_tap_out")
WORKERS = 2

cpu_seconds = 0.0
_cpu_lock = threading.Lock()


class DcoError(RuntimeError):
    pass


def _bits(code, width, high, low):
    if not 0 <= code < 2**width:
        raise DcoError(f"code {code} does not fit in {width} bits")
    return " ".join(high if code >> bit & 1 else low for bit in reversed(range(width)))


def deck(header, netlist, kit, band, fine, stop, step):
    return _deck(f"* DCO at band {band}, FINE {fine}", header, netlist, kit, "",
                 _bits(band, 5, "band_hi", "band_lo"), _bits(fine, 9, "fine_hi", "fine_lo"), stop, step)


def _deck(title, header, netlist, kit, drivers, band_pins, fine_pins, stop, step):
    return f"""{title}
.include {header}
.include {netlist}
.include {kit}

* DCO on its own supply for the power figure. The deck starts from rest with the supplies
* ramped up, because the operating point need not converge over the temperature range.
Vdco vdd_dco 0 PWL(0 0 {RAMP} {{vdd}})
Vbench vdd_bench 0 PWL(0 0 {RAMP} {{vdd}})

* codes from kit tie cells
Xband_hi 0 vdd_bench band_hi TIEHIx1_ASAP7_75t_L
Xband_lo 0 vdd_bench band_lo TIELOx1_ASAP7_75t_L
Xfine_hi 0 vdd_bench fine_hi TIEHIx1_ASAP7_75t_L
Xfine_lo 0 vdd_bench fine_lo TIELOx1_ASAP7_75t_L
{drivers}
* enable step through a kit inverter, after the supplies are up
Ven en_b 0 PWL(0 0 {RAMP} {{vdd}} {EN_DELAY} {{vdd}} {EN_DELAY + 10e-12} 0)
Xen 0 vdd_bench en_b en INVx1_ASAP7_75t_L

Xdco en {band_pins} {fine_pins} ckl cko vdd_dco 0 dco

* Loads stand in for the next stages: three 4-fin inverters on CKL (FDCC, TDC and
* prescaler inputs) and one on CKO (output buffer input). Each drives 1 fF, about two
* 4-fin gates. Without it the load outputs switch in a fraction of a picosecond, and
* trap integration at a 2.5 ps step rings on them until ngspice gives up.
Nload1p load1 ckl vdd_bench vdd_bench pmos_lvt nfin=4 l=21n
Nload1n load1 ckl 0 0 nmos_lvt nfin=4 l=21n
Nload2p load2 ckl vdd_bench vdd_bench pmos_lvt nfin=4 l=21n
Nload2n load2 ckl 0 0 nmos_lvt nfin=4 l=21n
Nload3p load3 ckl vdd_bench vdd_bench pmos_lvt nfin=4 l=21n
Nload3n load3 ckl 0 0 nmos_lvt nfin=4 l=21n
Nload4p load4 cko vdd_bench vdd_bench pmos_lvt nfin=4 l=21n
Nload4n load4 cko 0 0 nmos_lvt nfin=4 l=21n
Cfanout1 load1 0 1f
Cfanout2 load2 0 1f
Cfanout3 load3 0 1f
Cfanout4 load4 0 1f

Cw_ckl ckl 0 {{cw}}
Cw_cko cko 0 {{cw}}
Cw_load1 load1 0 {{cw}}
Cw_load2 load2 0 {{cw}}
Cw_load3 load3 0 {{cw}}
Cw_load4 load4 0 {{cw}}
Cw_en en 0 {{cw}}
Cw_en_b en_b 0 {{cw}}
Cw_band_hi band_hi 0 {{cw}}
Cw_band_lo band_lo 0 {{cw}}
Cw_fine_hi fine_hi 0 {{cw}}
Cw_fine_lo fine_lo 0 {{cw}}

.option method=trap
.tran {step:.4g} {stop:.12g} 0 {step:.4g} uic
"""


_merged = {}


def nominal_netlist(netlist, folder):
    """The netlist with parallel FinFET copies merged, or as drawn when it carries threshold offsets."""
    text = Path(netlist).read_text()
    if "delvtrand" in text:
        return netlist
    key = (str(Path(netlist).resolve()), hash(text))
    with _cpu_lock:
        if key not in _merged:
            path = Path(folder) / "cells_merged.spice"
            path.write_text(ngrun.merged(text)[0])
            _merged[key] = path
        return _merged[key]


def _run(header, netlist, folder, band, fine, guess, skip, cycles):
    folder = Path(folder) / f"b{band:02d}_f{fine:03d}"
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / guess
    step = min(MAX_STEP, period / STEPS_PER_CYCLE)
    stop = round(EN_DELAY + 1.1 * (skip + cycles + 2) * period, 12)
    text = deck(header, nominal_netlist(netlist, folder), ngrun.kit_cells(KIT, folder), band, fine, stop, step)
    return ngrun.run(text, folder, stop, vectors=("v(ckl)", "i(vdco)"))


def frequency(header, netlist, folder, band, fine, guess=GUESS, skip=SKIP, cycles=CYCLES):
    """CKL frequency in Hz after start-up and the DCO supply power in W over the same cycles."""
    global cpu_seconds
    vdd = ngrun.corner_vdd()

    # a second run when the guess left too few cycles
    for _ in range(2):
        result = _run(header, netlist, folder, band, fine, guess, skip, cycles)
        with _cpu_lock:
            cpu_seconds += result.cpu_s
        edges = measure.cubic_crossings(result.data["time"], result.data["v(ckl)"], 0.5 * vdd, "rise", EN_DELAY)
        if len(edges) > skip + cycles:
            break
        if len(edges) < 2:
            raise DcoError(f"CKL does not oscillate at band {band}, FINE {fine}")
        guess = 0.9 * (len(edges) - 1) / (edges[-1] - edges[0])
    else:
        raise DcoError(f"fewer than {cycles} CKL cycles at band {band}, FINE {fine}")

    # period from a straight-line fit to the settled edges
    edges = edges[skip:]
    period = numpy.polyfit(numpy.arange(len(edges)), edges, 1)[0]
    power = measure.average_power(result.data["time"], -result.data["i(vdco)"], vdd, edges[0], edges[-1])
    return 1 / period, power


def _drivers(points, starts):
    """Band and FINE pins for codes stepped at the given times: a tie net for a bit that holds, else a
    PWL through a kit inverter, one inverter for every bit that steps alike."""
    lines, pins, driven = [], [], {}
    for name, width, index in (("band", 5, 0), ("fine", 9, 1)):
        words = []
        for bit in reversed(range(width)):
            levels = tuple(point[index] >> bit & 1 for point in points)
            if len(set(levels)) == 1:
                words.append(f"{name}_{'hi' if levels[0] else 'lo'}")
                continue
            if (name, levels) not in driven:
                node = f"{name}{bit}"
                drive = lambda level: "0" if level else "{vdd}"
                corners = [f"0 0 {RAMP} {drive(levels[0])}"]
                for start, before, after in zip(starts[1:], levels, levels[1:]):
                    if before != after:
                        corners.append(f"{start:.12g} {drive(before)} {start + CODE_EDGE:.12g} {drive(after)}")
                lines += [f"V{node}_b {node}_b 0 PWL({' '.join(corners)})",
                          f"X{node} 0 vdd_bench {node}_b {node} INVx1_ASAP7_75t_L",
                          f"Cw_{node} {node} 0 {{cw}}"]
                driven[(name, levels)] = node
            words.append(driven[(name, levels)])
        pins.append(" ".join(words))
    drivers = "\n* codes that step, each through a kit inverter\n" + "\n".join(lines) + "\n" if lines else ""
    return drivers, pins


def window_readings(time, ckl, current, vdd, starts, skips, cycles):
    """Frequency in Hz and power in W in each window between successive starts, from a straight-line fit
    to exactly cycles CKL periods after the window's first rising edges (skips, one a window); None where
    too few."""
    if len(starts) < 2 or any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise DcoError("window starts must rise, two or more")
    if len(skips) != len(starts) - 1:
        raise DcoError(f"{len(skips)} skips for {len(starts) - 1} windows")
    edges = measure.cubic_crossings(time, ckl, 0.5 * vdd, "rise", starts[0])
    found = []
    for begin, end, skip in zip(starts, starts[1:], skips):
        inside = edges[(edges > begin) & (edges <= end)][skip:skip + cycles + 1]
        if len(inside) < cycles + 1:
            found.append(None)
            continue
        period = numpy.polyfit(numpy.arange(len(inside)), inside, 1)[0]
        found.append((1 / period, measure.average_power(time, current, vdd, inside[0], inside[-1])))
    return found


def readings(header, netlist, folder, points, guesses, skip=STEP_SKIP, cycles=STEP_CYCLES, retried=False):
    """CKL frequency in Hz and DCO supply power in W at each (band, FINE) point, the points stepped in
    place in one transient, each held for its own window sized from its guess.

    A point is read over exactly cycles CKL periods after the first skip rising edges of its window, or
    STEP_SKIP in the first window, which starts from rest. A point whose window held too few edges is
    read again in a run of its own."""
    global cpu_seconds
    points = [(int(band), int(fine)) for band, fine in points]
    if not points or len(guesses) != len(points):
        raise DcoError("every point needs a guess")
    for band, fine in points:
        _bits(band, 5, "", "")
        _bits(fine, 9, "", "")
    vdd = ngrun.corner_vdd()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    skips = [max(skip, STEP_SKIP)] + [skip] * (len(points) - 1)
    windows = [(own + cycles + 1) / (WINDOW_SIZING * guess) for own, guess in zip(skips, guesses)]
    starts = [EN_DELAY + sum(windows[:index]) for index in range(len(points) + 1)]
    stop = round(starts[-1], 12)
    step = min(MAX_STEP, 1 / (STEPS_PER_CYCLE * max(guesses)))
    drivers, (band_pins, fine_pins) = _drivers(points, starts)
    title = f"* DCO stepped through {len(points)} codes, band {points[0][0]} FINE {points[0][1]} first"
    text = _deck(title, header, nominal_netlist(netlist, folder), ngrun.kit_cells(KIT, folder), drivers,
                 band_pins, fine_pins, stop, step)
    result = ngrun.run(text, folder, stop, vectors=("v(ckl)", "i(vdco)"))
    with _cpu_lock:
        cpu_seconds += result.cpu_s
    found = window_readings(result.data["time"], result.data["v(ckl)"], -result.data["i(vdco)"], vdd, starts,
                            skips, cycles)
    again = [index for index, value in enumerate(found) if value is None]
    edges = measure.crossings(result.data["time"], result.data["v(ckl)"], 0.5 * vdd, "rise", EN_DELAY)
    if again and retried:
        raise DcoError(f"fewer than {cycles} CKL cycles at band {points[0][0]}, FINE {points[0][1]} in {folder}")
    for index in again:
        own = edges[(edges > starts[index]) & (edges <= starts[index + 1])]
        rough = (len(own) - 1) / (own[-1] - own[0]) if len(own) > 2 else 0.5 * guesses[index]
        band, fine = points[index]
        found[index] = readings(header, netlist, folder / f"again_b{band:02d}_f{fine:03d}", [points[index]],
                                [0.9 * min(rough, guesses[index])], skip, cycles, retried=True)[0]
    return found


def kdco(header, netlist, folder, band, fine, guess=GUESS):
    """Slope in Hz per FINE code about a code. It is negative, as more FINE is slower."""
    low, high = max(0, fine - KDCO_SPAN), min(FINE_TOP, fine + KDCO_SPAN)
    f_low, _ = frequency(header, netlist, folder, band, low, guess)
    f_high, _ = frequency(header, netlist, folder, band, high, f_low)
    return (f_high - f_low) / (high - low)


def sweep(header, netlist, folder, bands=range(BANDS), workers=1):
    """Frequency at FINE 0 and at the top code of each band, as {band: (f_fine0, f_finetop)}."""
    curves, guess = {}, (GUESS, GUESS)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for band in bands:
            top, bottom = pool.map(lambda end: frequency(header, netlist, folder, band, end[0], end[1])[0],
                                   ((0, guess[0]), (FINE_TOP, guess[1])))
            curves[band] = (top, bottom)
            guess = (1.05 * top, 1.05 * bottom)
    return curves


def _interpolate(points, f_target):
    """FINE for f_target between measured (code, Hz) points, the period taken as piecewise linear."""
    points = sorted(points)
    for (code_a, f_a), (code_b, f_b) in zip(points, points[1:]):
        if f_b <= f_target <= f_a:
            return code_a + (code_b - code_a) * (1 / f_target - 1 / f_a) / (1 / f_b - 1 / f_a)
    return None


def preset(header, netlist, folder, f_target, curves=None):
    """Band and FINE for f_target, choosing the band whose code lies nearest mid-range: (band, fine, f, kdco)."""
    return _preset(header, netlist, folder, f_target, curves)[:4]


def centre_band(curves, f_target):
    """The band whose fine range holds f_target nearest mid-range, and the code there from a straight line."""
    estimates = {band: _interpolate([(0, top), (FINE_TOP, bottom)], f_target) for band, (top, bottom) in curves.items()}
    estimates = {band: code for band, code in estimates.items() if code is not None}
    if not estimates:
        raise DcoError(f"no band reaches {f_target / 1e9:.4g} GHz")
    band = min(estimates, key=lambda b: abs(estimates[b] - FINE_TOP / 2))
    return band, estimates[band]


def _preset(header, netlist, folder, f_target, curves):
    # bisect on mid-range FINE when no tuning curves are given
    if curves is None:
        low, high = 0, BANDS - 1
        while high - low > 1:
            probe = (low + high) // 2
            f_probe, _ = frequency(header, netlist, folder, probe, FINE_TOP // 2 + 1, f_target)
            low, high = (probe, high) if f_probe < f_target else (low, probe)
        curves = sweep(header, netlist, folder, (low, high))

    # nearest band, then one run to place the code
    band, estimate = centre_band(curves, f_target)
    first = round(estimate)
    f_first, _ = frequency(header, netlist, folder, band, first, f_target)

    # The period bends with FINE, so a straight line between the band ends can miss
    # by tens of codes. The code is placed again with the first run, then checked.
    top, bottom = curves[band]
    code = _interpolate([(0, top), (first, f_first), (FINE_TOP, bottom)], f_target)
    if code is None:
        raise DcoError(f"band {band} is not monotonic in FINE about {f_target / 1e9:.4g} GHz")
    code = round(code)
    f, power = frequency(header, netlist, folder, band, code, f_target)
    return band, code, f, kdco(header, netlist, folder, band, code, f), power


def step_codes(carries=CARRIES, plain=PLAIN):
    """Every code either side of the carries and plain steps, in order."""
    return sorted({code for start in (*carries, *plain) for code in (start, start + 1)})


def fine_table(header, netlist, folder, band, codes, guess=GUESS, workers=1):
    """CKL frequency in Hz at each FINE code, as {code: Hz}.

    header, netlist: the corner's header and the netlist holding the dco subcircuit
    folder: a folder of the caller's own, one run folder a group of codes is made inside it
    band: BAND code, 0 to 31
    codes: the FINE codes to measure
    guess: the expected frequency, which sets the run length
    workers: ngspice runs at once, each stepping through its own share of the codes in order"""
    codes = sorted(set(codes))
    if not codes:
        raise DcoError("no FINE code to measure")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= FINE_TOP:
            raise DcoError(f"FINE code {code!r} is not a whole number from 0 to {FINE_TOP}")
    groups = [list(part) for part in numpy.array_split(codes, min(workers, len(codes)))]
    read = lambda group: readings(header, netlist, Path(folder) / f"b{band:02d}_f{group[0]:03d}-{group[-1]:03d}",
                                  [(band, code) for code in group], [guess] * len(group), STEP_SETTLE, STEP_CYCLES)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        found = [frequency for group in pool.map(read, groups) for frequency, _ in group]
    return dict(zip(codes, found))


def single_steps(table, starts):
    """Step f(c) - f(c + 1) in Hz for each start code c, as {c: Hz}; positive is the right sign."""
    steps = {}
    for start in starts:
        pair = []
        for code in (start, start + 1):
            if code not in table:
                raise DcoError(f"FINE {code} is missing from the table")
            value = table[code]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise DcoError(f"frequency {value!r} at FINE {code} is not a positive number")
            pair.append(float(value))
        steps[start] = pair[0] - pair[1]
    if not steps:
        raise DcoError("no step to measure")
    return steps


def step_figures(step_sets):
    """Largest and least step in Hz, reversals and the code of the largest step, over {run: {c: Hz}}."""
    if not step_sets or not all(step_sets.values()):
        raise DcoError("every run needs one or more steps")
    every = [(step, code) for steps in step_sets.values() for code, step in steps.items()]
    largest, worst = max(every)
    return {"step_max": largest, "step_min": min(step for step, _ in every),
            "reversals": sum(1 for step, _ in every if step <= 0), "worst_code": worst}


def worst_carry(header, netlist, folder, band, guess=GUESS, workers=1):
    """The carry code c over the middle half of FINE whose step c -> c + 1 is largest, and that step in Hz.

    header, netlist: the corner's header and the netlist holding the dco subcircuit
    folder: a folder of the caller's own, one run folder a code is made inside it
    band: BAND code, 0 to 31
    guess: the expected frequency, which sets the run length
    workers: ngspice runs at once"""
    table = fine_table(header, netlist, folder, band, step_codes(CARRIES, ()), guess, workers)
    steps = single_steps(table, CARRIES)
    code = max(steps, key=steps.get)
    return code, steps[code]


def seeded_files(header, netlist, folder, seed):
    """Header and netlist of one mismatch seed, written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    seeded = ngrun.seeded_header(header, seed, folder)
    path = folder / "cells_mismatch.spice"
    path.write_text(ngrun.mismatch(Path(netlist).read_text(), MISMATCH_CELLS))
    return seeded, path


def figures(curves):
    """Band coverage from the tuning curves: the lowest and highest frequency, least overlap, least fine range."""
    bands = sorted(curves)
    if len(bands) < 2:
        raise DcoError("overlap needs two or more bands")
    overlaps = []
    for lower, upper in zip(bands, bands[1:]):
        shared = curves[lower][0] - curves[upper][1]
        ranges = [curves[band][0] - curves[band][1] for band in (lower, upper)]
        if min(ranges) <= 0:
            raise DcoError(f"band {lower} or {upper} does not fall in frequency as FINE rises")
        overlaps.append(100 * shared / min(ranges))
    return {
        "f_low_ghz": curves[bands[0]][1] / 1e9,
        "f_high_ghz": curves[bands[-1]][0] / 1e9,
        "overlap_pct": min(overlaps),
        "fine_range_pct": min(100 * (top - bottom) / top for top, bottom in curves.values()),
    }


def main():
    corner = ngrun.corner_name()
    # its seeded tables run one after the other, so the bench goes first or it ends the sign-off
    ngrun.urgent = True
    folder = ngrun.work_folder("dco")
    header, netlist = ngrun.corner_files(corner, folder)

    curves = sweep(header, netlist, folder, workers=WORKERS)
    band, code, f, slope, power = _preset(header, netlist, folder, 5e9, curves)

    # single steps, nominal and at each seed
    runs = {"nominal": (header, netlist, folder / "steps")}
    for name, seed in ngrun.SEEDS.items():
        runs[name] = (*seeded_files(header, netlist, folder / name, seed), folder / name)
    tables, step_sets = {}, {}
    for name, (run_header, run_netlist, run_folder) in runs.items():
        tables[name] = fine_table(run_header, run_netlist, run_folder, band, step_codes(), f, WORKERS)
        step_sets[name] = single_steps(tables[name], (*CARRIES, *PLAIN))
    steps = step_figures(step_sets)

    print(f"DCO schematic at {corner}, dco bench, tuning curves (GHz at FINE 0 and {FINE_TOP}):")
    for number, (top, bottom) in sorted(curves.items()):
        print(f"  band {number:2d}: {top / 1e9:.4f} {bottom / 1e9:.4f}")
    half = "inside" if FINE_TOP / 4 <= code <= 3 * FINE_TOP / 4 else "outside"
    print(f"5 GHz preset: band {band}, FINE {code} ({half} the middle half), {f / 1e9:.4f} GHz")

    print(f"single steps at band {band} (MHz, f(c) - f(c+1)), threshold sigma {ngrun.MISMATCH_SIGMA * 1e3:g} mV "
          "on every DCO FinFET at the seeds:")
    print("      c  " + " ".join(f"{name:>8s}" for name in step_sets))
    for start in (*CARRIES, *PLAIN):
        print(f"  {start:5d}  " + " ".join(f"{step_sets[name][start] / 1e6:8.3f}" for name in step_sets))
    for name, run_steps in step_sets.items():
        own = step_figures({name: run_steps})
        print(f"  {name}: largest {own['step_max'] / 1e6:.3f} MHz at c = {own['worst_code']}, "
              f"least {own['step_min'] / 1e6:.3f} MHz, {own['reversals']} reversals, runs in {runs[name][2]}")

    values = figures(curves)
    values["fine_step_mhz"] = abs(slope) / 1e6
    values["fine_step_max_mhz"] = steps["step_max"] / 1e6
    values["fine_step_min_mhz"] = steps["step_min"] / 1e6
    values["fine_reversals"] = steps["reversals"]
    values["worst_carry_code"] = steps["worst_code"]
    values["power_mw"] = power * 1e3
    values["cpu_s"] = cpu_seconds
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    ngrun.log_cpu()
    main()
