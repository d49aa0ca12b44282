#!/usr/bin/env python3
"""Closed loop at N x 250 MHz: block presets, the settling run, the transistor run and the spur run."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit  # noqa: E402
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
MODULUS, SPLIT = 20, (10, 10)
F_REF = 250e6
T_REF = 1 / F_REF
STEP_UI = 0.15
# The transistor run's phase step, in TDC stages, so one code is under a tenth of it
STEP_CODES = 12
STEP_CYCLE = 3
CYCLES = 40
TRANSISTOR_CYCLES = 10
# The core logs a cycle on the REF edge after its sample, so a run stops this many REF periods after
# the REF edge that logs its last cycle.
RUN_TAIL = 0.25
# The set point is the edge between codes SET_POINT and SET_POINT + 1, and errors are read as the
# logic's half-code error e = 2p - 2 SET_POINT - 1. Lock takes |e| <= 2 LOCK_TOL + 1, and a settled
# loop |e| <= 5, within 2.5 codes of the edge.
SET_POINT = 24
LOCK_COUNT = 16
LOCK_TOL = 4
LOCK_TOLERANCE = 2 * LOCK_TOL + 1
SETTLE_TOLERANCE = 5
SETTLE_TAIL = 8
# The loop core runs the logic's own gains (rtl/gains.sv) unless a run overrides them: the tracking
# pair once locked, and the acquisition gear before, which pulls in the settling run's start.
GAIN_NAMES = {"alpha": "ALPHA", "beta": "BETA", "alpha_shift": "ALPHA_SHIFT", "beta_shift": "BETA_SHIFT"}
START_CODES = 15
FINE_OFFSET = 17
# The start error and the FINE preset take the same sign, which first winds the integrator the
# wrong way, the slower case. The sign alternates by corner.
START_SIGN = {"tt": 1, "ss": -1, "ff": 1}
SPINE = "Rspine clkout spine_far {40*rscale}\nCspine_near clkout 0 {0.5p*cscale}\nCspine_far spine_far 0 {0.5p*cscale}\n"
# The latches and flip-flops have no unique operating point at ff and -40 C, so every deck starts
# from rest (uic) with its supplies ramped up over the first 50 ps. FB and RST are judged from 0.2 ns
# after the ramp, a CK period at 5 GHz, so nodes still settling from so fast a ramp make no edge.
SUPPLY_RAMP = 50e-12
SUPPLY_UP = SUPPLY_RAMP + 0.2e-9
SUPPLIES = [f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:g} {{vdd}})", f"Vddb vddb 0 PWL(0 0 {SUPPLY_RAMP:g} {{vdd}})"]
# KLU takes the same steps to the same edges as the default solver, at less CPU a step
SOLVER = ".option klu"
KIT = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L"]
MODEL_OFF = 1.0
MODEL_CK_FIRST = 0.3e-9
# RST in the transistor run: the probe releases it early, the run itself once the DCO runs and the
# FDCC's DAC has settled, timed so the RST pin falls with a CK falling edge. The IREF node starts where
# the FDCC trim's read run left it, so the rest of the DAC settles in the divider bench's 2 ns; 3 ns
# leaves the DCO, enabled at 0.14 ns, a nanosecond more.
PROBE_RELEASE, RELEASE_AFTER, RELEASE_LEAD = 0.6e-9, 3e-9, 15e-12
# FINE leaves the core a kit flip-flop's clock-to-output after REF, part of it inside the wrapper
CORE_DELAY, OUTPUT_DELAY = 45e-12, 20e-12
# measured FINE codes either side of the lock code for the settling run's oscillator
TABLE_SPAN = 24
TABLE_WORKERS = 2
# spur run: REF cycles to settle, then REF cycles measured on CLKOUT at the far end of the spine, which
# resolve tones at multiples of f_REF / SPUR_CYCLES; the model's own record gives the slower ones
SPUR_SETTLE, SPUR_CYCLES = 2, 8
# the model's steady state for the spur run: REF cycles to settle, then the record it is taken from
STEADY_SETTLE, STEADY_CYCLES = 1024, 4096
# The spur run's probe measures the DCO in the deck over one FB period from 1 ns, when the probe's
# divider has run since its early release. The DCO's period repeats with FB's, so a whole FB period
# gives its mean where a line fitted to part of one would not. The probe runs this many DCO cycles
# past the first FB edge after the release, which holds that period with a few cycles to spare.
SPUR_PROBE_START = 1e-9
SPUR_PROBE_CYCLES = 6


class BenchError(RuntimeError):
    pass


# logic for the decks

def compile_core(folder, setup, preset, behavioural_tdc=0, ck_first=MODEL_OFF):
    """Icarus build of the loop core inside its bench wrapper, with this run's registers and fitted models."""
    folder.mkdir(parents=True, exist_ok=True)
    if setup.get("table"):
        write_table(folder, setup["table"])
    values = {"G": setup["gain"], "FINE_PRESET": preset,
              "SET_POINT": SET_POINT, "LOCK_COUNT": LOCK_COUNT, "LOCK_TOL": LOCK_TOL,
              "HALF_PERIOD": setup["half_period"], "BEHAVIOURAL_TDC": behavioural_tdc,
              "T_INV": f"{setup['t_inv'] * 1e12:.4f}", "LATENCY": f"{setup.get('latency', 0.0) * 1e12:.4f}",
              "F_CENTRE": f"{setup['f_centre']:.6e}", "KDCO": f"{setup['kdco']:.6e}", "FINE_CENTRE": setup["fine"],
              "FINE_TABLE": int(bool(setup.get("table"))),
              "I_SPLIT": setup["split"][0], "K_SPLIT": setup["split"][1], "CK_FIRST": f"{ck_first * 1e12:.3f}",
              "T_RISE": f"{setup['model_rise'] * 1e12:.3f}", "T_FALL": f"{setup['model_fall'] * 1e12:.3f}",
              "OUTPUT_DELAY": f"{OUTPUT_DELAY * 1e12:.3f}"}
    values.update({GAIN_NAMES[name]: value for name, value in setup["gains"].items()})
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += sorted(str(path) for path in (ROOT / "benches/behavioural").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "loop_monitor", "-o", str(folder / "loopcore.vvp")]
    command += [f"-Ploop_monitor.{name}={value}" for name, value in values.items()] + sources
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("iverilog failed on the loop core: " + done.stderr.strip()[:400])
    return "loopcore.vvp"


def gain_text(gains):
    if not gains:
        return "the logic's own"
    return ", ".join(f"{name.replace('_', ' ')} {value}" for name, value in gains.items()) + ", the rest the logic's"


def gain_code(t_inv, f_dco, kdco, t_ref=T_REF):
    """G = t_inv / (T_dco |K_dco| T_ref) in FINE codes per TDC code, as Q4.8, for a DCO that slows as FINE rises."""
    if not kdco < 0:
        raise BenchError(f"K_dco is {kdco / 1e6:+.3f} MHz a code, but the loop filter raises FINE to slow the DCO, "
                         "so it needs a negative K_dco")
    gain = t_inv * f_dco / (-kdco * t_ref)
    code = int(round(gain * 256))
    if not 0 < code < 4096:
        raise BenchError(f"loop gain G = {gain:.3f} does not fit Q4.8")
    return code


def start_preset(lock_code, sign, offset=FINE_OFFSET):
    """FINE preset for the settling run, offset codes from the lock code on the side of sign."""
    preset = int(round(lock_code + sign * offset))
    if abs(preset - lock_code) < offset - 1 or not 32 <= preset <= 479:
        raise BenchError(f"FINE preset {preset} for a lock code of {lock_code:.1f} is too near the lock code or a rail")
    return preset


def cosim_lines(vdd, q_nodes, fine_nodes):
    """Bridges and the cosimulated core with the behavioural oscillator; FINE leaves through kit inverters."""
    half = f"{0.5 * vdd:.4f}"
    lines = [f".model bridge_in adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
             f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=15p t_fall=15p",
             f".model loopcore d_cosim simulation=\"ivlng\" sim_args=[\"loopcore.vvp\"] delay={(CORE_DELAY - OUTPUT_DELAY) * 1e12:.1f}p"]
    analog_in = ["reset_n", "ref"] + list(q_nodes)
    digital_in = ["d_" + name for name in ["reset_n", "ref"] + [f"q{bit}" for bit in range(47, -1, -1)]]
    lines.append(f"abridge_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] bridge_in")
    outputs = ["locked", "sat_high", "sat_low"] + [f"err{bit}" for bit in range(6, -1, -1)] + [f"fine{bit}" for bit in range(8, -1, -1)]
    outputs += ["fb_model", "ck_model"]
    lines.append(f"acore [{' '.join(digital_in)}] [{' '.join('d_' + name for name in outputs)}] loopcore")
    lines.append(f"abridge_out [{' '.join('d_' + name for name in outputs)}] [{' '.join('a_' + name for name in outputs)}] bridge_out")
    # The kit's BUF cells leave ngspice without an operating point, so FINE leaves through two inverters
    for bit, node in zip(range(8, -1, -1), fine_nodes):
        lines.append(f"xfinedrive{bit}a 0 vdd a_fine{bit} fine_bar{bit} INVx1_ASAP7_75t_L")
        lines.append(f"xfinedrive{bit}b 0 vdd fine_bar{bit} {node} INVx2_ASAP7_75t_L")
    return "\n".join(lines)


def ref_edges(first, step_seconds, cycles, period=T_REF):
    """REF rising edges: one period apart, moved by the phase step from STEP_CYCLE on."""
    edges = first + period * numpy.arange(cycles)
    edges[STEP_CYCLE - 1:] -= step_seconds
    return edges


