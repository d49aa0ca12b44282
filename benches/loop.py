#!/usr/bin/env python3
"""Closed loop at N = 20 (5.0 GHz): block presets, the settling run and the transistor run."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
N, I_SPLIT, K_SPLIT = 20, 10, 10
F_REF = 250e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
STEP_UI = 0.15
STEP_CYCLE = 3
CYCLES = 40
TRANSISTOR_CYCLES = 10
SET_POINT = 24
LOCK_COUNT = 16
LOCK_TOLERANCE = 4
ALPHA, BETA = 37, 12
SPINE = "Rspine clkout spine_far {40*rscale}\nCspine_near clkout 0 {0.5p*cscale}\nCspine_far spine_far 0 {0.5p*cscale}\n"
# The latches and flip-flops have no unique operating point at ff and -40 C, so every deck starts
# from rest (uic) with its supplies ramped up over the first 50 ps.
SUPPLIES = ["Vdd vdd 0 PWL(0 0 50p {vdd})", "Vddb vddb 0 PWL(0 0 50p {vdd})"]
KIT = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L"]


class BenchError(RuntimeError):
    pass


# logic for the decks

def compile_core(folder, setup, behavioural_tdc=0, fb_first=1e-9):
    """Icarus build of the loop core inside its bench wrapper, with this run's registers and fitted models."""
    folder.mkdir(parents=True, exist_ok=True)
    values = {"G": setup["gain"], "ALPHA": ALPHA, "BETA": BETA, "FINE_PRESET": setup["fine"], "SET_POINT": SET_POINT,
              "LOCK_COUNT": LOCK_COUNT, "LOCK_TOL": LOCK_TOLERANCE, "HALF_PERIOD": setup["half_period"],
              "BEHAVIOURAL_TDC": behavioural_tdc, "T_INV": f"{setup['t_inv'] * 1e12:.4f}",
              "LATENCY": f"{setup.get('latency', 0.0) * 1e12:.4f}", "F_PRESET": f"{setup['f_preset']:.6e}",
              "KDCO": f"{setup['kdco']:.6e}", "FB_FIRST": f"{fb_first * 1e12:.3f}"}
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += sorted(str(path) for path in (ROOT / "benches/behavioural").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "loop_monitor", "-o", str(folder / "loopcore.vvp")]
    command += [f"-Ploop_monitor.{name}={value}" for name, value in values.items()] + sources
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("iverilog failed on the loop core: " + done.stderr.strip()[:400])
    return "loopcore.vvp"


def gain_code(t_inv, f_dco, kdco):
    """G = t_inv / (T_dco K_dco T_ref) in FINE codes per TDC code, as Q4.8."""
    gain = t_inv * f_dco / (kdco * T_REF)
    code = int(round(gain * 256))
    if not 0 < code < 4096:
        raise BenchError(f"loop gain G = {gain:.3f} does not fit Q4.8")
    return code


def cosim_lines(vdd, q_nodes, fine_nodes):
    """Bridges and the cosimulated core with the behavioural oscillator; FINE leaves through kit inverters."""
    half = f"{0.5 * vdd:.4f}"
    lines = [f".model bridge_in adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
             f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=15p t_fall=15p",
             ".model loopcore d_cosim simulation=\"ivlng\" sim_args=[\"loopcore.vvp\"] delay=45p"]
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


def ref_edges(first, step_seconds, cycles):
    """REF rising edges: one period apart, moved by the phase step from STEP_CYCLE on."""
    edges = first + T_REF * numpy.arange(cycles)
    edges[STEP_CYCLE - 1:] -= step_seconds
    return edges


