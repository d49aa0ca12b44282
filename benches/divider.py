#!/usr/bin/env python3
"""Divider bench: each sample's FDCC trimmed by the logic's search on its own DAC table, then counted on transistors."""

import argparse
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import dac_currents  # noqa: E402
import dco  # noqa: E402
import fdcc  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
import plant  # noqa: E402
import trim_search  # noqa: E402
from fdcc_dac import COARSE_CODES, FINE_BASE, FINE_BITS, FINE_TOP, code, units  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Mismatch: 20 mV sigma of threshold (ngrun.MISMATCH_SIGMA) on every FinFET instance of the FDCC and
# of the CKL tap. The cells placed once carry offsets drawn from the seed and the device name, the
# small repeated cells draw their own in ngspice.
SAMPLES = ["nominal", "seed11", "seed29"]
DACS = ("chg", "dis")
SEEDED_CELLS = ["fdcc", "fdcc_trigger", "dco_tap"]
EXTREME_SPLITS = [(7, 7), (10, 10), (7, 10), (10, 7)]
EVERY_SPLIT = [(i, k) for i in range(7, 11) for k in range(7, 11)]
# The checks' IREF steps are sized so that each DAC's current moves by at least this much. Only the tap
# scales with IREF and the level node sits the amplifier's offset above it, so a plain 3 % IREF step
# moves the current by 3 % x V_tap / (V_tap + V_os).
CURRENT_STEP = 0.03
# least distance (% of current) a trimmed code must keep from both edges of its window
SPARE_PCT = 3.0
PERIODS_A_STEP = 2
IREF_RAMP = 0.5e-9
JOBS = 3

# The DAC's reference charges about 100 fF of gates from IREF with a time constant near 1.3 ns. A
# short run with CK stopped and RST held lets it settle at a long time step, and every FDCC run then
# starts with the IREF node preset there, which leaves the rest of the DAC a nanosecond or so.
BIAS_SETTLE = 3 * fdcc.BIAS_SETTLE
BIAS_STEP = 50e-12
# should the bias run still stall at its long step, it is run again at 5 ps
BIAS_RETRY_STEP = 5e-12
BIAS_RAMP_POINTS = 50
BIAS_HOLD_POINTS = 80
SETTLE = 2e-9
RESET_CYCLES = 5
# A 4 ps cap reads the windows within 0.2 % of a 2 ps cap (tt, 10 + 10) for 60 % of the CPU, and a 6 ps
# cap moves them by 1 %.
MAX_STEP = 4e-12
# At ff every clocked deck stalls at the 4 ps cap, and all twelve checks stalled at 3.5 ps within 7 ns,
# while at 2.5 ps all twelve (three samples, four splits) ran through, for 12 % less CPU than at 2 ps
# (doc/notes/divider-step-stall.md). So ff starts at 2.5 ps, finer than the other corners' 4 ps.
FIRST_STEP = {"ff": 2.5e-12}
# the FDCC bench's cap, which a run that stalls is made again at
RETRY_STEP = 2e-12


def first_step():
    """The cap a clocked run of this corner is tried at first."""
    return FIRST_STEP.get(ngrun.corner_name(), MAX_STEP)

# reset case
# RST is raised again 2 to 3 cycles into the charge phase after the first period, and after every other
# release in the discharge phase of the second period instead, where the trigger is high and C1 is up.
RESET_PHASES = 8
RESET_SPLIT = (7, 10)
RESET_RUN_EXTRA = 3
RESET_HOLD_CYCLES = 3

# ALIGN slews FB by 16 TDC stages a REF cycle, so CK runs that far off the trim frequency
ALIGN_SLEW_STAGES = 16
REF_PERIOD = 4e-9

# ring node into the CKL tap
RING_POINTS = 64
RING_HARMONICS = 7
# The node is rebuilt as a source behind about a ring stage's output resistance into the node's own
# load, and the source leads the recorded waveform by their time constant, so the node follows the
# DCO's waveform. A bare gate behind the resistor makes a sub-picosecond node that trap rings on.
RING_SOURCE_OHMS = 100
RING_LOAD = 200e-15
RING_FINE = 256
RING_CYCLES = 8

VECTORS = ["v(ck)", "v(fb)", "v(rst)", "v(iref)", "v(ring)", "v(xdut.clear)", "v(xdut.ramp)", "v(xdut.stx)",
           "v(xdut.xfbff.x)"]
KIT = ["INVx2_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L"]


class BenchError(RuntimeError):
    pass


class MissingCode(LookupError):
    pass


# ngspice runs at once, set from --jobs
RUNS = threading.BoundedSemaphore(JOBS)


def limited(function, *args, **keywords):
    with RUNS:
        return function(*args, **keywords)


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


def sample_seed(sample):
    """The seed of a sample name (seed11 is 11), None for nominal devices and the trip cases."""
    if sample == "nominal" or sample in TRIP_CASES:
        return None
    match = re.fullmatch(r"seed([1-9]\d*)", sample)
    if not match:
        raise BenchError(f"sample {sample!r} is neither nominal, a trip case nor seedN")
    return int(match.group(1))


def sample_files(header, netlist, sample, folder):
    """Header and netlist of one sample, written into folder: nominal devices with their parallel copies
    merged, a trip case with its trigger offsets, a seed with its own offsets as drawn."""
    seed = sample_seed(sample)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells_sample.spice"
    text = Path(netlist).read_text()
    if seed is None and sample not in TRIP_CASES:
        # Nominal devices only: a seeded copy draws an offset of its own, so seeded samples keep theirs.
        path.write_text(ngrun.merged(text)[0])
        return Path(header), path
    if seed is None:
        path.write_text(ngrun.offsets(text, "fdcc_trigger", trigger_shifts(*TRIP_CASES[sample])))
        return Path(header), path
    path.write_text(ngrun.seeded_netlist(text, seed, SEEDED_CELLS))
    return ngrun.seeded_header(header, seed, folder), path