def pwl_clock(name, node, edges, vdd, edge=20e-12, period=T_REF):
    """A 50 % clock from its rising edges, as a PWL source."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    text = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    return f"{name} {node} 0 PWL({text})"


def ref_path(edges, vdd, period=T_REF):
    """REF enters through a source impedance and two kit inverters on the bench supply."""
    return "\n".join([pwl_clock("Vrefsource", "ref_source", edges, vdd, period=period), "Rref ref_source ref_pad 50",
                      "xrefbuf1 0 vddb ref_pad ref_mid INVx2_ASAP7_75t_L", "xrefbuf2 0 vddb ref_mid ref INVx4_ASAP7_75t_L"])


def tie(name, node, high):
    return f"x{name} 0 vdd {node} {'TIEHIx1_ASAP7_75t_L' if high else 'TIELOx1_ASAP7_75t_L'}"


def code_ties(prefix, value, width):
    return "\n".join(tie(f"tie_{prefix}{bit}", f"{prefix}{bit}", (value >> bit) & 1) for bit in range(width))


def read_log(folder):
    """Per-cycle records from the core's log: time, TDC word, error, FINE, locked, saturation."""
    path = Path(folder) / "loop_log.txt"
    if not path.is_file():
        raise BenchError(f"the loop core wrote no log in {folder}")
    records = []
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 6 or len(fields[1]) != 48 or set(fields[1]) - {"0", "1", "x"}:
            raise BenchError(f"unreadable core log line: {line!r}")
        # an unknown word is legal only before the first capture after reset
        word = None if "x" in fields[1] else [int(bit) for bit in reversed(fields[1])]
        records.append({"time": float(fields[0]) * 1e-15, "q": word, "error": int(fields[2]), "fine": int(fields[3]),
                        "locked": int(fields[4]), "saturated": int(fields[5])})
    return records


def cycle_records(records, first_edge, cycles):
    """The first cycles records after the first REF edge, each with its TDC error decoded from the word."""
    window = [record for record in records if record["time"] > first_edge][:cycles]
    if len(window) < cycles:
        raise BenchError(f"only {len(window)} REF cycles were logged, {cycles} needed")
    for record in window:
        if record["q"] is None:
            raise BenchError(f"the TDC word at {record['time']:.4g} s is unknown")
        record["decoded"] = half_error(measure.thermometer(record["q"]))
    return window


def half_error(count):
    return 2 * count - 2 * SET_POINT - 1


def loop_figures(records, first_edge):
    """Lock decision over the 40 REF cycles that start at the first REF edge, and whether every lock was earned."""
    cycles = cycle_records(records, first_edge, CYCLES)
    locked = [record["locked"] for record in cycles]
    errors = [record["decoded"] for record in cycles]
    decision, settled, asserted = measure.lock_decision(locked, errors, CYCLES, SETTLE_TOLERANCE, SETTLE_TAIL)
    earned = measure.lock_earned(locked, errors, LOCK_COUNT, LOCK_TOLERANCE)
    return {"locked": int(decision and earned), "lock_cycle": settled, "asserted": asserted, "earned": earned,
            "last_error": errors[-1], "errors": errors, "fine": [record["fine"] for record in cycles]}


def fine_loads():
    """The FINE inputs of the transistor DCO, for decks where the DCO is behavioural."""
    return [f"Cfine{bit} fine_pin{bit} 0 {{2f*cscale}}" for bit in range(9)]


def step_cap(t_inv, f_dco=None):
    """Time step cap of the loop decks, which follows the stage delay of the corner.

    At ff and -40 C a 5 ps cap lets the TDC latches close inside one step, and ngspice stops with a
    time step too small, while 0.45 t_inv (2.5 ps there) runs through. A deck with the transistor
    DCO also keeps the DCO bench's 80 steps a cycle."""
    cap = min(5e-12, 0.45 * t_inv)
    return cap if f_dco is None else min(cap, 1 / (80 * f_dco))


def settling_deck(setup, mode, ref_first, stop, cycles=CYCLES):
    """Behavioural DCO and divider fitted at the corner; the TDC is transistors, or behavioural in mode 'model'."""
    vdd = setup["vdd"]
    fine_nodes = [f"fine_pin{bit}" for bit in range(8, -1, -1)]
    q_nodes = ["0"] * 48 if mode == "model" else [f"q{bit}" for bit in range(47, -1, -1)]
    lines = [f"arkclockdiv settling run ({mode})", f".include {setup['header']}", f".include {setup['netlist']}",
             f".include {setup['kit']}", SOLVER, *SUPPLIES, ref_path(ref_edges(ref_first, 0.0, cycles + 1), vdd),
             f"Vreset reset_n 0 PWL(0 0 0.2n 0 0.22n {vdd})", cosim_lines(vdd, q_nodes, fine_nodes),
             "* FINE drives the DCO's own load, the switch gates of its capacitor DAC", *fine_loads(),
             "xfbdrive1 0 vdd a_fb_model fb_bar INVx1_ASAP7_75t_L", "xfbdrive2 0 vdd fb_bar fb INVx2_ASAP7_75t_L"]
    if mode != "model":
        lines += [tie("tie_sel", "sel", 0), tie("tie_ckl", "ckl", 0), f"xtdc fb ckl sel ref {' '.join(q_nodes)} vdd 0 tdc"]
    # step cap 0.45 t_inv, under 5 ps: at ff a 5 ps step lets the TDC latches close inside one step
    lines.append(f".tran 2p {stop:.6e} 0 {step_cap(setup['t_inv']) * 1e12:.2f}p uic")
    return "\n".join(lines) + "\n"


def transistor_deck(setup, ref_first, stop, cycles, release, dco="transistor", t_ref=T_REF, step_ui=STEP_UI):
    """Every block as transistors at the corner's presets (or all but a behavioural DCO); the loop filter is the RTL."""
    vdd = setup["vdd"]
    fine_nodes = [f"fine_pin{bit}" for bit in range(8, -1, -1)]
    band_nodes = [f"band{bit}" for bit in range(4, -1, -1)]
    ichg_nodes = [f"ichg{bit}" for bit in range(12, -1, -1)]
    idis_nodes = [f"idis{bit}" for bit in range(12, -1, -1)]
    q_nodes = [f"q{bit}" for bit in range(47, -1, -1)]
    counts = [f"i_count{bit}" for bit in range(3, -1, -1)] + [f"k_count{bit}" for bit in range(3, -1, -1)]
    step = step_ui / setup["f_target"]
    lines = ["arkclockdiv closed loop on transistors", f".include {setup['header']}",
             f".include {setup['deck_netlist']}", f".include {setup['kit']}", SOLVER, *SUPPLIES,
             ref_path(ref_edges(ref_first, step, cycles + 1, t_ref), vdd, t_ref) if ref_first else "Vrefsource ref 0 0",
             f"Vreset reset_n 0 PWL(0 0 0.2n 0 0.22n {vdd})",
             "* enable and divider reset, as the sequencer's outputs through kit inverters",
             f"Venable enable_bar 0 PWL(0 0 50p {vdd} 120p {vdd} 140p 0)", "xenable 0 vdd enable_bar en INVx1_ASAP7_75t_L",
             f"Vrelease rst_bar 0 PWL(0 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd})",
             "xrelease 0 vdd rst_bar rst INVx1_ASAP7_75t_L",
             "* presets and static controls",
             code_ties("band", setup["band"], 5), code_ties("ichg", setup["ichg"], 13), code_ties("idis", setup["idis"], 13),
             tie("tie_cnt", "cnt_en", 0), tie("tie_sel", "sel", 0), tie("tie_pre", "prescale_en", 0),
             tie("tie_div8", "div8", 0), tie("tie_out", "out_en", 1),
             "Iref vddb iref {10u/rscale}",
             "* the FDCC's IREF gates start where its own bench settled at this corner",
             f".ic v(iref)={setup['iref_v']:.6f}",
             "* blocks",
             dco_lines(dco, band_nodes, fine_nodes),
             f"xfdcc ckl rst {' '.join(ichg_nodes)} {' '.join(idis_nodes)} iref cnt_en fb {' '.join(counts)} vdd 0 fdcc",
             f"xtdc fb ckl sel ref {' '.join(q_nodes)} vdd 0 tdc",
             "xprescaler ckl prescale_en div8 prescaled vdd 0 prescaler",
             "xoutbuf cko out_en clkout vdd 0 outbuf", SPINE,
             "* the logic's inputs load the counts and the prescaler",
             *[f"xload_{node} 0 vdd {node} {node}_bar INVx1_ASAP7_75t_L" for node in counts + ["prescaled"]],
             cosim_lines(vdd, q_nodes, fine_nodes),
             # step cap as the settling deck's, and no more than the DCO bench's 80 steps a cycle, because the
             # deck's DCO is compared with that bench's table
             f".tran 1p {stop:.6e} 0 {step_cap(setup['t_inv'], setup['f_target']) * 1e12:.2f}p uic"]
    return "\n".join(lines) + "\n"


def nominal_netlist(setup, folder):
    """The corner's netlist for the loop decks, with the parallel FinFET copies merged: the loop runs carry no
    mismatch."""
    text, removed = ngrun.merged(Path(setup["netlist"]).read_text())
    path = Path(folder) / "cells_merged.spice"
    path.write_text(text)
    setup.update(deck_netlist=path, merged_lines=removed)
    return path


def dco_lines(dco, band_nodes, fine_nodes):
    if dco == "transistor":
        return f"xdco en {' '.join(band_nodes)} {' '.join(fine_nodes)} ckl cko vdd 0 dco"
    # behavioural oscillator fitted at the corner, from the cosimulation, buffered as the DCO's taps
    return "\n".join([*fine_loads(),
                      "xckl1 0 vdd a_ck_model ckl_bar INVx1_ASAP7_75t_L", "xckl2 0 vdd ckl_bar ckl INVx2_ASAP7_75t_L",
                      "xcko1 0 vdd a_ck_model cko_bar INVx1_ASAP7_75t_L", "xcko2 0 vdd cko_bar cko INVx2_ASAP7_75t_L"])