def pwl_clock(name, node, edges, vdd, edge=20e-12):
    """A 50 % clock from its rising edges, as a PWL source."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + T_REF / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    text = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    return f"{name} {node} 0 PWL({text})"


def ref_path(edges, vdd):
    """REF enters through a source impedance and two kit inverters on the bench supply."""
    return "\n".join([pwl_clock("Vrefsource", "ref_source", edges, vdd), "Rref ref_source ref_pad 50",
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


def loop_figures(records, first_edge, counts):
    """Lock decision over the 40 REF cycles that start at the first REF edge."""
    cycles = [record for record in records if record["time"] > first_edge]
    for record in cycles:
        if record["q"] is None:
            raise BenchError(f"the TDC word at {record['time']:.4g} s is unknown")
        record["decoded"] = measure.thermometer(record["q"]) - SET_POINT
    locked_samples = [record["locked"] for record in cycles[:CYCLES]]
    last = cycles[CYCLES - 1] if len(cycles) >= CYCLES else None
    if last is None:
        raise BenchError(f"only {len(cycles)} REF cycles were logged, {CYCLES} needed")
    locked, lock_cycle = measure.lock_decision(locked_samples, counts, N, last["decoded"], CYCLES, 2)
    return locked, lock_cycle, last["decoded"], cycles


def fine_loads():
    """The FINE inputs of the transistor DCO, for decks where the DCO is behavioural."""
    return [f"Cfine{bit} fine_pin{bit} 0 {{2f*cscale}}" for bit in range(9)]


def settling_deck(setup, folder, mode, ref_first, stop, cycles=CYCLES):
    """Behavioural DCO and divider fitted at the corner; the TDC is transistors, or behavioural in mode 'model'."""
    vdd = setup["vdd"]
    fine_nodes = [f"fine_pin{bit}" for bit in range(8, -1, -1)]
    q_nodes = ["0"] * 48 if mode == "model" else [f"q{bit}" for bit in range(47, -1, -1)]
    lines = [f"arkclockdiv settling run ({mode})", f".include {setup['header']}", f".include {setup['netlist']}",
             f".include {setup['kit']}", *SUPPLIES,
             ref_path(ref_edges(ref_first, STEP_UI / F_TARGET, cycles + 1), vdd),
             f"Vreset reset_n 0 PWL(0 0 0.2n 0 0.22n {vdd})", cosim_lines(vdd, q_nodes, fine_nodes),
             "* FINE drives the DCO's own load, the switch gates of its capacitor DAC", *fine_loads()]
    if mode != "model":
        lines += ["xfbdrive1 0 vdd a_fb_model fb_bar INVx1_ASAP7_75t_L", "xfbdrive2 0 vdd fb_bar fb INVx2_ASAP7_75t_L",
                  tie("tie_sel", "sel", 0), tie("tie_ckl", "ckl", 0),
                  f"xtdc fb ckl sel ref {' '.join(q_nodes)} vdd 0 tdc"]
    lines.append(f".tran 2p {stop:.6e} 0 5p uic")
    return "\n".join(lines) + "\n"


def transistor_deck(setup, folder, ref_first, stop, cycles, release, dco="transistor"):
    """Every block as transistors at the corner's presets (or all but a behavioural DCO); the loop filter is the RTL."""
    vdd = setup["vdd"]
    fine_nodes = [f"fine_pin{bit}" for bit in range(8, -1, -1)]
    band_nodes = [f"band{bit}" for bit in range(4, -1, -1)]
    ichg_nodes = [f"ichg{bit}" for bit in range(12, -1, -1)]
    idis_nodes = [f"idis{bit}" for bit in range(12, -1, -1)]
    q_nodes = [f"q{bit}" for bit in range(47, -1, -1)]
    counts = [f"i_count{bit}" for bit in range(3, -1, -1)] + [f"k_count{bit}" for bit in range(3, -1, -1)]
    lines = ["arkclockdiv closed loop on transistors", f".include {setup['header']}", f".include {setup['netlist']}",
             f".include {setup['kit']}", *SUPPLIES,
             ref_path(ref_edges(ref_first, STEP_UI / F_TARGET, cycles + 1), vdd) if ref_first else "Vrefsource ref 0 0",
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
             "* blocks",
             dco_lines(setup, dco, band_nodes, fine_nodes),
             f"xfdcc ckl rst {' '.join(ichg_nodes)} {' '.join(idis_nodes)} iref cnt_en fb {' '.join(counts)} vdd 0 fdcc",
             f"xtdc fb ckl sel ref {' '.join(q_nodes)} vdd 0 tdc",
             "xprescaler ckl prescale_en div8 prescaled vdd 0 prescaler",
             "xoutbuf cko out_en clkout vdd 0 outbuf", SPINE,
             "* the logic's inputs load the counts and the prescaler",
             *[f"xload_{node} 0 vdd {node} {node}_bar INVx1_ASAP7_75t_L" for node in counts + ["prescaled"]],
             cosim_lines(vdd, q_nodes, fine_nodes),
             f".tran 1p {stop:.6e} 0 2p uic"]
    return "\n".join(lines) + "\n"