def gate_fins(netlist, subcircuit, port):
    """Fins of PMOS and NMOS gates on one port of a subcircuit, the load it puts on the net driving it."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(subcircuit)}\s.*?^\.ends\b", netlist)
    if not match:
        raise BenchError(f"no subcircuit {subcircuit} in the netlist")
    fins = {"pmos": 0, "nmos": 0}
    for line in match.group(0).splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not re.match(r"(?i)[mn]", words[0]) or words[2] != port:
            continue
        kind = "pmos" if re.match(r"(?i)pmos", words[5]) else "nmos" if re.match(r"(?i)nmos", words[5]) else None
        found = re.search(r"(?i)\bnfin\s*=\s*\{?\s*(\d+)\s*\}?", line)
        if kind is None or not found:
            raise BenchError(f"gate of {words[0]} on {port} in {subcircuit} has no plain fin count")
        fins[kind] += int(found.group(1))
    if not any(fins.values()):
        raise BenchError(f"no gate on {port} in {subcircuit}")
    return fins


# ring node waveform

def ring_band(curves, f_target):
    """The band whose FINE for f_target lies nearest mid-range, and that FINE code."""
    best = None
    for band in range(plant.BANDS):
        fast, slow = curves.period(band, 0), curves.period(band, plant.FINE_TOP)
        fine = (1 / f_target - fast) / (slow - fast) * plant.FINE_TOP
        if 0 <= fine <= plant.FINE_TOP and (best is None or abs(fine - RING_FINE) < abs(best[1] - RING_FINE)):
            best = (band, round(fine))
    if best is None:
        raise BenchError(f"no band holds {f_target / 1e9:.3f} GHz on the corner's tuning curves")
    return best


def one_period(t, v, vdd, points=RING_POINTS):
    """The last whole period of a waveform between rising mid-supply crossings, as levels at even phases."""
    rises = measure.crossings(t, v, vdd / 2, "rise")
    if len(rises) < 3:
        raise BenchError(f"the ring node rose {len(rises)} times, 3 or more needed")
    start, stop = rises[-2], rises[-1]
    phases = numpy.arange(points) / points
    return stop - start, numpy.interp(start + phases * (stop - start), t, v)


def edge_share(levels, vdd):
    """Mean 20 to 80 % rise and fall time of one period sampled at even phases, as a share of the period."""
    levels = numpy.asarray(levels, dtype=float)
    if len(levels) < 8 or not levels.max() > 0.8 * vdd or not levels.min() < 0.2 * vdd:
        raise BenchError("the ring period does not swing from 20 to 80 % of the supply")
    phase = numpy.arange(len(levels) + 1) / len(levels)
    wave = numpy.append(levels, levels[0])
    times = []
    for edge in ("rise", "fall"):
        low = measure.crossings(phase, wave, 0.2 * vdd, edge)
        high = measure.crossings(phase, wave, 0.8 * vdd, edge)
        if len(low) != 1 or len(high) != 1:
            raise BenchError(f"the ring period has {len(low)} and {len(high)} {edge} crossings, one each expected")
        # the period starts at the rising mid-supply crossing, so a rise wraps round its end
        times.append((high[0] - low[0]) % 1 if edge == "rise" else (low[0] - high[0]) % 1)
    return sum(times) / 2


def ring_wave(header, netlist, folder, f_ck):
    """One settled period of the CKL tap's ring node from a short DCO run at the band holding f_ck."""
    corner = ngrun.corner_name()
    curves = plant.load(ROOT / "tests" / "cases" / f"plant_{corner}.toml").dco
    band, fine = ring_band(curves, f_ck)
    folder = Path(folder) / f"ring_{f_ck / 1e6:.0f}MHz"
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / f_ck
    # the DCO bench's own cap, so the ring runs at the frequency of its table
    step = min(dco.MAX_STEP, period / dco.STEPS_PER_CYCLE)
    stop = round(dco.EN_DELAY + 1.1 * (RING_CYCLES + 2) * period, 12)
    text = dco.deck(header, netlist, ngrun.kit_cells(dco.KIT, folder), band, fine, stop, step)
    result = limited(ngrun.run, text, folder, stop, ("v(xdco.r1)",))
    ring_period, levels = one_period(result.data["time"], result.data["v(xdco.r1)"], ngrun.corner_vdd())
    return {"band": band, "fine": fine, "f_dco": 1 / ring_period, "levels": levels,
            "edge": edge_share(levels, ngrun.corner_vdd()), "result": result}


def ring_source(levels, f_ck, lead=RING_SOURCE_OHMS * RING_LOAD, harmonics=RING_HARMONICS):
    """Series sine sources that put one ring period, replayed at f_ck, on the node behind the source's RC.

    Each harmonic leads by the RC, so the node follows the recorded waveform. Sines rather than a PWL,
    whose corners would each cut the time step."""
    levels = numpy.asarray(levels, dtype=float)
    if len(levels) < 2 * harmonics + 2:
        raise BenchError(f"{len(levels)} levels a period cannot give {harmonics} harmonics")
    spectrum = numpy.fft.rfft(levels) / len(levels)
    lines = [f"Vring0 ringh0 0 {spectrum[0].real:.5f}"]
    for n in range(1, harmonics + 1):
        term = 2 * spectrum[n] * (1 + 2j * math.pi * n * f_ck * lead)
        # a cosine of phase arg is a sine of phase arg + 90 degrees
        phase = math.degrees(numpy.angle(term)) + 90
        lines.append(f"Vring{n} {'ringp' if n == harmonics else f'ringh{n}'} ringh{n - 1} "
                     f"sin(0 {abs(term):.5f} {n * f_ck:.6g} 0 0 {phase:.3f})")
    return "\n".join(lines)


# decks

def supply_ramp(f_ck):
    """Time the clocked decks' supplies take to rise from zero, a tenth of the CK period."""
    return 0.1 / f_ck


def supply_up(f_ck):
    """Time from which FB and RST are judged. The deck's ramp is far faster than a real supply's, so
    nodes still settling from it get one CK period after the ramp before a crossing counts as an edge."""
    return supply_ramp(f_ck) + 1 / f_ck


def reset_source(release, holds, edge):
    """PWL points of the RST source: high from the start, falling at release, then high again over each
    (rise, fall) hold."""
    points = f"{{vdd}} {release:.6g} {{vdd}} {release + edge:.6g} 0"
    last = release + edge
    for rise, fall in holds:
        if not (math.isfinite(rise) and math.isfinite(fall) and last < rise and rise + edge < fall):
            raise BenchError(f"RST hold from {rise!r} to {fall!r} s does not follow the release before it")
        points += f" {rise:.9g} 0 {rise + edge:.9g} {{vdd}} {fall:.9g} {{vdd}} {fall + edge:.9g} 0"
        last = fall + edge
    return points


def deck(header, netlist, kit, f_ck, ichg, idis, stop, release, ring, loads, iref_points=None, bias=None,
         max_step=None, holds=()):
    """The FDCC clocked through the CKL tap at its real load, RST released once, or again after each
    (rise, fall) hold of holds, IREF as given.

    Without a release time RST stays high and the ring node stays low, so the bias settles at a long step."""
    period = 1 / f_ck
    edge = 0.1 * period
    if release is None:
        max_step = max_step or BIAS_STEP
    else:
        max_step = min(max_step or first_step(), period / 50)
    if release is None:
        # held low by the source alone, because the RC node stalls a step over 10 ps
        ring_lines = "Vring ring 0 0"
    else:
        ring_lines = ring_source(ring, f_ck) + f"\nRring ringp ring {RING_SOURCE_OHMS}\nCring ring 0 {RING_LOAD:g}"
    reset = reset_source(release, holds, edge) if release is not None else "{vdd}"
    # KLU on the clocked decks, where it takes 10 to 15 % off a step with the same edges
    method = "trap klu" if release is not None else "gear"
    supply = f"0 0 {supply_ramp(f_ck):.6g} {{vdd}}"
    if release is None:
        # ramp breakpoints every 2 ps hold the step short while the supplies rise, where a 10 ps step
        # already loses convergence, and points every 5 ps up to 0.5 ns keep it short while the CKL tap's
        # inner node settles, where the step growing to 50 ps at once stalls the run at tt and ff
        supply = " ".join(f"{2 * n}p {{{n / BIAS_RAMP_POINTS:.3f}*vdd}}" for n in range(BIAS_RAMP_POINTS + 1))
        supply += " " + " ".join(f"{2 * BIAS_RAMP_POINTS + 5 * n}p {{vdd}}" for n in range(1, BIAS_HOLD_POINTS + 1))
    pins = " ".join("hi" if value >> bit & 1 else "lo" for value in (ichg, idis) for bit in range(12, -1, -1))
    iref = "{10u/rscale}"
    if iref_points:
        iref = "pwl(" + " ".join(f"{time:.6g} {{{scale:g}*10u/rscale}}" for time, scale in iref_points) + ")"
    preset = "" if bias is None else f"* the DAC's reference starts where it settled in the bias run\n.ic v(iref)={bias:.6f}\n"
    tdc, prescaler = loads
    return f"""divider bench at {f_ck / 1e9:.4f} GHz, ICHG {ichg} IDIS {idis}
.include {header}
.include {netlist}
.include {kit}

* supplies ramp up from zero
* Starting from rest avoids the operating point, which does not converge at -40 C.
Vdut vdut 0 pwl({supply})
Vbench vbench 0 pwl({supply})

* ring node r1 of the DCO at this frequency, behind a ring stage's resistance and the node's load
{ring_lines}
Xtap ring ck vdut 0 dco_tap
Cw_ck ck 0 {{cw}}

* CK's other loads: the TDC's CKL input and the prescaler's CK input
Ntdcp tdcl ck vdut vdut pmos_lvt nfin={tdc['pmos']} l=21n
Ntdcn tdcl ck 0 0 nmos_lvt nfin={tdc['nmos']} l=21n
Cw_tdcl tdcl 0 {{cw}}
Npsp psl ck vdut vdut pmos_lvt nfin={prescaler['pmos']} l=21n
Npsn psl ck 0 0 nmos_lvt nfin={prescaler['nmos']} l=21n
Cw_psl psl 0 {{cw}}

* reset and codes through kit cells
Vrst rstp 0 pwl(0 {reset})
Xrst1 0 vbench rstp rstn INVx2_ASAP7_75t_L
Xrst2 0 vbench rstn rst INVx2_ASAP7_75t_L
Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L
Xlo 0 vbench lo TIELOx1_ASAP7_75t_L
Iref vdut iref {iref}

Xdut ck rst {pins} iref lo fb
+ i3 i2 i1 i0 k3 k2 k1 k0 vdut 0 fdcc

* FB load: the TDC input inverter
Nfbp tdc fb vbench vbench pmos_lvt nfin=4 l=21n
Nfbn tdc fb 0 0 nmos_lvt nfin=4 l=21n
Cw_tdc tdc 0 {{cw}}

{preset}
.option method={method}
.tran {max_step / 2:.4g} {stop:.12g} 0 {max_step:.4g} uic
"""