def corner_setup(folder, modulus=MODULUS, split=SPLIT, gains=None):
    """Presets from the block benches at this corner and modulus: BAND, the lock code and K_dco, the FDCC trim
    at the split with its CK-to-FB delays, and t_inv."""
    import dco
    import fdcc
    import tdc

    before = os.times()
    corner = ngrun.corner_name()
    header, netlist = ngrun.corner_files(corner, folder)
    for block in ("dco", "fdcc", "tdc"):
        (folder / block).mkdir(parents=True, exist_ok=True)
    f_target = modulus * F_REF
    setup = {"corner": corner, "vdd": ngrun.corner_vdd(), "header": header, "netlist": netlist,
             "kit": ngrun.kit_cells(KIT, folder), "modulus": modulus, "split": tuple(split), "f_target": f_target,
             "gains": dict(gains or {})}
    # three independent block runs, a ngspice process each
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        preset_job = pool.submit(dco.preset, header, netlist, folder / "dco", f_target)
        transit_job = pool.submit(tdc.transit, header, netlist, folder / "tdc")
        trim_job = pool.submit(fdcc.trim, header, netlist, folder / "fdcc", f_target, *split, check=False)
        (band, fine, f_centre, kdco), transit, trim = preset_job.result(), transit_job.result(), trim_job.result()
    setup.update(band=band, fine=int(fine), f_centre=f_centre, kdco=kdco)
    setup["t_inv"] = (transit["taps"][-1] - transit["taps"][0]) / (tdc.STAGES - 1)
    setup["latency"] = -transit["close"]
    setup["gain"] = gain_code(setup["t_inv"], f_target, kdco)
    setup["lock_code"] = fine + (f_target - f_centre) / kdco
    setup["trim"] = trim
    setup.update(ichg=trim["ichg"], idis=trim["idis"], fb_rise=trim["fb_rise_delay"], fb_fall=trim["fb_fall_delay"],
                 iref_v=trim["iref_v"])
    setup["model_rise"], setup["model_fall"] = setup["fb_rise"], setup["fb_fall"]
    setup["trim_window"] = (max(trim["charge_pct"][0], trim["discharge_pct"][0]),
                            min(trim["charge_pct"][1], trim["discharge_pct"][1]))
    setup["half_period"] = min(63, int(0.5 / f_target / setup["t_inv"]))
    after = os.times()
    setup["cpu_s"] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return setup


# measured oscillator table and the carry

def checked_table(codes, values):
    """{code: Hz} from the frequencies the DCO bench measured at codes, each one finite and positive."""
    codes = [int(code) for code in codes]
    if isinstance(values, dict):
        values = [values.get(code) for code in codes]
    values = list(values)
    if not codes or len(values) != len(codes):
        raise BenchError(f"{len(values)} frequencies for {len(codes)} FINE codes")
    if any(not (isinstance(value, (int, float, numpy.floating)) and numpy.isfinite(value) and value > 0)
           for value in values):
        raise BenchError("the fine table holds a missing or non-positive frequency")
    if any(not 0 <= code <= 511 for code in codes) or len(set(codes)) != len(codes):
        raise BenchError("the fine table's codes must be distinct and inside 0 to 511")
    return {code: float(value) for code, value in zip(codes, values)}


def write_table(folder, table):
    codes = sorted(table)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise BenchError("the settling run's fine table must hold a run of adjacent codes")
    (Path(folder) / "fine_table.txt").write_text("".join(f"{code} {table[code]:.9e}\n" for code in codes))


def table_frequency(setup, code):
    """The settling oscillator's frequency at a code, as the behavioural DCO works it out."""
    table = setup.get("table")
    if not table:
        return setup["f_centre"] + setup["kdco"] * (code - setup["fine"])
    low, high = min(table), max(table)
    if code < low:
        return table[low] + setup["kdco"] * (code - low)
    if code > high:
        return table[high] + setup["kdco"] * (code - high)
    return table[int(code)]


def table_lock_code(table, f_target):
    """Fractional FINE at f_target between the neighbouring codes that bracket it, the period taken as linear."""
    codes = sorted(table)
    for low, high in zip(codes, codes[1:]):
        f_low, f_high = table[low], table[high]
        if high == low + 1 and f_low != f_high and min(f_low, f_high) <= f_target <= max(f_low, f_high):
            return low + (1 / f_target - 1 / f_low) / (1 / f_high - 1 / f_low)
    raise BenchError(f"the fine table from {codes[0]} to {codes[-1]} does not reach {f_target / 1e9:.4f} GHz")


def edge_times(result, node, vdd, edge="rise"):
    return measure.crossings(result.data["time"], result.data[node], 0.5 * vdd, edge)


def launch_delay(clock, marks):
    """Median delay of each mark after the last clock rising edge before it."""
    launch = numpy.searchsorted(clock, marks) - 1
    if len(marks) == 0 or numpy.any(launch < 0):
        raise BenchError("an FB edge came before the first CK edge")
    return float(numpy.median(marks - clock[launch]))


def first_fb(setup, preset):
    """Time of the behavioural divider's first FB rising edge, I cycles at the preset after its first CK edge."""
    f_start = table_frequency(setup, preset)
    return MODEL_CK_FIRST + setup["split"][0] / f_start + setup["model_rise"]


def align_settling(setup, folder, preset, start_error):
    """Short runs place the first REF sample start_error codes from the set point, with the deck's own CK-to-FB
    delays matched to the FDCC's. They also give the TDC latency and the REF path delay."""
    vdd, t_inv = setup["vdd"], setup["t_inv"]
    target = SET_POINT + start_error
    ref_first = first_fb(setup, preset) + setup["latency"] + (target + 0.5) * t_inv
    position = None
    setup["align_cpu_s"] = 0.0
    for attempt in range(8):
        run_folder = folder / f"settle_align{attempt}"
        compile_core(run_folder, setup, preset, ck_first=MODEL_CK_FIRST)
        stop = ref_first + 1.2 * T_REF
        deck = settling_deck(setup, "transistor", ref_first, stop, cycles=3)
        result = ngrun.run(deck, run_folder, stop, vectors=["v(ref)", "v(fb)", "v(ref_source)", "v(a_ck_model)"])
        setup["align_cpu_s"] += result.cpu_s
        clock = edge_times(result, "v(a_ck_model)", vdd)
        rise_error = setup["fb_rise"] - launch_delay(clock, edge_times(result, "v(fb)", vdd))
        fall_error = setup["fb_fall"] - launch_delay(clock, edge_times(result, "v(fb)", vdd, "fall"))
        setup["model_rise"] += rise_error
        setup["model_fall"] += fall_error
        if min(setup["model_rise"], setup["model_fall"]) <= 0:
            raise BenchError("the FB drivers of the settling deck are slower than the FDCC's own CK-to-FB delay")
        fb_pin = edge_times(result, "v(fb)", vdd)[0]
        ref_pin = edge_times(result, "v(ref)", vdd)[0]
        setup["ref_delay"] = ref_pin - edge_times(result, "v(ref_source)", vdd)[0]
        record = [r for r in read_log(run_folder) if r["time"] > ref_pin + 0.5 * T_REF and r["q"] is not None][0]
        position = measure.thermometer(record["q"])
        matched = max(abs(rise_error), abs(fall_error)) < 0.5e-12
        if 0 < position < 48:
            setup["latency"] = (ref_pin - fb_pin) - (position + 0.5) * t_inv
            # A code can be narrower than a stage delay (code 9 at ss), so one code either side will do.
            if abs(position - target) <= 1 and matched:
                return ref_first
            ref_first += (target - position) * t_inv
        else:
            ref_first += (target + 12 if position == 0 else target - 60) * t_inv
    raise BenchError(f"the first REF sample could not be placed at code {target} (last code {position})")


def settling_start(setup, folder):
    """FINE preset and first REF edge of the settling run, placed by the alignment runs."""
    sign = START_SIGN.get(setup["corner"], 1)
    preset = start_preset(setup["lock_code"], sign)
    return preset, align_settling(setup, folder, preset, sign * START_CODES)


def settling(setup, folder, start=None):
    """40 REF cycles from a phase error and a FINE preset off the lock code, with the divider counted as it runs."""
    preset, ref_first = start or settling_start(setup, folder)
    run_folder = folder / "settle"
    compile_core(run_folder, setup, preset, ck_first=MODEL_CK_FIRST)
    stop = ref_first + (CYCLES + RUN_TAIL) * T_REF
    result = ngrun.run(settling_deck(setup, "transistor", ref_first, stop), run_folder, stop,
                       vectors=["v(a_ck_model)", "v(fb)"])
    figures = loop_figures(read_log(run_folder), ref_first + 0.5 * T_REF)
    if abs(figures["errors"][0]) < 3 * LOCK_TOLERANCE:
        raise BenchError(f"the settling run started {figures['errors'][0]} half codes from the set point, "
                         f"{3 * LOCK_TOLERANCE} or more needed")

    # every FB period of the behavioural divider, counted from its first CK edge
    vdd = setup["vdd"]
    clock = edge_times(result, "v(a_ck_model)", vdd)
    phases = measure.phase_counts(clock, MODEL_CK_FIRST, edge_times(result, "v(fb)", vdd), edge_times(result, "v(fb)", vdd, "fall"))
    count_errors, split_errors = measure.period_errors(phases, *setup["split"])
    figures.update(phases=phases, count_errors=count_errors, split_errors=split_errors, preset=preset,
                   locked=int(figures["locked"] and count_errors == 0 and split_errors == 0),
                   fb_rise=launch_delay(clock, edge_times(result, "v(fb)", vdd)),
                   cpu_s=result.cpu_s + setup["align_cpu_s"], ms_per_step=result.ms_per_step, steps=result.steps,
                   ref_first=ref_first)
    return figures