def dco_lines(setup, dco, band_nodes, fine_nodes):
    if dco == "transistor":
        return f"xdco en {' '.join(band_nodes)} {' '.join(fine_nodes)} ckl cko vdd 0 dco"
    # behavioural oscillator fitted at the corner, from the cosimulation, buffered as the DCO's taps
    return "\n".join([*fine_loads(),
                      "xckl1 0 vdd a_ck_model ckl_bar INVx1_ASAP7_75t_L", "xckl2 0 vdd ckl_bar ckl INVx2_ASAP7_75t_L",
                      "xcko1 0 vdd a_ck_model cko_bar INVx1_ASAP7_75t_L", "xcko2 0 vdd cko_bar cko INVx2_ASAP7_75t_L"])


def corner_setup(folder):
    """Presets from the block benches at this corner: BAND and FINE for 5 GHz, K_dco, the FDCC trim and t_inv."""
    import dco
    import fdcc
    import tdc

    corner = ngrun.corner_name()
    header, netlist = ngrun.corner_files(corner, folder)
    for block in ("dco", "fdcc", "tdc"):
        (folder / block).mkdir(parents=True, exist_ok=True)
    setup = {"corner": corner, "vdd": ngrun.corner_vdd(), "header": header, "netlist": netlist,
             "kit": ngrun.kit_cells(KIT, folder)}
    band, fine, f_preset, kdco = dco.preset(header, netlist, folder / "dco", F_TARGET)
    setup.update(band=band, fine=int(fine), f_preset=f_preset, kdco=abs(kdco))
    trim = fdcc.trim(header, netlist, folder / "fdcc", F_TARGET, I_SPLIT, K_SPLIT)
    setup.update(ichg=trim["ichg"], idis=trim["idis"])
    setup["t_inv"] = tdc.tinv(header, netlist, folder / "tdc")
    setup["gain"] = gain_code(setup["t_inv"], F_TARGET, setup["kdco"])
    setup["half_period"] = min(63, int(0.5 / F_TARGET / setup["t_inv"]))
    return setup


def edge_times(result, node, vdd, edge="rise"):
    return measure.crossings(result.data["time"], result.data[node], 0.5 * vdd, edge)


def align_settling(setup, folder):
    """Two short runs place the first REF sample on the set point: FB and REF times at the TDC pins and the code."""
    vdd, t_inv = setup["vdd"], setup["t_inv"]
    fb_first = 1e-9
    ref_first = fb_first + (SET_POINT + 0.5) * t_inv
    for attempt in range(8):
        run_folder = folder / f"settle_align{attempt}"
        compile_core(run_folder, setup)
        stop = ref_first + 1.2 * T_REF
        deck = settling_deck(setup, run_folder, "transistor", ref_first, stop, cycles=3)
        result = ngrun.run(deck, run_folder, stop, vectors=["v(ref)", "v(fb)", "v(ref_source)"])
        fb_pin = edge_times(result, "v(fb)", vdd)[0]
        ref_pin = edge_times(result, "v(ref)", vdd)[0]
        setup["ref_delay"] = ref_pin - edge_times(result, "v(ref_source)", vdd)[0]
        record = [r for r in read_log(run_folder) if r["time"] > ref_pin + 0.5 * T_REF and r["q"] is not None][0]
        position = measure.thermometer(record["q"])
        if 0 < position < 48:
            setup["latency"] = (ref_pin - fb_pin) - (position + 0.5) * t_inv
            if position == SET_POINT:
                return ref_first
            ref_first += (SET_POINT - position) * t_inv
        else:
            ref_first += (SET_POINT if position == 0 else -SET_POINT) * t_inv
    raise BenchError(f"the first REF sample could not be placed on the set point (last code {position})")