def release_time(f_ck, settle):
    """RST falls half a cycle after a ring rising edge, once the settling time has passed."""
    period = 1 / f_ck
    return (max(RESET_CYCLES, math.ceil(settle / period)) + 0.5) * period


def fdcc_run(setup, folder, f_ck, ichg, idis, cycles, iref_points=None, bias=None, holds=()):
    """One release of RST at the given codes and the CK cycles after it, or with no cycles the bias alone.

    With holds, RST is raised and released again over each (rise, fall) pair, and the cycles count from
    the first release. A clocked run carries the end of its deck's supply ramp as supply_up."""
    release = release_time(f_ck, SETTLE) if cycles else None
    stop = release + (cycles + 0.5) / f_ck if cycles else BIAS_SETTLE
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = ngrun.kit_cells(KIT, folder)
    arguments = (setup["header"], setup["netlist"], kit, f_ck, ichg, idis, stop, release, setup["rings"].get(f_ck),
                 setup["loads"], iref_points, bias)
    result = fdcc_attempts(setup, folder, arguments, release, stop, holds)
    if release is not None:
        result.supply_up = supply_up(f_ck)
    return result


def fdcc_attempts(setup, folder, arguments, release, stop, holds):
    """The run of a deck at its first cap, made again at the retry cap should it stall."""
    retry_step = RETRY_STEP if release is not None else BIAS_RETRY_STEP
    # A deck can stall on a fast CK edge at its first cap, so it is run again at the FDCC bench's 2 ps;
    # once one run of a sample has stalled, its later clocked runs start at 2 ps.
    lost = 0.0
    direct = release is not None and setup.get("short_step")
    if not direct:
        try:
            return limited(ngrun.run, deck(*arguments, holds=holds), folder, stop, VECTORS)
        except ngrun.SimulationError as failure:
            if "timestep too small" not in str(failure).lower():
                raise
            lost = getattr(failure, "cpu_s", 0.0)
        if release is not None:
            setup["short_step"] = True
        folder = folder / "retry"
    retry = limited(ngrun.run, deck(*arguments, max_step=retry_step, holds=holds), folder, stop, VECTORS)
    retry.retried = retry_step
    retry.first_try = bool(direct)
    # the stalled run's CPU is counted with the run that replaced it
    retry.cpu_s += lost
    return retry


def retried(result):
    step = getattr(result, "retried", None)
    if not step:
        return ""
    if getattr(result, "first_try", False):
        return f", at a {step * 1e12:g} ps step since an earlier run of the sample stalled at {first_step() * 1e12:g} ps"
    return f", run again at a {step * 1e12:g} ps step"


def settled_bias(result):
    """The IREF node at the end of a run, where it has settled."""
    value = float(result.data["v(iref)"][-1])
    if not 0.1 < value < 0.7:
        raise BenchError(f"IREF node at {value:.3f} V at the end of a run, no bias")
    return value


# trim from the sample's own DAC table

def coarse_unit():
    """Nominal current of one coarse unit at the corner, IREF / 16 with IREF 10 uA / rscale."""
    try:
        rscale = ngrun.corner(ngrun.corner_name()).get("params", {}).get("rscale", 1.0)
    except ngrun.SimulationError:
        rscale = 1.0
    return 10e-6 / rscale / 16


def aimed_code(levels, nominal, unit):
    """The code that gives a sample the current the nominal code map gives nominal, from the sample's
    currents at the coarse levels (fine 0), with the fine part taken from the code map."""
    target = unit * units(nominal)
    below = [coarse for coarse in COARSE_CODES if levels[code(coarse, 0)] <= target]
    if not below:
        return code(COARSE_CODES[0], 0)
    coarse = max(below, key=lambda value: levels[code(value, 0)])
    fine = round(FINE_BASE * (target / levels[code(coarse, 0)] - 1))
    return code(coarse, min(FINE_TOP, max(0, fine)))


def probe_run(setup, folder, f_ck, i, k, levels, codes=None):
    """The probe codes aimed at the centres of the i and k windows, for two whole periods, and their staircase.

    The nominal aim is carried to the sample's own DAC through its coarse levels, because parts of a
    packet do not scale with current and a window read far from its probe comes out a few percent off.
    Given codes, the probe runs there instead. A run that holds too few periods is made again with
    4 (i + k) + 8 cycles."""
    unit = coarse_unit()
    probe = codes or tuple(aimed_code(levels[dac], nominal, unit)
                           for dac, nominal in zip(("chg", "dis"), fdcc.probe_codes(f_ck, i, k)))
    runs = []
    for cycles in (int(2.6 * (i + k)) + 4, 4 * (i + k) + 8):
        runs.append(fdcc_run(setup, Path(folder) / f"{cycles}_cycles", f_ck, *probe, cycles, bias=setup["bias"]))
        try:
            stairs = fdcc.staircase(runs[-1], ngrun.corner_vdd())
        except measure.MeasureError as problem:
            if "whole periods" not in str(problem):
                raise
            continue
        stairs["decision"] = decision(setup, Path(folder) / "decision", runs[-1], stairs)
        runs.append(stairs["decision"]["run"])
        return probe, stairs, runs
    raise BenchError(f"the probe at {i} + {k} holds too few periods in {4 * (i + k) + 8} cycles")


def decision(setup, folder, result, stairs):
    """The discharge's decision level for a run of the sample (fdcc.decision_level)."""
    return limited(fdcc.decision_level, setup["header"], setup["netlist"], folder, result, ngrun.corner_vdd(), stairs,
                   setup["trip_low"])


def table_count(table, probe, window_for, value):
    """Count a code gives, from the sample's DAC currents and the windows a probe run measured as ratios
    of its own current; 15, where the counter saturates, beyond the measured windows."""
    for wanted in (probe, value):
        if wanted not in table:
            raise MissingCode(wanted)
        if not table[wanted] > 0:
            raise BenchError(f"code {wanted} has {table[wanted]} A in the DAC table, no current")
    ratio = table[value] / table[probe]
    for count in range(3, 15):
        try:
            low, _ = window_for(count)
        except measure.MeasureError:
            return 15
        if ratio >= low:
            return count
    return 15