def probe_dco(setup, folder, name, dco="transistor", fine=None, cycles=4):
    """A short run without REF that finds the DCO's edges, and the RST release and first FB edge they give.

    RST is released in a low half of CK once the DCO runs, and FB follows I cycles later with the
    probe's own CK-to-FB delay, because RST leaves the DCO alone."""
    vdd, low = setup["vdd"], setup["split"][0]
    fine = setup["fine"] if fine is None else fine
    probe_folder = folder / f"{name}_probe"
    compile_core(probe_folder, setup, fine, ck_first=model_start(dco))
    probe_stop = RELEASE_AFTER + (low + cycles) / setup["f_centre"]
    probe = ngrun.run(transistor_deck(setup, None, probe_stop, 0, PROBE_RELEASE, dco), probe_folder, probe_stop,
                      vectors=["v(ckl)", "v(fb)"])
    clock = edge_times(probe, "v(ckl)", vdd)
    fb_probe = edge_times(probe, "v(fb)", vdd)[0]
    fb_delay = launch_delay(clock, [fb_probe])
    low_half = [time for time in edge_times(probe, "v(ckl)", vdd, "fall") if time > RELEASE_AFTER][0]
    releasing = int(numpy.searchsorted(clock, low_half))
    if releasing + low >= len(clock):
        raise BenchError(f"the probe in {probe_folder} ended before the first FB edge after the release")
    return {"cpu_s": probe.cpu_s, "clock": clock, "release": low_half - RELEASE_LEAD,
            "fb_first": clock[releasing + low] + fb_delay}


PROBES, PROBES_LOCK = {}, threading.Lock()


def shared_probe(setup, folder, name, dco="transistor", fine=None, cycles=4):
    """probe_dco, made once for one deck: the transistor and spur runs probe the same deck when the spur
    run's preset is the lock code, and the second one waits for the first one's run and counts no CPU."""
    fine = setup["fine"] if fine is None else fine
    key = (str(folder), dco, int(fine), cycles)
    with PROBES_LOCK:
        job = PROBES.get(key)
        first = job is None
        if first:
            job = PROBES[key] = concurrent.futures.Future()
    if not first:
        return dict(job.result(), cpu_s=0.0, shared=True)
    try:
        job.set_result(probe_dco(setup, folder, name, dco, fine, cycles))
    except BaseException as problem:
        job.set_exception(problem)
        raise
    return job.result()


def mean_frequency(clock, start, cycles):
    """Mean frequency over a whole number of clock cycles from the first rising edge after start."""
    clock = numpy.asarray(clock, dtype=float)
    if clock.ndim != 1 or not numpy.all(numpy.isfinite(clock)) or numpy.any(numpy.diff(clock) <= 0):
        raise BenchError("the clock edges must be finite and strictly increasing")
    edges = clock[clock > start][:cycles + 1]
    if cycles < 1 or len(edges) < cycles + 1:
        raise BenchError(f"{len(edges)} clock edges after {start * 1e9:.2f} ns, {cycles + 1} needed for {cycles} cycles")
    return cycles / (edges[-1] - edges[0])


def model_start(dco):
    """First edge of the cosimulated oscillator, which runs only when it stands in for the DCO."""
    return 0.1e-9 if dco == "behavioural" else MODEL_OFF


def on_transistors(setup, folder, name, cycles, dco="transistor", fine=None, t_ref=T_REF, step_ui=STEP_UI,
                   position=0.5, tail=RUN_TAIL, vectors=("v(ckl)", "v(fb)", "v(rst)", "i(vdd)"), probe=None):
    """REF cycles with every block on transistors (or all but a behavioural DCO), started on the set point.

    The first REF sample lands position codes into the set point's code, placed from the probe's
    edges, and the phase step of step_ui T_dco comes at cycle 3."""
    fine = setup["fine"] if fine is None else fine
    probe = probe or probe_dco(setup, folder, name, dco, fine)
    ref_pin = probe["fb_first"] + setup["latency"] + (SET_POINT + position) * setup["t_inv"]
    while ref_pin - setup["ref_delay"] < 0.5e-9:
        ref_pin += setup["modulus"] / setup["f_centre"]
    ref_first = ref_pin - setup["ref_delay"]

    run_folder = folder / name
    compile_core(run_folder, setup, fine, ck_first=model_start(dco))
    stop = ref_first + (cycles + tail) * t_ref
    result = ngrun.run(transistor_deck(setup, ref_first, stop, cycles, probe["release"], dco, t_ref, step_ui),
                       run_folder, stop, vectors=list(vectors))
    return result, probe["cpu_s"], probe["release"], ref_first, stop, run_folder


def divider_counts(setup, result, run_folder):
    """Phases of every FB period from the RST release, after checking the release sat clear of CK edges;
    the miscounts, with FB's moves while RST was held (from the supply ramp's end to the release) among
    them; the periods of the wrong split; and those moves.

    FB and RST are judged once the supplies are up, so a crossing while they ramp is no edge."""
    vdd = setup["vdd"]
    t, fb = result.data["time"], result.data["v(fb)"]
    clock = edge_times(result, "v(ckl)", vdd)
    released = measure.edges_after(t, result.data["v(rst)"], 0.5 * vdd, SUPPLY_UP)[1]
    if len(released) != 1:
        raise BenchError(f"RST fell {len(released)} times in {run_folder}, once expected")
    margin = numpy.min(numpy.abs(clock - released[0])) * setup["f_centre"]
    if margin < 0.2:
        raise BenchError(f"RST fell {margin:.2f} of a CK period from a CK rising edge in {run_folder}")
    moves = measure.held_moves(t, fb, 0.5 * vdd, SUPPLY_UP, released[0])
    phases = measure.phase_counts(clock, released[0], *measure.edges_after(t, fb, 0.5 * vdd, released[0]))
    count_errors, split_errors = measure.period_errors(phases, *setup["split"])
    return phases, count_errors + moves, split_errors, moves


def transistor_loop(setup, folder, cycles=TRANSISTOR_CYCLES, dco="transistor", name="transistor"):
    """REF cycles on transistors started on the set point at the lock code, with a step of STEP_CODES TDC
    stages at cycle 3. The probe also gives the deck's DCO frequency at the preset, which the model takes."""
    vdd = setup["vdd"]
    probe = shared_probe(setup, folder, name, dco, setup["fine"], cycles=SPUR_PROBE_CYCLES)
    f_deck = mean_frequency(probe["clock"], SPUR_PROBE_START, setup["modulus"])
    step_ui = STEP_CODES * setup["t_inv"] * setup["f_target"]
    result, probe_cpu, _, ref_first, stop, run_folder = on_transistors(setup, folder, name, cycles, dco,
                                                                       step_ui=step_ui, probe=probe)
    phases, count_errors, split_errors, held = divider_counts(setup, result, run_folder)
    records = cycle_records(read_log(run_folder), ref_first + 0.5 * T_REF, cycles)
    errors = [record["decoded"] for record in records]
    fine = [record["fine"] for record in records]
    window = (ref_first + STEP_CYCLE * T_REF, ref_first + cycles * T_REF)
    power = measure.average_power(result.data["time"], -result.data["i(vdd)"], vdd, *window)
    outcome = {"phases": phases, "count_errors": count_errors, "split_errors": split_errors, "held_moves": held,
               "errors": errors,
               "fine": fine, "right_sign": measure.correction_sign_ok(errors, fine, setup["kdco"], STEP_CYCLE - 1),
               "power_w": power, "cpu_s": result.cpu_s + probe_cpu, "steps": result.steps,
               "ms_per_step": result.ms_per_step, "stop": stop, "f_deck": f_deck,
               "probe_shared": probe.get("shared", False)}
    if cycles >= CYCLES:
        outcome.update(loop_figures(read_log(run_folder), ref_first + 0.5 * T_REF))
    return outcome


def oscillator_tables(setup, folder, carry=True):
    """The settling oscillator's table about the lock code and, beside it, the worst carry at the loop's band."""
    import dco

    before = os.times()
    header, netlist, band = setup["header"], setup["netlist"], setup["band"]
    centre = int(round(setup["lock_code"]))
    codes = range(max(0, centre - TABLE_SPAN), min(511, centre + TABLE_SPAN) + 1)
    guess = setup["f_target"]
    # the table and the carry search side by side, each two runs at a time, so the bench's later runs
    # wait less on them
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        table_job = pool.submit(dco.fine_table, header, netlist, folder / "dco_table", band, list(codes), guess,
                                TABLE_WORKERS)
        carry_job = (pool.submit(dco.worst_carry, header, netlist, folder / "dco_carry", band, guess, TABLE_WORKERS)
                     if carry else None)
        setup["table"] = checked_table(codes, table_job.result())
        code = int(carry_job.result()[0]) if carry else None
    setup["lock_code"] = table_lock_code(setup["table"], setup["f_target"])

    # the carry's own codes, measured again where the table does not hold them
    if carry:
        pair = [code, code + 1]
        known = {value: setup["table"][value] for value in pair if value in setup["table"]}
        missing = [value for value in pair if value not in known]
        if missing:
            known.update(checked_table(missing, dco.fine_table(header, netlist, folder / "dco_carry_codes", band,
                                                               missing, guess)))
        setup["carry"] = (code, known[code], known[code + 1])
    after = os.times()
    setup["table_cpu_s"] = (after.children_user + after.children_system) - (before.children_user + before.children_system)