def settling(setup, folder):
    ref_first = align_settling(setup, folder)
    run_folder = folder / "settle"
    compile_core(run_folder, setup)
    stop = ref_first + (CYCLES + 1.6) * T_REF
    result = ngrun.run(settling_deck(setup, run_folder, "transistor", ref_first, stop), run_folder, stop)
    records = read_log(run_folder)
    # The behavioural divider divides by exactly N, so the count check belongs to the transistor run
    locked, lock_cycle, last_error, cycles = loop_figures(records, ref_first + 0.5 * T_REF, [N])
    return {"locked": locked, "lock_cycle": lock_cycle, "last_error": last_error, "cycles": cycles,
            "cpu_s": result.cpu_s, "ms_per_step": result.ms_per_step, "steps": result.steps, "ref_first": ref_first}


def transistor_loop(setup, folder, cycles=TRANSISTOR_CYCLES, dco="transistor", name="transistor"):
    """REF cycles on transistors started on the set point, with the phase step at cycle 3."""
    vdd, t_inv = setup["vdd"], setup["t_inv"]
    release = 0.3e-9
    probe_folder = folder / f"{name}_probe"
    # the cosimulated oscillator runs only when it stands in for the DCO
    model_start = 0.1e-9 if dco == "behavioural" else 1.0
    compile_core(probe_folder, setup, fb_first=model_start)
    probe_stop = release + (I_SPLIT + 3) / setup["f_preset"]
    probe = ngrun.run(transistor_deck(setup, probe_folder, None, probe_stop, 0, release, dco), probe_folder, probe_stop,
                      vectors=["v(fb)"])
    fb_first = edge_times(probe, "v(fb)", vdd)[0]
    ref_pin = fb_first + setup["latency"] + (SET_POINT + 0.5) * t_inv
    while ref_pin - setup["ref_delay"] < 0.5e-9:
        ref_pin += N / setup["f_preset"]
    ref_first = ref_pin - setup["ref_delay"]

    run_folder = folder / name
    compile_core(run_folder, setup, fb_first=model_start)
    stop = ref_first + (cycles + 1.6) * T_REF
    result = ngrun.run(transistor_deck(setup, run_folder, ref_first, stop, cycles, release, dco), run_folder, stop,
                       vectors=["v(ckl)", "v(fb)", "i(vdd)"])
    clock = edge_times(result, "v(ckl)", vdd)
    feedback = edge_times(result, "v(fb)", vdd)
    counts = measure.cycles_between(clock, feedback)
    records = [r for r in read_log(run_folder) if r["time"] > ref_first + 0.5 * T_REF]
    errors = [measure.thermometer(r["q"]) - SET_POINT for r in records]
    step_error = errors[STEP_CYCLE - 1]
    fine_after = records[STEP_CYCLE - 1]["fine"]
    right_sign = step_error != 0 and (fine_after - setup["fine"]) * step_error > 0 and abs(errors[-1]) < abs(step_error)
    window = (ref_first + STEP_CYCLE * T_REF, ref_first + cycles * T_REF)
    power = measure.average_power(result.data["time"], -result.data["i(vdd)"], vdd, *window)
    outcome = {"counts": counts, "errors": errors, "right_sign": right_sign, "power_w": power,
               "fine": [r["fine"] for r in records], "cpu_s": result.cpu_s + probe.cpu_s, "steps": result.steps,
               "ms_per_step": result.ms_per_step, "stop": stop}
    if cycles >= CYCLES:
        decision = loop_figures(read_log(run_folder), ref_first + 0.5 * T_REF, counts)
        outcome["locked"], outcome["lock_cycle"], outcome["last_error"] = decision[:3]
    return outcome