def window_functions(stairs):
    """Charge and discharge windows of any count from one staircase and its decision level, as ratios of
    its own current."""
    level = stairs["decision"]["level"]
    return {"chg": lambda count: fdcc.windows(stairs, level, count, 10)[0],
            "dis": lambda count: fdcc.windows(stairs, level, 10, count)[1]}


def search(table, probe, window_for, target):
    """The logic's search on a DAC table, or MissingCode for the first code the table lacks."""
    return trim_search.search(lambda value: table_count(table, probe, window_for, value), target)


def dac_table(setup, folder, codes):
    """The sample's DAC currents at the codes, read with each output at the trip level ending its phase."""
    # The DAC section holds no trigger device, so every sample cuts it from the corner's netlist, and
    # dac_currents merges it where it carries no offsets.
    seed = sample_seed(setup["sample"])
    table, cpu = limited(dac_currents.currents, setup["corner_header"], setup["corner_netlist"], folder,
                         sorted(set(codes)), (setup["trip_high"], setup["trip_low"]), seed, levels=True)
    setup["cpu"].append((f"DAC table, {len(set(codes))} codes", cpu))
    voltages = setup.setdefault("level_nodes", {})
    for dac in DACS:
        for key in (f"{dac}_tap", f"{dac}_offset"):
            voltages[key] = table[key] | voltages.get(key, {})
    return table


def read_codes(setup, codes):
    """One more DAC run of the sample at the codes, merged into its table; a code read before keeps its value."""
    setup["dac_runs"] = setup.get("dac_runs", 0) + 1
    read = dac_table(setup, setup["folder"] / f"dac_{setup['dac_runs'] - 1}", codes)
    for dac in DACS:
        setup["tables"][dac] = read[dac] | setup["tables"][dac]


def predicted(table, levels):
    """The sample's table where it is measured, and elsewhere the code's coarse level at fine 0 scaled by
    the nominal fine ratio, (FINE_BASE + fine) / FINE_BASE. It only chooses the codes the next DAC run
    reads; every trim is taken on measured currents alone."""
    guess = {code(level >> FINE_BITS, fine): base * (FINE_BASE + fine) / FINE_BASE
             for level, base in levels.items() for fine in range(FINE_TOP + 1)}
    return guess | table


def path_codes(table, probe, window_for, target):
    """Every code the logic's search reads on a table, and the probe, whether or not the search ends in FAIL."""
    read = {probe}

    def count(value):
        read.add(value)
        return table_count(table, probe, window_for, value)

    try:
        trim_search.search(count, target)
    except (trim_search.TrimFailed, MissingCode):
        pass
    return read


def trim(setup, probes, splits, levels, rounds=8):
    """Codes of every split by the logic's search on the sample's DAC table and its probe's windows.

    The table starts from the coarse levels. Each DAC run reads the codes the searches would still read
    on the measured table filled in by prediction, so the searches' paths are measured a few codes a
    round; once a round leaves no code unread, each search runs on the measured table alone. A code
    read twice keeps its first reading, so every search sees one set of levels."""
    windows = {split: window_functions(probes[split][1]) for split in splits}
    # the sample's measured table, kept between trims of the sample
    tables = setup.setdefault("tables", {dac: dict(levels[dac]) for dac in DACS})
    for round in range(rounds + 1):
        wanted = set()
        for split in splits:
            for (index, dac), target in zip(enumerate(DACS), split):
                guess = predicted(tables[dac], levels[dac])
                wanted |= path_codes(guess, probes[split][0][index], windows[split][dac], target) - tables[dac].keys()
        if not wanted:
            break
        if round == rounds:
            raise BenchError(f"the searches still read unmeasured codes after {rounds} DAC runs")
        read_codes(setup, wanted)
    found = {}
    for split in splits:
        found[split] = {}
        for (index, dac), target in zip(enumerate(DACS), split):
            try:
                found[split][dac] = search(tables[dac], probes[split][0][index], windows[split][dac], target)
            except trim_search.TrimFailed as failure:
                found[split][dac] = {"failed": str(failure)}
    return found


def outside_code(found):
    """The first fine code past the high edge of a trimmed window, one step outside it."""
    return code(found["coarse"], found["high_edge"])


# check on transistors

def check_run(setup, folder, f_ck, i, k, ichg, idis, iref_steps, decided=None):
    """Every FB period with IREF stepped as given, and the window margins at the first step from the
    staircase, read against the decision level given (a probe's of the same sample and split) or else
    against the check run's own."""
    vdd = ngrun.corner_vdd()
    period = 1 / f_ck
    release = release_time(f_ck, SETTLE)
    step_cycles = PERIODS_A_STEP * (i + k)
    points = [(0, iref_steps[0])]
    for index, scale in enumerate(iref_steps[1:], 1):
        time = release + (1 + index * step_cycles) * period
        points += [(time - IREF_RAMP, iref_steps[index - 1]), (time, scale)]
    result = fdcc_run(setup, folder, f_ck, ichg, idis, len(iref_steps) * (step_cycles + PERIODS_A_STEP) + 3, points,
                      setup["bias"])
    data = result.data
    t = data["time"]
    # FB and RST are judged once the supplies are up; FB must not move from then until the release
    up = supply_up(f_ck)
    ck = measure.crossings(t, data["v(ck)"], vdd / 2, "rise")
    released = measure.edges_after(t, data["v(rst)"], vdd / 2, up)[1]
    if len(released) != 1:
        raise BenchError(f"RST fell {len(released)} times in {folder}, once expected")
    held = measure.held_moves(t, data["v(fb)"], vdd / 2, up, released[0])
    rises, falls = measure.edges_after(t, data["v(fb)"], vdd / 2, released[0])
    phases = measure.phase_counts(ck, released[0], rises, falls) if len(rises) else []
    whole = len(iref_steps) * PERIODS_A_STEP
    # The run allows a cycle more a period, so a period that has not ended by then miscounted, and
    # each move of FB while RST was held is a miscount too.
    errors = max(0, whole - len(phases)) + held
    if phases:
        errors += measure.period_errors(phases, i, k)[1]
    stairs = fdcc.staircase(result, vdd, pair=1)
    own = decided is None
    if own:
        decided = decision(setup, Path(folder) / "decision", result, stairs)
    charge, discharge = fdcc.windows(stairs, decided["level"], i, k)
    return {"phases": phases, "count_errors": errors, "held_moves": held, "charge_pct": fdcc.margins(charge),
            "discharge_pct": fdcc.margins(discharge), "decision": decided["level"], "result": result,
            "decision_cpu_s": decided["run"].cpu_s if own else 0.0}


# RST released at every phase of CK

def reset_schedule(f_ck, i, k, phases=RESET_PHASES, hold=RESET_HOLD_CYCLES):
    """The reset case's first RST release (the PWL source's, as release_time gives it), the (rise, fall)
    times of each later hold, and the CK cycles from the first release to the end of the run.

    Each release comes a whole number of CK periods and 1 / phases of a period after the one before, so
    the releases step once round the CK period."""
    period = 1 / f_ck
    first = release_time(f_ck, SETTLE)
    run = i + k + RESET_RUN_EXTRA
    holds, release = [], first
    for n in range(phases - 1):
        rise = release + (run + (i if n % 2 else 0)) * period
        release = rise + (hold + 1 / phases) * period
        holds.append((rise, release))
    return first, holds, (release - first) / period + run


def _edges(name, times):
    times = numpy.asarray(times, dtype=float)
    if times.ndim != 1 or not numpy.all(numpy.isfinite(times)) or numpy.any(numpy.diff(times) <= 0):
        raise BenchError(f"{name} edges must be finite and strictly increasing")
    return times