# the model beside the transistor runs

QUIET = {"dco_pn_1mhz_dbc": -200.0, "dco_flicker_corner_hz": 0.0, "window_white_ps": 0.0, "window_flicker_ps": 0.0,
         "supply_ps_per_mv": 0.0, "supply_noise_mv": 0.0, "fdcc_jitter_ps": 0.0}


def model_run(setup, cycles, start_code, start_phase, shift_hz, step_codes=0, gear=True, f_ref=F_REF):
    """The noiseless model of a transistor run: the same fine table moved to the deck's DCO, the same G, FINE
    preset, first sample and REF, and the same step."""
    loop_model = model_fit.load_model("loop")
    plant = model_plant(setup, setup["table"], setup["gain"], QUIET, f_ref)
    modulation = numpy.zeros(cycles + 1)
    modulation[STEP_CYCLE - 1:] = -step_codes * setup["t_inv"]
    return loop_model.simulate(plant, cycles, start_phase, start_code, noise=False, modulation=modulation, gear=gear,
                               lock_count=LOCK_COUNT, warmup=1, shift_hz=shift_hz, from_reset=True)


def agreement(setup, trans):
    """The model's errors for the transistor run's start and step, and agree_pct from the step on."""
    loop_model = model_fit.load_model("loop")
    shift = trans["f_deck"] - table_frequency(setup, setup["fine"])
    run = model_run(setup, len(trans["errors"]), setup["fine"], 0.5 * setup["t_inv"], shift, STEP_CODES)
    model_errors = [half_error(int(count)) for count in run["p"]]
    after = slice(STEP_CYCLE - 1, None)
    figure = loop_model.agree_pct(model_errors[after], trans["errors"][after], step=2 * STEP_CODES)
    return {"errors": model_errors, "fine": [int(code) for code in run["fine"]], "agree_pct": figure,
            "shift_hz": shift}


def settle_model(setup, settle):
    """The noiseless model of the settling run, from its preset and its first sample."""
    plant = model_plant(setup, setup["table"], setup["gain"], QUIET)
    loop_model = model_fit.load_model("loop")
    start = -(settle["errors"][0] + 0.0) * 0.5 * setup["t_inv"]
    return loop_model.simulate(plant, len(settle["errors"]), start, settle["preset"], noise=False, gear=True,
                               lock_count=LOCK_COUNT, warmup=1, from_reset=True)


def plot_transient(path, run, settle, settled_model, trans, agreed):
    """The settling run and the transistor run's step against the model, a small PNG."""
    import io

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    try:
        cycles = numpy.arange(1, len(settle["errors"]) + 1)
        left.plot(cycles, settle["errors"], "o-", markersize=3, linewidth=1, label="settling run (TDC on transistors)")
        left.plot(cycles, [half_error(int(count)) for count in settled_model["p"]], "s--", markersize=3,
                  linewidth=1, label="model")
        left.set_title("lock from the settling start", fontsize=8)
        cycles = numpy.arange(1, len(trans["errors"]) + 1)
        right.plot(cycles, trans["errors"], "o-", markersize=3, linewidth=1, label="every block on transistors")
        right.plot(cycles, agreed["errors"], "s--", markersize=3, linewidth=1, label="model")
        right.set_title(f"step of {STEP_CODES} stages at cycle {STEP_CYCLE}, agree_pct {agreed['agree_pct']:.1f}",
                        fontsize=8)
        for axes in (left, right):
            axes.set_xlabel("REF cycle", fontsize=8)
            axes.set_ylabel("TDC error (half codes)", fontsize=8)
            axes.grid(True, linewidth=0.4)
            axes.legend(fontsize=7)
            axes.tick_params(labelsize=7)
        figure.suptitle(run, fontsize=8)
        figure.tight_layout()
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=100)
    finally:
        pyplot.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=32).save(path, format="PNG", optimize=True)


def steady_state(setup):
    """The model's worst idle fraction across the code below the lock code, and its steady state there.

    The noiseless model runs at each FINE fraction and the one with the largest idle tone is kept. The
    transistor spur run starts from the last cycle of its record whose FINE is the nearest code to the
    lock point, at that cycle's FB phase; the integrator starts from zero after LOAD, as in the RTL."""
    loop_model = model_fit.load_model("loop")
    plant = model_plant(setup, setup["table"], setup["gain"], QUIET)
    tone = loop_model.idle_tone(plant, cycles=STEADY_CYCLES, noise=False, settle_cycles=STEADY_SETTLE)
    code = int(numpy.floor(plant.lock_code))
    fraction = tone["fraction"]
    shift = loop_model.fraction_shift(plant, fraction, code)
    preset = code if fraction < 0.5 else code + 1
    run = loop_model.simulate(plant, STEADY_SETTLE, 0.0, preset, noise=False, shift_hz=shift)
    visits = numpy.nonzero(run["fine"] == preset)[0]
    if len(visits) == 0:
        raise BenchError(f"the model's steady state at fraction {fraction:.3f} never holds FINE {preset}")
    last = int(visits[-1])
    f_lock = setup["f_target"] - shift
    return {"fraction": fraction, "code": code, "preset": preset, "phase_s": float(run["phase_s"][last]),
            "f_lock": f_lock, "tone_dbc": tone["tone_dbc"], "tone_mhz": tone["tone_mhz"],
            "excursion_ps": tone["excursion_ps"]}


def spur_setup(setup, steady, f_deck):
    """The transistor run's setup moved to the model's steady state.

    REF moves so that N f_REF sits at the model's worst fraction on the deck's own DCO, which runs
    f_deck - (table at the preset) from the DCO bench, and the loop runs the tracking gains from the
    start, as it does once locked. The TDC gain normalisation follows the new REF period."""
    offset = f_deck - table_frequency(setup, steady["preset"])
    f_spur = steady["f_lock"] + offset
    t_ref = setup["modulus"] / f_spur
    spur = dict(setup)
    spur.update(f_target=f_spur, t_ref=t_ref, fine=steady["preset"], f_centre=f_deck, deck_offset=offset,
                gains={"alpha_shift": 0, "beta_shift": 0, **setup["gains"]},
                gain=gain_code(setup["t_inv"], f_spur, setup["kdco"], t_ref))
    return spur


def spur_run(setup, folder):
    """Spur on CLKOUT at the far end of the spine, started from the model's steady state at this corner."""
    vdd = setup["vdd"]
    steady = steady_state(setup)
    cycles = SPUR_SETTLE + SPUR_CYCLES
    probe = shared_probe(setup, folder, "spur", fine=steady["preset"], cycles=SPUR_PROBE_CYCLES)
    f_deck = mean_frequency(probe["clock"], SPUR_PROBE_START, setup["modulus"])
    spur = spur_setup(setup, steady, f_deck)
    t_ref = spur["t_ref"]

    # the first REF sample where the model's FB edge sits, in stages into the set point's code
    position = 1.0 - steady["phase_s"] / setup["t_inv"]
    result, probe_cpu, _, ref_first, stop, run_folder = on_transistors(
        spur, folder, "spur", cycles, fine=steady["preset"], t_ref=t_ref, step_ui=0.0, position=position,
        vectors=("v(ckl)", "v(fb)", "v(rst)", "v(spine_far)"), probe=probe)
    phases, count_errors, split_errors, held = divider_counts(spur, result, run_folder)

    records = cycle_records(read_log(run_folder), ref_first + 0.5 * t_ref, cycles)
    start = ref_first + SPUR_SETTLE * t_ref + CORE_DELAY
    edges = edge_times(result, "v(spine_far)", vdd)
    edges = edges[edges >= start][:SPUR_CYCLES * spur["modulus"]]
    if len(edges) < SPUR_CYCLES * spur["modulus"]:
        raise BenchError(f"CLKOUT at the spine's far end gave {len(edges)} edges in the spur window of {run_folder}, "
                         f"{SPUR_CYCLES * spur['modulus']} expected")
    level, offset, tones = measure.spur(edges, 1 / t_ref)
    model = model_run(spur, cycles, steady["preset"], steady["phase_s"], spur["deck_offset"], gear=False,
                      f_ref=1 / t_ref)
    return {"dbc": level, "offset": offset, "tones": tones, "steady": steady, "deck_offset": spur["deck_offset"],
            "fine": [record["fine"] for record in records], "errors": [record["decoded"] for record in records],
            "model_fine": [int(code) for code in model["fine"]],
            "model_errors": [half_error(int(count)) for count in model["p"]],
            "phases": phases, "count_errors": count_errors, "split_errors": split_errors, "held_moves": held,
            "cpu_s": result.cpu_s + probe_cpu, "steps": result.steps, "ms_per_step": result.ms_per_step,
            "f_ref": 1 / t_ref, "resolution_hz": 1 / (t_ref * SPUR_CYCLES), "probe_shared": probe.get("shared", False)}


def swaps(setup, folder):
    """The loop closed on behavioural blocks, then with the TDC, the FDCC and the DCO swapped to transistors in turn."""
    rows = []
    sign = START_SIGN.get(setup["corner"], 1)
    preset = start_preset(setup["lock_code"], sign)
    ref_first = align_settling(setup, folder, preset, sign * START_CODES)
    run_folder = folder / "swap_model"
    compile_core(run_folder, setup, preset, behavioural_tdc=1, ck_first=MODEL_CK_FIRST)
    stop = ref_first + (CYCLES + RUN_TAIL) * T_REF
    result = ngrun.run(settling_deck(setup, "model", ref_first, stop), run_folder, stop)
    model = loop_figures(read_log(run_folder), ref_first + 0.5 * T_REF)
    rows.append(("behavioural DCO, divider and TDC", model, result.cpu_s))
    settle = settling(setup, folder)
    rows.append(("TDC on transistors", settle, settle["cpu_s"]))
    for dco, label in (("behavioural", "TDC and FDCC on transistors"), ("transistor", "every block on transistors")):
        run = transistor_loop(setup, folder, CYCLES, dco, f"swap_{dco}")
        rows.append((label, run, run["cpu_s"]))
    for label, run, cpu in rows:
        print(f"# swap: {label}: locked {run['locked']}, lock cycle {run['lock_cycle']}, "
              f"last error {run['last_error']} codes, {cpu:.0f} CPU s")