def swaps(setup, folder):
    """The loop closed on behavioural blocks, then with the TDC, the FDCC and the DCO swapped to transistors in turn."""
    rows = []
    ref_first = align_settling(setup, folder)
    run_folder = folder / "swap_model"
    compile_core(run_folder, setup, behavioural_tdc=1)
    stop = ref_first + (CYCLES + 1.6) * T_REF
    result = ngrun.run(settling_deck(setup, run_folder, "model", ref_first, stop), run_folder, stop)
    locked, cycle, last, _ = loop_figures(read_log(run_folder), ref_first + 0.5 * T_REF, [N])
    rows.append(("behavioural DCO, divider and TDC", locked, cycle, last, result.cpu_s))
    settle = settling(setup, folder)
    rows.append(("TDC on transistors", settle["locked"], settle["lock_cycle"], settle["last_error"], settle["cpu_s"]))
    for dco, label in (("behavioural", "TDC and FDCC on transistors"), ("transistor", "every block on transistors")):
        run = transistor_loop(setup, folder, CYCLES, dco, f"swap_{dco}")
        rows.append((label, run["locked"], run["lock_cycle"], run["last_error"], run["cpu_s"]))
    for label, locked, cycle, last, cpu in rows:
        print(f"# swap: {label}: locked {locked}, lock cycle {cycle}, last error {last} codes, {cpu:.0f} CPU s")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--swaps", action="store_true", help="run the block-swap sequence instead")
    arguments = parser.parse_args()
    folder = ngrun.work_folder("loop")
    setup = corner_setup(folder)
    if arguments.swaps:
        swaps(setup, folder)
        return
    print(f"# presets at {setup['corner']} (schematic, block benches): band {setup['band']}, FINE {setup['fine']}, "
          f"{setup['f_preset'] / 1e9:.4f} GHz, K_dco {setup['kdco'] / 1e6:.3f} MHz/code, ICHG {setup['ichg']}, "
          f"IDIS {setup['idis']}, t_inv {setup['t_inv'] * 1e12:.2f} ps, G {setup['gain'] / 256:.3f}")

    settle = settling(setup, folder)
    trans = transistor_loop(setup, folder)
    counted = all(count == N for count in trans["counts"])
    locked = int(settle["locked"] and counted and trans["right_sign"])

    print("# settling run: behavioural DCO and divider fitted at this corner, TDC transistors, RTL loop filter")
    print(f"# transistor run: every block as transistors, {TRANSISTOR_CYCLES} REF cycles from the set point, "
          f"step of {STEP_UI} T_dco at cycle {STEP_CYCLE}")
    print(f"# transistor run FB periods (DCO cycles): {' '.join(map(str, trans['counts']))}")
    print(f"# transistor run TDC errors: {' '.join(map(str, trans['errors']))}; FINE: {' '.join(map(str, trans['fine']))}")
    print(f"locked = {locked}")
    print(f"settle_locked = {settle['locked']}")
    print(f"lock_cycle = {settle['lock_cycle'] or 0}")
    print(f"last_error_codes = {settle['last_error']}")
    print(f"last_error_ps = {settle['last_error'] * setup['t_inv'] * 1e12:.2f}")
    print(f"count_errors = {sum(count != N for count in trans['counts'])}")
    print(f"first_period_cycles = {trans['counts'][0]}")
    print(f"correction_sign_ok = {int(trans['right_sign'])}")
    print(f"power_mw = {trans['power_w'] * 1e3:.3f}")
    print(f"settle_cpu_s = {settle['cpu_s']:.1f}")
    print(f"settle_ms_per_step = {settle['ms_per_step']:.3f}")
    print(f"transistor_cpu_s = {trans['cpu_s']:.1f}")
    print(f"transistor_ms_per_step = {trans['ms_per_step']:.3f}")
    full = trans["ms_per_step"] * trans["steps"] / TRANSISTOR_CYCLES * CYCLES / 6e4
    print(f"full_deck_cpu_min = {full:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngrun.SimulationError, measure.MeasureError) as problem:
        print(f"loop bench stopped: {problem}", file=sys.stderr)
        sys.exit(1)