def reset_judgement(ck_rises, ck_falls, up, rst_falls, rst_rises, clear_falls, fb_rises, fb_falls, i, k):
    """Every release of the reset case judged from the edges after the supplies are up (at time up).

    For each RST pin fall: the fall as a share of the CK period after the rising edge before it; the CK
    rising edge after it that the fall of clear followed (1 or 2, None if clear did not fall once);
    whether clear fell in a CK low half; the phases of the first whole FB period counted from that edge
    (None if there is none); FB's moves while RST was held before it (from up, or from the RST rise
    before it); and the errors: every move, a clear that did not fall once in a high half after the
    first or second edge, and a first period that is missing or not (i, k)."""
    ck_rises, ck_falls = _edges("CK rising", ck_rises), _edges("CK falling", ck_falls)
    rst_falls, rst_rises = _edges("RST falling", rst_falls), _edges("RST rising", rst_rises)
    clear_falls = _edges("clear falling", clear_falls)
    fb_rises, fb_falls = _edges("FB rising", fb_rises), _edges("FB falling", fb_falls)
    if not (isinstance(i, int) and isinstance(k, int) and i > 0 and k > 0):
        raise BenchError(f"split {i!r} + {k!r} is not two whole counts")
    if not (numpy.isfinite(up) and len(rst_falls) and len(rst_rises) == len(rst_falls) - 1):
        raise BenchError(f"RST fell {len(rst_falls)} and rose {len(rst_rises)} times after the supplies were up, "
                         "a fall after each rise and one first")
    order = numpy.empty(2 * len(rst_falls) - 1)
    order[0::2], order[1::2] = rst_falls, rst_rises
    if not (up < order[0] and numpy.all(numpy.diff(order) > 0)):
        raise BenchError("RST's edges do not alternate from a first fall after the supplies are up")
    if not len(ck_rises) or ck_rises[0] >= rst_falls[0] or ck_rises[-1] <= rst_falls[-1]:
        raise BenchError("the CK record does not hold every RST release")
    fb = numpy.concatenate((fb_rises, fb_falls))
    rising = numpy.concatenate((numpy.ones(len(fb_rises), bool), numpy.zeros(len(fb_falls), bool)))
    rising, fb = rising[numpy.argsort(fb)], numpy.sort(fb)
    if len(fb) and numpy.any(numpy.diff(fb) <= 0):
        raise BenchError("FB rises and falls at the same time")
    launch = lambda time: int(numpy.searchsorted(ck_rises, time)) - 1
    settle = float(numpy.median(numpy.diff(ck_rises))) if len(ck_rises) > 1 else 0.0
    rows = []
    for n, release in enumerate(rst_falls):
        # a raise in the discharge phase takes FB down, which is allowed one CK period
        begin = up if n == 0 else rst_rises[n - 1] + settle
        end = rst_rises[n] if n < len(rst_rises) else numpy.inf
        moves = int(numpy.count_nonzero((fb > begin) & (fb <= release)))
        earlier = rising[fb <= begin]
        if len(earlier) and earlier[-1] or n == 0 and len(fb) and not rising[0]:
            # FB still high when the hold is judged from
            moves += 1
        before = launch(release)
        phase = (release - ck_rises[before]) / (ck_rises[before + 1] - ck_rises[before])
        row = {"phase": float(phase), "edge": None, "low_half": False, "phases": None, "moves": moves}
        cleared = clear_falls[(clear_falls > release) & (clear_falls < end)]
        clear_error = 1
        if len(cleared) == 1:
            edge = launch(cleared[0])
            row["edge"] = edge - before
            following = ck_falls[ck_falls > ck_rises[edge]]
            row["low_half"] = not (len(following) and following[0] > cleared[0])
            clear_error = int(row["edge"] not in (1, 2) or row["low_half"])
            # the first whole period from the edge that released clear: a rise, then a fall, after clear
            inside = (fb > release) & (fb < end)
            times, kinds = fb[inside], rising[inside]
            if len(times) >= 2 and times[0] > cleared[0] and kinds[0] and not kinds[1]:
                row["phases"] = (launch(times[0]) - edge, launch(times[1]) - launch(times[0]))
        row["errors"] = moves + clear_error + int(row["phases"] != (i, k))
        rows.append(row)
    return rows


def reset_line(n, row):
    """One release of the reset case as printed."""
    edge = {1: "the first edge", 2: "the second edge"}.get(row["edge"], "no edge" if row["edge"] is None
                                                            else f"edge {row['edge']}")
    half = " in a CK low half" if row["low_half"] else ""
    period = "none whole" if row["phases"] is None else f"{row['phases'][0]} + {row['phases'][1]}"
    return (f"  release {n}: RST fell {row['phase']:.3f} of a CK period after a rising edge, clear after "
            f"{edge}{half}, first period {period}, FB moves while RST held {row['moves']}, errors {row['errors']}")


def reset_split(splits, found):
    """The split the reset case runs: 7 + 10 when it is run and trimmed, else the first split trimmed,
    None without one."""
    trimmed = [split for split in splits if not any("failed" in found[split][dac] for dac in DACS)]
    if RESET_SPLIT in trimmed:
        return RESET_SPLIT
    return trimmed[0] if trimmed else None


def reset_run(setup, folder, i, k, ichg, idis):
    """The reset case at the codes, with CK at 250 MHz (i + k) and IREF at 1.00, judged release by release."""
    vdd = ngrun.corner_vdd()
    f_ck = 250e6 * (i + k)
    _, holds, cycles = reset_schedule(f_ck, i, k)
    result = fdcc_run(setup, folder, f_ck, ichg, idis, cycles, bias=setup["bias"], holds=holds)
    data, up = result.data, supply_up(f_ck)
    edges = {name: measure.edges_after(data["time"], data[name], vdd / 2, up)
             for name in ("v(ck)", "v(rst)", "v(xdut.clear)", "v(fb)")}
    rows = reset_judgement(*edges["v(ck)"], up, edges["v(rst)"][1], edges["v(rst)"][0], edges["v(xdut.clear)"][1],
                           *edges["v(fb)"], i, k)
    if len(rows) != RESET_PHASES:
        raise BenchError(f"the reset case in {folder} released RST {len(rows)} times, {RESET_PHASES} expected")
    return {"split": (i, k), "ichg": ichg, "idis": idis, "f_ck": f_ck, "releases": rows, "result": result}


def reset_figures(outcomes):
    """reset_errors over every sample and release, and the lines of each; None where no sample ran the case.

    A sample that had the case to run but no trimmed split counts every release as an error."""
    errors, lines = None, []
    for sample, outcome in outcomes.items():
        if "reset" not in outcome:
            continue
        errors = errors or 0
        case = outcome["reset"]
        if case is None:
            errors += RESET_PHASES
            lines.append(f"{sample} reset case: no trimmed split to run it at, {RESET_PHASES} errors")
            continue
        i, k = case["split"]
        lines.append(f"{sample} reset case at {i} + {k}, {case['f_ck'] / 1e9:.4f} GHz, ICHG {case['ichg']} IDIS "
                     f"{case['idis']}, IREF 1.00, RST released at {RESET_PHASES} phases of CK"
                     f"{retried(case['result'])}:")
        for n, row in enumerate(case["releases"], 1):
            errors += row["errors"]
            lines.append(reset_line(n, row))
    return errors, lines


def window_margin(edges):
    """Least distance (% of current) from a code to its window's edges, given as the edges' distances from it."""
    low, high = edges
    if not (numpy.isfinite(low) and numpy.isfinite(high)) or low >= high:
        raise BenchError(f"window edges {low}, {high} % are not a window")
    return min(-low, high)


def level_offsets(setup, ichg, idis):
    """Tap voltage and level-node offset (V) of each DAC at the codes, from the sample's DAC runs."""
    voltages = setup.get("level_nodes", {})
    pairs = []
    for dac, value in zip(DACS, (ichg, idis)):
        try:
            pairs.append((voltages[f"{dac}_tap"][value], voltages[f"{dac}_offset"][value]))
        except KeyError:
            raise BenchError(f"no level-node reading of the {dac} DAC at code {value}") from None
    return tuple(pairs)