# the model bench

# FINE codes either side of the lock code in the model's fine table
MODEL_SPAN = 8
# the cold start's plant holds a second FDCC trim at the lowest output frequency
LOW_SPLIT, F_LOW = (7, 7), 3.5e9
# REF modulation for the bandwidth, in TDC stages peak; the first is the row's figure
MODEL_AMPLITUDES = (1.0, 3.0)
SETTLE_BANDWIDTHS = (5.6, 10.4)


def fine_step_at(table, code):
    """The fine DAC's step between the codes either side of a fractional code, in Hz."""
    low = int(numpy.floor(code))
    if low not in table or low + 1 not in table:
        raise BenchError(f"the fine table does not hold FINE {low} and {low + 1}")
    return abs(table[low + 1] - table[low])


def model_plant(setup, table, gain_code, noise_figures, f_ref=F_REF):
    """The phase-domain model's plant at this corner: the measured table, the TDC, a G and the noise."""
    loop_model = model_fit.load_model("loop")
    gains = dict(logic_gains(), **setup["gains"])
    codes = sorted(table)
    kdco = (table[codes[-1]] - table[codes[0]]) / (codes[-1] - codes[0])
    values = {"f_ref": f_ref, "modulus": setup["modulus"], "t_inv": setup["t_inv"], "offset": setup["latency"],
              "table": {str(code): value for code, value in table.items()}, "kdco": kdco,
              "lock_code": table_lock_code(table, setup["modulus"] * f_ref), "gain_code": int(gain_code),
              "alpha": gains["alpha"], "beta": gains["beta"], "alpha_shift": gains["alpha_shift"],
              "beta_shift": gains["beta_shift"], "core_delay": CORE_DELAY + OUTPUT_DELAY, "noise": noise_figures}
    try:
        return loop_model.plant_from(values)
    except loop_model.ModelError as problem:
        raise BenchError(f"the model's plant: {problem}") from None


def logic_gains():
    """The tracking pair and the acquisition gear as rtl/gains.sv sets them."""
    text = (ROOT / "rtl" / "gains.sv").read_text()
    found = {}
    for name, constant in GAIN_NAMES.items():
        match = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s+{constant}\s*=\s*\d+'d(\d+)", text)
        if not match:
            raise BenchError(f"rtl/gains.sv does not set {constant}")
        found[name] = int(match.group(1))
    return found


def model_blocks(setup, folder):
    """Block runs the model needs beyond the presets, side by side: the fine table about the lock code, three
    tuning curves, the FDCC trim at the low split, the noise of the DCO, the TDC window and the FDCC's
    retiming, and the DCO's drift sensitivities."""
    import dco
    import fdcc
    import noise

    before = os.times()
    header, netlist, band = setup["header"], setup["netlist"], setup["band"]
    centre = int(round(setup["lock_code"]))
    codes = list(range(max(0, centre - MODEL_SPAN), min(511, centre + MODEL_SPAN) + 1))
    temperature = model_fit.corner_temperature(header)
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        jobs = {
            "table": pool.submit(dco.fine_table, header, netlist, folder / "model_table", band, codes,
                                 setup["f_target"]),
            "dco_noise": pool.submit(noise.dco_noise, header, netlist, folder / "noise_dco", band, centre,
                                     setup["f_target"]),
            "curves": pool.submit(model_fit.band_curves, header, netlist, folder / "model_curves", 1),
            "low_trim": pool.submit(fdcc.trim, header, netlist, folder / "model_fdcc", F_LOW, *LOW_SPLIT,
                                    check=False),
            "window": pool.submit(noise.window_noise, header, netlist, folder / "noise_window"),
            "retiming": pool.submit(noise.retiming_noise, header, netlist, folder / "noise_fdcc"),
            "drift": pool.submit(model_fit.sensitivities, header, netlist, folder / "model_drift", band, centre,
                                 setup["f_target"], setup["vdd"], temperature),
        }
        blocks = {name: job.result() for name, job in jobs.items()}
    blocks["table"] = checked_table(codes, blocks["table"])
    after = os.times()
    blocks["cpu_s"] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    blocks["temperature"] = temperature
    return blocks


def model_figures(setup, folder):
    """Fit the model at this corner from its own block runs and the logic's cold start, then its figures."""
    loop_model = model_fit.load_model("loop")
    budget = model_fit.load_model("budget")
    blocks = model_blocks(setup, folder)

    # cold start: the RTL's sequencer around the plant fitted here
    top, bottom = model_fit.curves_through(blocks["curves"])
    trims = {setup["split"][0]: (setup["f_target"], setup["trim"]), LOW_SPLIT[0]: (F_LOW, blocks["low_trim"])}
    plant_path = folder / "model_plant.toml"
    plant_path.write_text(model_fit.plant_text(setup["corner"], top, bottom, trims, setup["t_inv"], setup["latency"]))
    start = model_fit.cold_start(folder / "cold_start", plant_path, setup["split"])

    try:
        noise_figures, budget_noise = model_fit.noise_inputs(blocks, budget.SUPPLY_DENSITY_V2_HZ)
    except model_fit.FitError as problem:
        raise BenchError(str(problem)) from None
    plant = model_plant(setup, blocks["table"], start["gain"], noise_figures)
    quiet = model_plant(setup, blocks["table"], start["gain"], dict(noise_figures, dco_pn_1mhz_dbc=-200.0,
                        window_white_ps=0.0, window_flicker_ps=0.0, supply_ps_per_mv=0.0, fdcc_jitter_ps=0.0))
    model_before = os.times()
    response = loop_model.closed_loop(plant, MODEL_AMPLITUDES)
    tones = {label: loop_model.idle_tone(case) for label, case in (("noise on", plant), ("noise off", quiet))}
    exact = loop_model.nominal_gain(plant)
    linear = {"f_ref": F_REF, "modulus": setup["modulus"], "f_out": plant.f_out, "t_inv": setup["t_inv"],
              "kdco_hz": plant.kdco, "gain_code": plant.gain_code, "alpha": plant.alpha, "beta": plant.beta,
              "quantiser_gain": response["effective_gain"][0] / exact,
              "fine_step_hz": fine_step_at(plant.table, plant.lock_code), "noise": budget_noise,
              "core_delay": plant.core_delay, "fb_delay": plant.set_delay}
    jitter = budget.jitter_budget(linear)
    budget.plot_sources(jitter, folder / "phase_noise.png", f"model bench, {setup['corner']}")
    settles = {}
    for sign in (1, -1):
        phase, offset = loop_model.bench_start(plant, sign)
        settles[("nominal", sign)] = loop_model.settle(plant, phase, offset)
        for target in SETTLE_BANDWIDTHS:
            scaled = loop_model.scaled_for_bandwidth(plant, target, response["effective_gain"][0])
            settles[(target, sign)] = loop_model.settle(scaled, phase, offset)
    drift = loop_model.drift(plant, blocks["drift"]["hz_per_v"], blocks["drift"]["hz_per_k"],
                             nominal_temperature=blocks["temperature"])
    drift["survived"] = survived_drift(plant, blocks["drift"]["hz_per_v"], blocks["drift"]["hz_per_k"])
    model_after = os.times()
    return {"blocks": blocks, "start": start, "plant": plant, "response": response, "tones": tones,
            "jitter": jitter, "settles": settles, "drift": drift, "linear": linear,
            "model_cpu_s": (model_after.user + model_after.system) - (model_before.user + model_before.system),
            "plant_path": plant_path}


def survived_drift(plant, hz_per_v, hz_per_k):
    """Supply (mV) and temperature (K) moves, each alone, that keep FINE inside the lock detector's rail limits,
    from the lock code's distance to them along the plant's K_dco."""
    loop_model = model_fit.load_model("loop")
    if not (hz_per_v and hz_per_k and numpy.isfinite(hz_per_v) and numpy.isfinite(hz_per_k)):
        raise BenchError(f"the DCO's drift slopes {hz_per_v!r} Hz/V and {hz_per_k!r} Hz/K must be finite, not zero")
    margin_hz = abs(plant.kdco) * min(plant.lock_code - loop_model.RAIL_LOW, loop_model.RAIL_HIGH - plant.lock_code)
    return {"supply_mv": 1e3 * margin_hz / abs(hz_per_v), "temperature_k": margin_hz / abs(hz_per_k)}


def print_model(setup, fit):
    """The model bench's report: what was fitted, the figures, and the rows."""
    blocks, plant, response, jitter = fit["blocks"], fit["plant"], fit["response"], fit["jitter"]
    noise_figures = plant.noise
    print(f"# model at {setup['corner']} ({blocks['temperature']:g} C), N = {setup['modulus']}: fitted from this "
          f"run's block benches on the schematic (DCO band {setup['band']}, FINE {min(plant.table)} to "
          f"{max(plant.table)} measured, lock code {plant.lock_code:.2f}, K_dco {plant.kdco / 1e6:+.3f} MHz a code, "
          f"t_inv {plant.t_inv * 1e12:.3f} ps, TDC offset {plant.offset * 1e12:.1f} ps)")
    print(f"# cold start: the RTL's sequencer around the plant fitted here ({fit['plant_path'].name}), "
          f"lock in {fit['start']['lock_us']:.3f} us, G from the logic's own counts {plant.gain_code / 256:.3f} "
          f"against {setup['gain'] / 256:.3f} from the block benches ({loop_model_gain(plant):.3f} of exact)")
    print(f"# noise (estimates from simulated sensitivities and device noise): DCO "
          f"{noise_figures['dco_pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz, flicker corner "
          f"{noise_figures['dco_flicker_corner_hz'] / 1e3:.0f} kHz; TDC window {noise_figures['window_white_ps']:.2f} ps "
          f"white a sample, {noise_figures['window_flicker_ps']:.2f} ps flicker, {noise_figures['supply_ps_per_mv']:.2f} ps/mV "
          f"of supply; FDCC retiming {noise_figures['fdcc_jitter_ps']:.3f} ps; the loop's runs carry the device noise alone")
    for amplitude, bandwidth, peaking, scale in zip(response["amplitude_codes"], response["bw_mhz"],
                                                    response["peaking_db"], response["gain_scale"]):
        print(f"# closed loop, noise on, REF modulated {amplitude:g} TDC stages peak: {bandwidth:.2f} MHz, "
              f"{peaking:.2f} dB peaking, gain scale to 8 MHz {scale:.2f}")
    print(f"# jitter 10 kHz to 100 MHz (model estimate, quantiser gain {fit['linear']['quantiser_gain']:.2f} from the "
          f"closed-loop run, fine step {fit['linear']['fine_step_hz'] / 1e6:.2f} MHz at the lock code): "
          + ", ".join(f"{name} {value:.2f} ps ({100 * jitter['shares'][name]:.0f} %)"
                      for name, value in jitter["sources"].items()))
    supply = fit["linear"]["noise"]
    density = supply["supply_density_v2_hz"]
    nanovolts = {limit: 1e9 * numpy.sqrt(value) for limit, value in jitter["density_reaching"].items()}
    print(f"# supply beside the jitter row (project figures, model estimate): a stated allowance of {density:.3g} V^2/Hz "
          f"({1e9 * numpy.sqrt(density):.1f} nV/rtHz) white from 0 to {F_REF / 2e6:g} MHz, "
          f"{model_fit.load_model('budget').supply_rms_mv(density, F_REF):.2f} mV rms, on the VDD of the DCO and the TDC; "
          f"DCO pushing {supply['dco_supply_hz_per_v'] / 1e9:+.2f} MHz/mV (drift run); TDC window supply "
          f"{jitter['supply']['window_supply']:.2f} ps, DCO supply {jitter['supply']['dco_supply']:.2f} ps, total with both "
          f"{jitter['total_with_supply_ps']:.2f} ps; the total reaches {budget_limit_text(nanovolts)}")
    for label, tone in fit["tones"].items():
        height = model_fit.load_model("loop").TONE_HEIGHT_DB
        standing = (f"largest tone {tone['standing_dbc']:.1f} dBc at {tone['tone_mhz']:.2f} MHz" if tone["standing"]
                    else f"no line stands {height:g} dB over its neighbours (largest line {tone['line_dbc']:.1f} dBc)")
        print(f"# idle tone, {label}, {len(tone['runs'])} FINE fractions, {tone['cycles']} REF cycles each after 1024: "
              f"{standing}, floor {tone['floor_dbc']:.1f} dBc, reading {tone['tone_dbc']:.1f} dBc (fraction "
              f"{tone['fraction']:.3f}), FB excursion {tone['excursion_ps']:.2f} ps peak to peak")
    for (case, sign), result in fit["settles"].items():
        label = "logic's G" if case == "nominal" else f"G scaled to {case:g} MHz"
        print(f"# settling start {sign * START_CODES:+d} codes, FINE {sign * FINE_OFFSET:+d}, {label}: locked "
              f"{int(result['locked'])}, settled from cycle {result['lock_cycle']}, lock asserted at cycle "
              f"{result['asserted']}")
    drift = fit["drift"]
    print(f"# drift after lock, supply +-35 mV and -40 to 125 C at {fit['blocks']['drift']['hz_per_v'] / 1e6:+.1f} "
          f"MHz/V and {fit['blocks']['drift']['hz_per_k'] / 1e6:+.3f} MHz/K: FINE {drift['fine_min']} to "
          f"{drift['fine_max']}, {drift['margin_codes']} codes from the rail limits, lock held {int(drift['locked'])}; "
          f"lock survives {drift['survived']['supply_mv']:.0f} mV of supply alone or {drift['survived']['temperature_k']:.0f} K "
          f"alone from the lock point (K_dco line to the rail limits)")
    deterministic = fit["tones"]["noise off"]["excursion_ps"]
    figures = {
        "jitter_ps": f"{jitter['total_ps']:.3f}",
        "deterministic_jitter_pp_ps": f"{deterministic:.2f}",
        "bw_mhz": f"{response['bw_mhz'][0]:.3f}",
        "bw_mhz_large": f"{response['bw_mhz'][1]:.3f}",
        "peaking_db": f"{response['peaking_db'][0]:.3f}",
        "peaking_db_large": f"{response['peaking_db'][1]:.3f}",
        "lock_us": f"{fit['start']['lock_us']:.3f}",
        "logic_gain": f"{plant.gain_code / 256:.4f}",
        "idle_tone_dbc": f"{max(tone['tone_dbc'] for tone in fit['tones'].values()):.2f}",
        "idle_tone_floor_dbc": f"{max(tone['floor_dbc'] for tone in fit['tones'].values()):.2f}",
        "fb_excursion_ps": f"{max(tone['excursion_ps'] for tone in fit['tones'].values()):.2f}",
        "settle_locked": int(all(result["locked"] for result in fit["settles"].values())),
        "drift_margin_codes": drift["margin_codes"],
        "drift_locked": int(drift["locked"]),
        "drift_survived_mv": f"{drift['survived']['supply_mv']:.1f}",
        "drift_survived_k": f"{drift['survived']['temperature_k']:.1f}",
        "blocks_cpu_s": f"{fit['blocks']['cpu_s']:.1f}",
        "model_cpu_s": f"{fit['model_cpu_s']:.1f}",
    }
    for name, value in jitter["sources"].items():
        figures[f"jitter_{name}_ps"] = f"{value:.3f}"
    for name, value in jitter["supply"].items():
        figures[f"jitter_{name}_ps"] = f"{value:.3f}"
    figures["jitter_with_supply_ps"] = f"{jitter['total_with_supply_ps']:.3f}"
    figures["dco_pushing_mhz_per_mv"] = f"{fit['linear']['noise']['dco_supply_hz_per_v'] / 1e9:+.3f}"
    figures["supply_density_nv_rthz"] = f"{1e9 * numpy.sqrt(fit['linear']['noise']['supply_density_v2_hz']):.2f}"
    budget = model_fit.load_model("budget")
    for name, limit in (("limit", budget.JITTER_LIMIT_PS), ("goal", budget.JITTER_GOAL_PS)):
        figures[f"supply_density_at_{name}_nv_rthz"] = f"{1e9 * numpy.sqrt(jitter['density_reaching'][limit]):.2f}"
    return figures


def budget_limit_text(nanovolts):
    return " and ".join(f"{limit:g} ps at {value:.1f} nV/rtHz" for limit, value in sorted(nanovolts.items(), reverse=True))


def loop_model_gain(plant):
    return model_fit.load_model("loop").nominal_gain(plant)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--modulus", type=int, default=MODULUS, help="N, the DCO cycles in one REF cycle")
    parser.add_argument("--split", type=int, nargs=2, default=list(SPLIT), metavar=("I", "K"),
                        help="DCO cycles with FB low and with FB high")
    parser.add_argument("--alpha", type=int, help="tracking proportional coefficient, in 1/256 (default: the logic's)")
    parser.add_argument("--beta", type=int, help="tracking integral coefficient, in 1/4096 (default: the logic's)")
    parser.add_argument("--alpha-shift", type=int, help="acquisition gear's left shift of alpha, 0 to 7")
    parser.add_argument("--beta-shift", type=int, help="acquisition gear's left shift of beta, 0 to 7")
    parser.add_argument("--swaps", action="store_true", help="run the block-swap sequence instead")
    parser.add_argument("--model", action="store_true",
                        help="the model bench: fit the phase-domain model from the block benches and print its figures")
    parser.add_argument("--no-spur", action="store_true", help="leave out the spur run")
    options = parser.parse_args()
    low, high = options.split
    if not (7 <= low <= 10 and 7 <= high <= 10 and low + high == options.modulus):
        parser.error(f"split {low} + {high} must have both parts from 7 to 10 and add up to N = {options.modulus}")
    for name in ("alpha", "beta"):
        if getattr(options, name) is not None and not 0 < getattr(options, name) < 256:
            parser.error(f"{name} is an 8-bit register from 1 to 255")
    for name in ("alpha_shift", "beta_shift"):
        if getattr(options, name) is not None and not 0 <= getattr(options, name) <= 7:
            parser.error(f"{name.replace('_', ' ')} is a 3-bit field from 0 to 7")
    options.gains = {name: getattr(options, name) for name in GAIN_NAMES if getattr(options, name) is not None}
    return options