def iref_step(levels, current_step=CURRENT_STEP):
    """The IREF step that moves every DAC's current by at least current_step, from each DAC's tap voltage
    and level-node offset."""
    ratios = []
    for tap, offset in levels:
        if not (isinstance(tap, (int, float)) and isinstance(offset, (int, float))
                and math.isfinite(tap) and math.isfinite(offset)) or tap <= 0 or tap + offset <= 0:
            raise BenchError(f"tap {tap} V with level-node offset {offset} V is no DAC reading")
        ratios.append((tap + offset) / tap)
    if not ratios:
        raise BenchError("no DAC reading to size the IREF step from")
    return current_step * max(ratios)


def current_step(step, tap, offset):
    """The DAC current's relative step for an IREF step, with the level node offset from the scaled tap."""
    return step * tap / (tap + offset)


def ck_offset_pct(corner):
    """CK's offset from the trim frequency while ALIGN slews, from the TDC stage delay at the corner."""
    stage = plant.load(ROOT / "tests" / "cases" / f"plant_{corner}.toml").stage_delay
    return 100 * ALIGN_SLEW_STAGES * stage / REF_PERIOD


# one sample

def sample_setup(corner_setup, sample, header=None):
    """One sample's files, the static trips of its trigger and the settled IREF node, at the corner's
    header or at a moved one."""
    folder = Path(corner_setup["folder"]) / sample
    corner_header = header or corner_setup["header"]
    header, netlist = sample_files(corner_header, corner_setup["netlist"], sample, folder)
    setup = dict(corner_setup, sample=sample, folder=folder, header=header, netlist=netlist, cpu=[],
                 corner_header=corner_header, corner_netlist=corner_setup["netlist"])
    trip_high, trip_low, swept = limited(fdcc.trips, header, netlist, folder)
    setup.update(trip_high=trip_high, trip_low=trip_low)
    setup["cpu"].append(("trigger trips", swept.cpu_s))
    bias_run = fdcc_run(setup, folder / "bias", 5e9, *fdcc.probe_codes(5e9, 10, 10), 0)
    setup["bias"] = settled_bias(bias_run)
    setup["cpu"].append((f"bias{retried(bias_run)}", bias_run.cpu_s))
    return setup


def probe_gaps(tables, probe_codes, found):
    """Distance (% of the probe's current) from each probe code to the code its search found."""
    for dac, probe in zip(DACS, probe_codes):
        if not tables[dac].get(probe, 0) > 0:
            raise BenchError(f"probe code {probe} has no current in the {dac} table")
    return tuple(100 * (tables[dac][found[dac]["code"]] / tables[dac][probe] - 1)
                 for dac, probe in zip(DACS, probe_codes))


def measured_codes(setup, found):
    """The sample's table with the codes found read too: a search ends between the edges it read, on a
    code it need not have read."""
    tables = setup["tables"]
    wanted = {codes[dac]["code"] for codes in found.values() for dac in DACS if "failed" not in codes[dac]}
    missing = {value for value in wanted if any(value not in tables[dac] for dac in DACS)}
    if missing:
        read_codes(setup, missing)
    return tables


def sample_trims(setup, splits):
    """The codes the logic's search finds on the sample's DAC table, with the windows of a second probe
    at the codes the first probe's windows gave, unless those are the probe's own codes.

    The logic counts each code it reads on the circuit itself; the bench reads those counts off windows
    measured at a probe code and scaled by the DAC table. The first probe, aimed by the nominal code
    map, can sit 10 to 30 % from the code the search ends on, and a window scaled that far comes out a
    few percent off (2.5 % at ff for seed 29, 10 + 7: doc/divider.md). The second probe reads the
    windows at the codes themselves, so the search sees the counts the logic would. A probe 2 to 3 %
    from its codes still left them 1 to 1.5 % off their windows' centres on the check, against 0.2 to
    0.8 % after a second probe (doc/divider.md), so only a probe at the very codes found stands."""

    def probe(split, stage="probe", codes=None):
        i, k = split
        codes, stairs, runs = probe_run(setup, setup["folder"] / f"{stage}_{i}_{k}", 250e6 * (i + k), i, k, levels,
                                        codes)
        for run in runs:
            copies = run is stairs["decision"]["run"]
            setup["cpu"].append((f"{stage} {i} + {k}{' decision' if copies else retried(run)}", run.cpu_s))
        return codes, stairs

    levels = dac_table(setup, setup["folder"] / "dac_levels", [code(coarse, 0) for coarse in COARSE_CODES])
    with ThreadPoolExecutor(len(splits)) as pool:
        probes = dict(zip(splits, pool.map(probe, splits)))
    # the check at a split's codes reads its windows against the decision level of the split's last probe
    setup["decisions"] = {split: probes[split][1]["decision"] for split in splits}
    first = trim(setup, probes, splits, levels)
    tables = measured_codes(setup, first)
    setup["probes"] = {}
    again = []
    for split in splits:
        if any("failed" in first[split][dac] for dac in DACS):
            continue
        setup["probes"][split] = {"gaps": probe_gaps(tables, probes[split][0], first[split])}
        if tuple(first[split][dac]["code"] for dac in DACS) != tuple(probes[split][0]):
            again.append(split)
    if not again:
        return first
    with ThreadPoolExecutor(len(again)) as pool:
        seconds = pool.map(lambda split: probe(split, "reprobe", tuple(first[split][dac]["code"] for dac in DACS)),
                           again)
        probes = dict(zip(again, seconds))
    setup["decisions"].update({split: probes[split][1]["decision"] for split in again})
    second = trim(setup, probes, again, levels)
    tables = measured_codes(setup, second)
    for split in again:
        if not any("failed" in second[split][dac] for dac in DACS):
            setup["probes"][split]["again"] = probe_gaps(tables, probes[split][0], second[split])
    return first | second


def sample_run(corner_setup, sample, splits, options):
    """Trim every split of one sample from its DAC table and its probes, then check each on transistors."""
    setup = sample_setup(corner_setup, sample)
    found = sample_trims(setup, splits)

    def check(split):
        i, k = split
        codes = found[split]
        if any("failed" in codes[dac] for dac in ("chg", "dis")):
            return split, []
        ichg, idis = codes["chg"]["code"], codes["dis"]["code"]
        if options.outside:
            ichg = outside_code(codes["chg"])
        f_trim = 250e6 * (i + k)
        if options.outside:
            cases = [("outside", f_trim, (1.0,))]
        elif options.ck_offset is not None:
            cases = [(f"CK {sign * options.ck_offset:+.2f} %", f_trim * (1 + sign * options.ck_offset / 100), (1.0,))
                     for sign in (-1, 1)]
        else:
            levels = level_offsets(setup, ichg, idis)
            step = iref_step(levels)
            cases = [("check", f_trim, (1.0, 1 - step, 1 + step))]
        checks = []
        for name, f_ck, steps in cases:
            # a CK moved off the trim frequency has its own decision level, as it has its own half cycle
            decided = setup["decisions"][split] if f_ck == f_trim else None
            result = check_run(setup, setup["folder"] / f"{name.split()[0].lower()}_{i}_{k}_{f_ck / 1e6:.0f}MHz",
                               f_ck, i, k, ichg, idis, steps, decided)
            result.update(name=name, ichg=ichg, idis=idis)
            if len(steps) > 1:
                result.update(levels=levels, iref_step=step)
            setup["cpu"].append((f"{name} {i} + {k}{retried(result['result'])}", result["result"].cpu_s))
            if result["decision_cpu_s"]:
                setup["cpu"].append((f"{name} {i} + {k} decision", result["decision_cpu_s"]))
            checks.append(result)
        return split, checks

    def reset(split):
        i, k = split
        case = reset_run(setup, setup["folder"] / f"reset_{i}_{k}", i, k, found[split]["chg"]["code"],
                         found[split]["dis"]["code"])
        setup["cpu"].append((f"reset case {i} + {k}{retried(case['result'])}", case["result"].cpu_s))
        return case

    # RST released at every phase of CK, except in the cases that move the codes or CK off the trim
    resetting = not options.outside and options.ck_offset is None
    reset_at = reset_split(splits, found) if resetting else None
    with ThreadPoolExecutor(len(splits) + 1) as pool:
        reset_job = pool.submit(reset, reset_at) if reset_at else None
        checks = dict(pool.map(check, splits))
        outcome = {"found": found, "checks": checks, "cpu": setup["cpu"],
                   "trips": (setup["trip_high"], setup["trip_low"]), "probes": setup.get("probes", {})}
        if resetting:
            outcome["reset"] = reset_job.result() if reset_job else None
    return outcome