def main():
    options = arguments()
    # the loop bench is the sign-off's longest, so its runs go first
    ngrun.urgent = not options.model
    folder = ngrun.work_folder("loop")
    setup = corner_setup(folder, options.modulus, options.split, options.gains)
    if options.model:
        figures = print_model(setup, model_figures(setup, folder))
        print_figures(figures)
        return
    nominal_netlist(setup, folder)
    if options.swaps:
        oscillator_tables(setup, folder, carry=False)
        swaps(setup, folder)
        return
    spur_on = not options.no_spur
    oscillator_tables(setup, folder, carry=False)
    modulus, (low, high) = setup["modulus"], setup["split"]
    print(f"# presets at {setup['corner']}, N = {modulus} = {low} + {high} (schematic, block benches): band {setup['band']}, "
          f"lock code {setup['lock_code']:.1f}, K_dco {setup['kdco'] / 1e6:+.3f} MHz a code, ICHG {setup['ichg']}, "
          f"IDIS {setup['idis']}, CK-to-FB {setup['fb_rise'] * 1e12:.1f} ps rising and {setup['fb_fall'] * 1e12:.1f} ps "
          f"falling, t_inv {setup['t_inv'] * 1e12:.2f} ps, G {setup['gain'] / 256:.3f}, "
          f"gains {gain_text(setup['gains'])}")
    print(f"# FDCC trim window at the codes: {setup['trim_window'][0]:+.2f} to {setup['trim_window'][1]:+.2f} %, "
          "predicted from the trim's read run (the transistor run counts every period at the codes)")
    print(f"# transistor, probe and spur decks: {setup['merged_lines']} parallel FinFET copies merged into their first "
          "line (no mismatch in the loop runs); every loop deck on KLU")
    table = setup["table"]
    print(f"# settling oscillator and model: DCO bench table at band {setup['band']}, FINE {min(table)} to {max(table)}, "
          f"{table[min(table)] / 1e9:.5f} to {table[max(table)] / 1e9:.5f} GHz, lock code {setup['lock_code']:.2f} "
          f"from the table")

    # The transistor and spur runs need the alignment's TDC latency and REF path delay. Then the three
    # runs are independent, so they run side by side, a ngspice process each.
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        start = settling_start(setup, folder)
        settle_job = pool.submit(settling, setup, folder, start)
        transistor_job = pool.submit(transistor_loop, setup, folder)
        spur_job = pool.submit(spur_run, setup, folder) if spur_on else None
        settle, trans = settle_job.result(), transistor_job.result()
        spurred = spur_job.result() if spur_on else None
    locked = int(settle["locked"] and trans["count_errors"] == 0 and trans["split_errors"] == 0 and trans["right_sign"])
    agreed = agreement(setup, trans)
    settled_model = settle_model(setup, settle)
    plot_transient(folder / "lock_transient.png", f"loop bench at {setup['corner']}, N = {modulus}, schematic",
                   settle, settled_model, trans, agreed)

    print(f"# settling run: behavioural DCO and divider fitted at this corner, TDC transistors, RTL loop filter, "
          f"FINE preset {settle['preset']}, first error {settle['errors'][0]} half codes")
    print(f"# settling run TDC errors (half codes about the set point): {' '.join(map(str, settle['errors']))}")
    print(f"# settling run FINE: {' '.join(map(str, settle['fine']))}")
    print(f"# settling run FB phases (DCO cycles low + high): {' '.join(f'{a}+{b}' for a, b in settle['phases'])}")
    print(f"# model of the settling run (noiseless, the same table, G, preset and first sample): TDC errors "
          f"{' '.join(str(half_error(int(count))) for count in settled_model['p'])}; lock asserted at cycle "
          f"{settled_model['lock_cycle']}")
    print(f"# transistor run: every block as transistors, {TRANSISTOR_CYCLES} REF cycles from the set point at FINE "
          f"{setup['fine']}, step of {STEP_CODES} TDC stages ({STEP_CODES * setup['t_inv'] * 1e12:.1f} ps) at cycle "
          f"{STEP_CYCLE}, the deck's DCO {agreed['shift_hz'] / 1e6:+.2f} MHz from the DCO bench at the preset")
    print(f"# transistor run FB phases from the RST release (DCO cycles low + high): "
          f"{' '.join(f'{a}+{b}' for a, b in trans['phases'])}")
    print(f"# transistor run FB moves while RST held: {trans['held_moves']} (counted in count_errors)")
    print(f"# transistor run TDC errors: {' '.join(map(str, trans['errors']))}; FINE: {' '.join(map(str, trans['fine']))}")
    print(f"# model of the same run (noiseless, the DCO bench table moved to the deck's DCO, the same G and start): "
          f"TDC errors {' '.join(map(str, agreed['errors']))}; FINE {' '.join(map(str, agreed['fine']))}")
    if spurred:
        steady = spurred["steady"]
        print(f"# spur run: every block as transistors, from the model's steady state at its worst FINE fraction "
              f"{steady['fraction']:.3f} across {steady['code']} -> {steady['code'] + 1}: FINE {steady['preset']}, FB edge "
              f"{steady['phase_s'] * 1e12:+.2f} ps from the set point, REF {spurred['f_ref'] / 1e6:.4f} MHz with the deck's "
              f"DCO {spurred['deck_offset'] / 1e6:+.2f} MHz from the DCO bench, tracking gains, {SPUR_SETTLE} REF cycles "
              f"to settle and {SPUR_CYCLES} measured on spine_far, resolving tones at multiples of "
              f"{spurred['resolution_hz'] / 1e6:.2f} MHz")
        if spurred["probe_shared"] or trans["probe_shared"]:
            print(f"# spur run: its DCO probe at FINE {steady['preset']} is the transistor run's own, one run")
        print(f"# spur run FINE: {' '.join(map(str, spurred['fine']))}; TDC errors: {' '.join(map(str, spurred['errors']))}")
        print(f"# spur run FB moves while RST held: {spurred['held_moves']} (counted in spur_count_errors)")
        print(f"# model of the spur run: FINE {' '.join(map(str, spurred['model_fine']))}; TDC errors "
              f"{' '.join(map(str, spurred['model_errors']))}")
        print(f"# spur run tones (MHz: dBc): "
              f"{', '.join(f'{offset / 1e6:.2f}: {level:.1f}' for offset, level in sorted(spurred['tones'].items()))}")
        print(f"# slower tones from the model (noiseless, {STEADY_CYCLES} REF cycles after {STEADY_SETTLE}, worst over "
              f"the FINE fraction): {steady['tone_dbc']:.1f} dBc at {steady['tone_mhz']:.2f} MHz, FB excursion "
              f"{steady['excursion_ps']:.2f} ps peak to peak")
    total = setup["cpu_s"] + setup["table_cpu_s"] + settle["cpu_s"] + trans["cpu_s"]
    total += spurred["cpu_s"] if spurred else 0.0
    figures = {
        "locked": locked,
        "settle_locked": settle["locked"],
        "lock_cycle": settle["lock_cycle"],
        "lock_asserted_cycle": settle["asserted"],
        "lock_earned": int(settle["earned"]),
        "start_error_half_codes": settle["errors"][0],
        "start_fine_offset_codes": f"{settle['preset'] - setup['lock_code']:.1f}",
        "last_error_half_codes": settle["last_error"],
        "last_error_ps": f"{settle['last_error'] * setup['t_inv'] * 0.5e12:.2f}",
        "settle_count_errors": settle["count_errors"],
        "settle_split_errors": settle["split_errors"],
        "settle_fb_delay_ps": f"{settle['fb_rise'] * 1e12:.1f}",
        "count_errors": trans["count_errors"],
        "split_errors": trans["split_errors"],
        "first_period_cycles": sum(trans["phases"][0]),
        "correction_sign_ok": int(trans["right_sign"]),
        "agree_pct": f"{agreed['agree_pct']:.2f}",
        "power_mw": f"{trans['power_w'] * 1e3:.3f}",
        "trim_window_low_pct": f"{setup['trim_window'][0]:.2f}",
        "trim_window_high_pct": f"{setup['trim_window'][1]:.2f}",
        "setup_cpu_s": f"{setup['cpu_s']:.1f}",
        "settle_cpu_s": f"{settle['cpu_s']:.1f}",
        "settle_ms_per_step": f"{settle['ms_per_step']:.3f}",
        "transistor_cpu_s": f"{trans['cpu_s']:.1f}",
        "transistor_ms_per_step": f"{trans['ms_per_step']:.3f}",
        "total_cpu_min": f"{total / 60:.1f}",
        "full_deck_cpu_min": f"{trans['ms_per_step'] * trans['steps'] / TRANSISTOR_CYCLES * CYCLES / 6e4:.1f}",
        "table_cpu_s": f"{setup['table_cpu_s']:.1f}",
    }
    if spurred:
        figures.update({
            "spur_dbc": f"{spurred['dbc']:.2f}",
            "spur_offset_mhz": f"{spurred['offset'] / 1e6:.3f}",
            "spur_resolution_mhz": f"{spurred['resolution_hz'] / 1e6:.3f}",
            "spur_model_tone_dbc": f"{spurred['steady']['tone_dbc']:.2f}",
            "spur_model_tone_mhz": f"{spurred['steady']['tone_mhz']:.3f}",
            "spur_fine_fraction": f"{spurred['steady']['fraction']:.3f}",
            "spur_ref_mhz": f"{spurred['f_ref'] / 1e6:.4f}",
            "spur_count_errors": spurred["count_errors"],
            "spur_split_errors": spurred["split_errors"],
            "spur_cpu_s": f"{spurred['cpu_s']:.1f}",
            "spur_ms_per_step": f"{spurred['ms_per_step']:.3f}",
        })
    else:
        print("# spur run: left out (--no-spur)")
    print_figures(figures)


def print_figures(figures):
    for name, value in figures.items():
        if value is None:
            print(f"# {name}: none in this run")
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    ngrun.log_cpu()
    try:
        main()
    except (BenchError, ngrun.SimulationError, measure.MeasureError, model_fit.FitError) as problem:
        print(f"loop bench stopped: {problem}", file=sys.stderr)
        sys.exit(1)
    except (RuntimeError, ValueError) as problem:
        # the model's, the budget's and the noise runs' own errors
        print(f"loop bench stopped: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