# drift after trim: supply steps (V) and temperatures (C) from the tt corner
SUPPLY_STEPS = (-0.05, -0.04, -0.03, -0.02, -0.01, 0.01, 0.02, 0.03, 0.04, 0.05)
TEMPERATURES = (-40, 0, 50, 85, 125)


def drifted_header(folder, vdd, temp):
    """The tt header with the supply and the temperature moved."""
    text = ngrun.header_text("tt")
    lines = [line for line in text.splitlines() if not line.startswith((".temp", ".param vdd="))]
    path = Path(folder) / f"header_{vdd:.3f}V_{temp:g}C.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines + [f".temp {temp:g}", f".param vdd={vdd:.4f}", ""]))
    return path


def drift(corner_setup, splits, samples):
    """Codes trimmed at tt for each sample, then held while the supply or the temperature moves.

    Each point has its own trips and bias, and the ring waveform scaled to its supply."""
    nominal = ngrun.corner("tt")
    with ThreadPoolExecutor(len(samples)) as pool:
        found = dict(zip(samples, pool.map(
            lambda sample: sample_trims(sample_setup(corner_setup, sample), splits), samples)))
    points = [(nominal["vdd"] + step, nominal["temp"]) for step in SUPPLY_STEPS]
    points += [(nominal["vdd"], temp) for temp in TEMPERATURES if temp != nominal["temp"]]

    def point_run(job):
        sample, (i, k), (vdd, temp) = job
        codes = found[sample][(i, k)]
        if any("failed" in codes[dac] for dac in ("chg", "dis")):
            return sample, i, k, (vdd, temp), None, "no trim"
        name = f"drift_{vdd:.3f}V_{temp:g}C"
        folder = Path(corner_setup["folder"]) / name
        rings = {f: levels * vdd / nominal["vdd"] for f, levels in corner_setup["rings"].items()}
        try:
            setup = sample_setup(dict(corner_setup, folder=folder, rings=rings), sample,
                                 drifted_header(folder / sample, vdd, temp))
            check = check_run(setup, folder / sample / f"check_{i}_{k}", 250e6 * (i + k), i, k,
                              codes["chg"]["code"], codes["dis"]["code"], iref_steps=(1.0,))
        except (measure.MeasureError, ngrun.SimulationError, BenchError) as failure:
            return sample, i, k, (vdd, temp), None, str(failure)
        return sample, i, k, (vdd, temp), check, ""

    jobs = [(sample, split, point) for sample in samples for split in splits for point in points]
    with ThreadPoolExecutor(len(jobs)) as pool:
        return list(pool.map(point_run, jobs))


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


def drift_report(rows, vdd0, temp0, spare=SPARE_PCT):
    """Lines of the drift table, and for supply and temperature the ranges over which every count held
    and over which every trimmed code kept the spare from both edges of its window."""
    lines = []
    counted = {"supply": {}, "temperature": {}}
    kept = {"supply": {}, "temperature": {}}
    for sample, i, k, (vdd, temp), check, failure in rows:
        if check is None:
            lines.append(f"{sample} {i} + {k} at {vdd:.3f} V, {temp:g} C: no count ({failure})")
            ok = inside = False
        else:
            ok = check["count_errors"] == 0
            margin = min(window_margin(check["charge_pct"]), window_margin(check["discharge_pct"]))
            inside = ok and margin >= spare
            lines.append(f"{sample} {i} + {k} at {vdd:.3f} V, {temp:g} C: miscounts {check['count_errors']}, "
                         f"charge {check['charge_pct'][0]:+.2f} {check['charge_pct'][1]:+.2f} %, discharge "
                         f"{check['discharge_pct'][0]:+.2f} {check['discharge_pct'][1]:+.2f} %, margin "
                         f"{margin:.2f} %, phases {check['phases']}")
        if temp == temp0:
            axis, step = "supply", round(vdd - vdd0, 4)
        else:
            axis, step = "temperature", temp - temp0
        counted[axis][step] = counted[axis].get(step, True) and ok
        kept[axis][step] = kept[axis].get(step, True) and inside
    return lines, {axis: held_range(steps) for axis, steps in counted.items()}, \
        {axis: held_range(steps) for axis, steps in kept.items()}


def describe(found):
    """A trimmed code as coarse/fine with the fine edges the search found, or why it failed."""
    if "failed" in found:
        return f"FAIL ({found['failed']})"
    return (f"{found['code']} ({found['coarse']}/{found['code'] & FINE_TOP}, edges {found['low_edge']} to "
            f"{found['high_edge']})")


def step_text(check):
    """A check's level-node offsets, IREF step and the current steps they give, or nothing without steps."""
    if "iref_step" not in check:
        return ""
    (chg_tap, chg_offset), (dis_tap, dis_offset) = check["levels"]
    step = check["iref_step"]
    return (f", level node {1e3 * chg_offset:+.1f} and {1e3 * dis_offset:+.1f} mV off the taps, IREF steps "
            f"-/+{100 * step:.2f} %, current steps {100 * current_step(step, chg_tap, chg_offset):.2f} and "
            f"{100 * current_step(step, dis_tap, dis_offset):.2f} %")


def least_current_step(outcomes):
    """The least current step (%) of either DAC over every check with IREF steps, None without one."""
    least = None
    for outcome in outcomes.values():
        for checks in outcome["checks"].values():
            for check in checks:
                if "iref_step" not in check:
                    continue
                for tap, offset in check["levels"]:
                    value = 100 * current_step(check["iref_step"], tap, offset)
                    least = value if least is None else min(least, value)
    return least


def figures(outcomes):
    """Least margin, miscounts, failed trims and CPU over every sample, split and check, with a line for each."""
    worst = None
    errors = failures = 0
    cpu = 0.0
    lines = []
    for sample, outcome in outcomes.items():
        cpu += sum(seconds for _, seconds in outcome["cpu"])
        for (i, k), codes in sorted(outcome["found"].items()):
            failed = [dac for dac in ("chg", "dis") if "failed" in codes[dac]]
            failures += len(failed)
            lines.append(f"{sample} {i} + {k}: ICHG {describe(codes['chg'])} IDIS {describe(codes['dis'])}")
            probe = outcome.get("probes", {}).get((i, k))
            if probe:
                text = f"  probe {probe['gaps'][0]:+.1f} % and {probe['gaps'][1]:+.1f} % from the codes found"
                if "again" in probe:
                    text += (f"; second probe there: {probe['again'][0]:+.1f} % and {probe['again'][1]:+.1f} % from "
                             "the codes of its search")
                else:
                    text += ", at those codes, so no second probe"
                lines.append(text)
            for check in outcome["checks"].get((i, k), []):
                errors += check["count_errors"]
                margins = {}
                for phase in ("charge", "discharge"):
                    margins[phase] = window_margin(check[f"{phase}_pct"])
                    if worst is None or margins[phase] < worst[0]:
                        worst = (margins[phase], sample, f"{i} + {k}", phase, check["name"])
                lines.append(f"  {check['name']} at ICHG {check['ichg']} IDIS {check['idis']}: charge "
                             f"{check['charge_pct'][0]:+.2f} {check['charge_pct'][1]:+.2f} %, discharge "
                             f"{check['discharge_pct'][0]:+.2f} {check['discharge_pct'][1]:+.2f} % (decision level "
                             f"{1e3 * check['decision']:.1f} mV), margin "
                             f"{min(margins.values()):.2f} %, miscounts {check['count_errors']}, FB moves while "
                             f"RST held {check['held_moves']}{step_text(check)}, phases {check['phases']}")
    if worst is None and not failures:
        raise BenchError("no split was checked")
    return worst, errors, failures, cpu, lines


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--every-split", action="store_true", help="all sixteen splits instead of the four extremes")
    parser.add_argument("--split", type=int, nargs=2, action="append", metavar=("I", "K"),
                        help="one split to run (repeatable) instead of the four extremes")
    parser.add_argument("--samples", nargs="+", default=SAMPLES,
                        help="nominal, seedN for any seed N, or a trip case: " + ", ".join(TRIP_CASES))
    parser.add_argument("--outside", action="store_true",
                        help="check with ICHG one fine step past its window's high edge, which must miscount")
    parser.add_argument("--ck-offset", type=float, nargs="?", const=-1.0, default=None, metavar="PCT",
                        help="check with CK this far off the trim frequency both ways (default: ALIGN's slew)")
    parser.add_argument("--drift", action="store_true",
                        help="trim at tt with nominal devices, then move the supply and the temperature with the codes held")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    options = parser.parse_args(argv)
    for sample in options.samples:
        sample_seed(sample)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if sum((options.outside, options.ck_offset is not None, options.drift)) > 1:
        parser.error("--outside, --ck-offset and --drift are separate cases")
    if options.ck_offset is not None and options.ck_offset != -1.0 and not 0 < options.ck_offset < 20:
        parser.error("--ck-offset must lie between 0 and 20 %")
    options.splits = EVERY_SPLIT if options.every_split else EXTREME_SPLITS
    if options.split:
        for i, k in options.split:
            if not (7 <= i <= 10 and 7 <= k <= 10):
                parser.error(f"split {i} + {k} lies outside 7 to 10")
        options.splits = [tuple(split) for split in options.split]
    return options


def main(argv=None):
    global RUNS
    options = arguments(argv)
    RUNS = threading.BoundedSemaphore(options.jobs)
    ngrun.urgent = True
    corner = ngrun.corner_name()
    if options.ck_offset == -1.0:
        options.ck_offset = ck_offset_pct(corner)
    folder = ngrun.work_folder("divider")
    header, netlist = ngrun.corner_files(corner, folder)
    # the sign-off netlist holds the FDCC and the DCO alone, so the loads come from their own files
    loads = (gate_fins((ROOT / "circuits" / "tdc.sp").read_text(), "tdc", "CKL"),
             gate_fins((ROOT / "circuits" / "prescaler.sp").read_text(), "prescaler", "CK"))

    frequencies = sorted({250e6 * (i + k) for i, k in options.splits})
    if options.ck_offset is not None:
        frequencies = sorted({f * (1 + sign * options.ck_offset / 100) for f in frequencies for sign in (-1, 1)}
                             | set(frequencies))
    with ThreadPoolExecutor(len(frequencies)) as pool:
        rings = dict(zip(frequencies, pool.map(lambda f: ring_wave(header, netlist, folder / "ring", f), frequencies)))
    setup = {"folder": folder, "header": header, "netlist": netlist, "loads": loads,
             "rings": {f: ring["levels"] for f, ring in rings.items()}}

    if options.drift:
        if corner != "tt":
            raise BenchError("the drift run starts from the tt corner")
        nominal = ngrun.corner("tt")
        lines, counted, kept = drift_report(drift(setup, options.splits, options.samples), nominal["vdd"],
                                            nominal["temp"])
        for line in lines:
            print(line)
        print(f"samples = {' '.join(options.samples)}")
        print(f"supply_held_mv = {1e3 * counted['supply'][0]:+.0f} {1e3 * counted['supply'][1]:+.0f}")
        print(f"temperature_held_c = {counted['temperature'][0]:+g} {counted['temperature'][1]:+g}")
        print(f"supply_spare_mv = {1e3 * kept['supply'][0]:+.0f} {1e3 * kept['supply'][1]:+.0f}")
        print(f"temperature_spare_c = {kept['temperature'][0]:+g} {kept['temperature'][1]:+g}")
        return

    with ThreadPoolExecutor(len(options.samples)) as pool:
        jobs = {sample: pool.submit(sample_run, setup, sample, options.splits, options) for sample in options.samples}
        outcomes = {sample: job.result() for sample, job in jobs.items()}

    worst, errors, failures, cpu, lines = figures(outcomes)
    reset_errors, reset_lines = reset_figures(outcomes)
    ring_cpu = sum(ring["result"].cpu_s for ring in rings.values())
    for f, ring in rings.items():
        print(f"ring node at {f / 1e9:.4f} GHz: DCO band {ring['band']} FINE {ring['fine']} ran at "
              f"{ring['f_dco'] / 1e9:.4f} GHz, 20 to 80 % edge {100 * ring['edge']:.1f} % of the period "
              f"({1e12 * ring['edge'] / f:.1f} ps here), CPU {ring['result'].cpu_s:.1f} s")
    print(f"CK loads besides the FDCC: TDC CKL {loads[0]['pmos']}p/{loads[0]['nmos']}n fins, "
          f"prescaler CK {loads[1]['pmos']}p/{loads[1]['nmos']}n fins")
    for sample, outcome in outcomes.items():
        high, low = outcome["trips"]
        print(f"{sample}: trips {1e3 * high:.1f} and {1e3 * low:.1f} mV")
        for name, seconds in outcome["cpu"]:
            print(f"  CPU {name}: {seconds:.1f} s")
    for line in lines + reset_lines:
        print(line)
    seeds = [sample for sample in options.samples if sample_seed(sample)]
    if seeds:
        print(f"sigma = {1e3 * ngrun.MISMATCH_SIGMA:g} mV on every FinFET instance of the FDCC and the CKL tap, "
              f"samples {', '.join(seeds)}")
    if options.outside:
        print("case: ICHG one fine step past its window's high edge, which must miscount")
    if options.ck_offset is not None:
        print(f"case: CK {options.ck_offset:.2f} % either side of the trim frequency, IREF at 1.00")
    if worst is not None:
        print(f"worst margin at {worst[1]}, {worst[2]}, {worst[3]}, {worst[4]}")
        print(f"margin_pct = {worst[0]:.2f}")
    print(f"count_errors = {errors}")
    if reset_errors is not None:
        print(f"reset_errors = {reset_errors}")
    least = least_current_step(outcomes)
    if least is not None:
        print(f"current_step_min_pct = {least:.2f}")
    print(f"trim_failures = {failures}")
    print(f"splits = {len(options.splits)}")
    print(f"cpu_s = {cpu + ring_cpu:.1f}")
    if failures or worst is None:
        sys.exit(f"divider: the logic's search ends in FAIL {failures} times")


if __name__ == "__main__":
    ngrun.log_cpu()
    try:
        main()
    except (BenchError, ngrun.SimulationError, measure.MeasureError, dac_currents.DacError) as error:
        sys.exit(f"divider: {error}")
