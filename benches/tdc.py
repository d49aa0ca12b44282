"""TDC bench: stage delay, transfer and DCO snapshot of the inverter-chain TDC."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402

STAGES = 48
KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L"]

# REF runs at 625 MHz here to save run time. High and low phases of 0.8 ns still hold the
# sampling window (0.68 ns at ss) and let the window delay line recover.
REF_PERIOD = 1.6e-9

# Each Q carries the input of a kit INVx1 (0.64 fF) in place of the logic.
Q_LOAD = 0.64e-15

# Every step is taken at this ceiling, which sets the accuracy: against 0.5 ps, 1 ps makes t_inv
# 0.1 % long and 3 ps makes it 1.3 % long.
MAX_STEP = 1e-12

# A seed's sweep only counts bubbles, so it steps at 2 ps to keep the bench's CPU in bounds.
# The coarser step lengthens every stage alike, so it moves no latch against its neighbour.
SEED_MAX_STEP = 2e-12

# The sweep steps 2 / (1 - 1/24) stage delays. Each code edge of one parity then lands 1/24 of
# a step further along than the last, so the 24 edges of a parity pin its sampling instant
# to 1/24 of a step (0.09 of a stage).
SWEEP_STEP = 2 / (1 - 1 / 24)

# Mismatch: every FinFET instance in the TDC gets a threshold offset of sigma 20 mV
# (ngrun.MISMATCH_SIGMA), drawn afresh for each instance from the run's seed.
SUBCIRCUITS = ["tdc", "tdc_inv", "tdc_latch"]
RUNS = ["nominal"] + list(ngrun.SEEDS)


class BenchError(RuntimeError):
    pass


def prepare(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return ngrun.corner_vdd(), ngrun.kit_cells(KIT, folder)


def clock(name, node, delay, width, period):
    """A PULSE source buffered by INVx2 and INVx4, as the kit logic drives a pin."""
    return (f"V{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.6e} 10p 10p {width:.6e} {period:.6e})\n"
            f"X{name}1 0 VDD {name}_src {name}_mid INVx2_ASAP7_75t_L\n"
            f"X{name}2 0 VDD {name}_mid {node} INVx4_ASAP7_75t_L\n")


def tie(node, level):
    cell = "TIEHIx1_ASAP7_75t_L" if level else "TIELOx1_ASAP7_75t_L"
    return f"Xtie_{node} 0 VDD {node} {cell}\n"


def deck(title, header, netlist, kit, sources, stop, max_step=MAX_STEP):
    pins = " ".join(f"q{k}" for k in range(STAGES - 1, -1, -1))
    loads = "".join(f"Cq{k} q{k} 0 {Q_LOAD:.3e}\n" for k in range(STAGES))
    # The operating point of the chain fails to converge at -40 C, so every deck starts
    # from zero with the supply ramped up.
    return (f"* {title}\n.include {header}\n.include {netlist}\n.include {kit}\n"
            "Vdd VDD 0 PWL(0 0 50p {vdd})\n"
            f"{sources}"
            f"Xtdc fb ckl sel ref {pins} VDD 0 tdc\n{loads}"
            f".option method=trap klu\n.tran 0.5p {stop:.6e} 0 {max_step:.3e} uic\n")


def edges(data, node, edge, vdd, start=0.0):
    return measure.crossings(data["time"], data[f"v({node})"], vdd / 2, edge, start)


def words_at(data, times, vdd):
    """One word per time, Q0 first."""
    t = data["time"]
    return [measure.logic_levels([numpy.interp(when, t, data[f"v(q{k})"]) for k in range(STAGES)], vdd)
            for when in times]


def sampled_words(data, vdd, first, count):
    """Words read on REF falling edges, each checked against the word just before the next rising edge."""
    rises = edges(data, "ref", "rise", vdd, first - 0.2 * REF_PERIOD)
    falls = edges(data, "ref", "fall", vdd, first - 0.2 * REF_PERIOD)
    if len(rises) < count + 1 or len(falls) < count:
        raise BenchError(f"REF made {len(rises)} rising edges, {count + 1} needed")
    rises, falls = rises[:count + 1], falls[:count]
    if numpy.any(falls <= rises[:-1]) or numpy.any(falls >= rises[1:]):
        raise BenchError("REF edges are out of order")
    read = words_at(data, falls + 20e-12, vdd)
    held = words_at(data, rises[1:] - 20e-12, vdd)
    for index, (word, later) in enumerate(zip(read, held)):
        if word != later:
            raise BenchError(f"Q changed between the REF falling edge and the next rising edge in sample {index}")
    return rises[:-1], read


def transit(header, netlist, folder):
    """Tap crossing times after one FB rising edge, and the close of the window after the REF edge.

    FB rises just after REF, so the edge runs the whole chain while the latches track,
    as it does when it is sampled. The window must outlast it, and the word must be full.
    """
    vdd, kit = prepare(folder)
    first = 1.0e-9
    sources = (clock("ref", "ref", first, 2e-9, 4e-9) + clock("fb", "fb", first + 20e-12, 2e-9, 4e-9)
               + tie("ckl", 0) + tie("sel", 0))
    stop = first + 1.2e-9
    taps = [f"xtdc.tap{k}" for k in range(STAGES)]
    vectors = (["v(ref)", "v(fb)", "v(xtdc.mux)", "v(xtdc.track)"] + [f"v({tap})" for tap in taps]
               + [f"v(q{k})" for k in range(STAGES)])
    result = ngrun.run(deck("TDC transit of one FB edge", header, netlist, kit, sources, stop), folder, stop, vectors)
    data = result.data
    fb = edges(data, "fb", "rise", vdd, 0.5e-9)
    if len(fb) != 1:
        raise BenchError(f"expected one FB rising edge, found {len(fb)}")
    mux = edges(data, "xtdc.mux", "rise", vdd, fb[0])
    if len(mux) == 0:
        raise BenchError("the FB edge never left the input select")
    times = []
    for k, tap in enumerate(taps):
        found = edges(data, tap, "fall" if k % 2 == 0 else "rise", vdd, fb[0])
        if len(found) == 0:
            raise BenchError(f"the FB edge never reached stage {k}")
        times.append(found[0] - fb[0])
    close = edges(data, "xtdc.track", "fall", vdd, fb[0])
    if len(close) == 0:
        raise BenchError("the sampling window never closed")
    word = words_at(data, [close[0] + 0.2e-9], vdd)[0]
    if sum(word) != STAGES:
        raise BenchError(f"the window closed before the edge left the chain ({sum(word)} of {STAGES} stages)")
    ref = edges(data, "ref", "rise", vdd, 0.5e-9)[0]
    return {"taps": numpy.array(times), "mux": mux[0] - fb[0], "close": close[0] - ref, "result": result}


def tinv(header, netlist, folder):
    """Mean stage delay for a rising FB edge, in seconds."""
    taps = transit(header, netlist, folder)["taps"]
    return (taps[-1] - taps[0]) / (STAGES - 1)


def codes(header, netlist, folder, offsets, max_step=MAX_STEP):
    """Count and word for FB rising edges at each offset before the REF rising edge, all in one run.

    FB runs at the REF period less the offset step. The offsets returned are measured
    between the pins and must lie within half a REF period.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    if len(offsets) < 2:
        raise BenchError("two or more offsets are needed")
    step = offsets[1] - offsets[0]
    if step == 0 or numpy.any(numpy.abs(numpy.diff(offsets) - step) > 1e-15):
        raise BenchError("offsets must move in even steps, since FB runs at a period of its own")
    vdd, kit = prepare(folder)
    first = 0.7e-9 + max(offsets.max(), 0.0)
    sources = (clock("ref", "ref", first, REF_PERIOD / 2, REF_PERIOD)
               + clock("fb", "fb", first - offsets[0], REF_PERIOD / 2, REF_PERIOD - step)
               + tie("ckl", 0) + tie("sel", 0))
    stop = first + len(offsets) * REF_PERIOD + 0.1e-9
    vectors = ["v(ref)", "v(fb)"] + [f"v(q{k})" for k in range(STAGES)]
    result = ngrun.run(deck("TDC transfer sweep", header, netlist, kit, sources, stop, max_step), folder, stop, vectors)
    rises, words = sampled_words(result.data, vdd, first, len(offsets))
    fb = edges(result.data, "fb", "rise", vdd)
    measured = []
    for when in rises:
        near = fb[(fb > when - REF_PERIOD / 2) & (fb <= when + REF_PERIOD / 2)]
        if len(near) != 1:
            raise BenchError(f"{len(near)} FB edges within half a REF period of a sample, 1 expected")
        measured.append(when - near[0])
    counts = numpy.array([measure.thermometer(word) for word in words])
    return {"offsets": numpy.array(measured), "counts": counts, "words": words, "result": result}


def snapshot(header, netlist, folder, f_ckl, samples=6):
    """With SEL high, the lengths of the whole high and low runs in each word, in stages."""
    vdd, kit = prepare(folder)
    first = 0.6e-9
    period = 1 / f_ckl
    sources = (clock("ref", "ref", first, REF_PERIOD / 2, REF_PERIOD)
               + clock("ckl", "ckl", 0.3e-9, period / 2 - 10e-12, period) + tie("fb", 0) + tie("sel", 1))
    stop = first + samples * REF_PERIOD + 0.1e-9
    vectors = ["v(ref)"] + [f"v(q{k})" for k in range(STAGES)]
    result = ngrun.run(deck("TDC snapshot of the DCO clock", header, netlist, kit, sources, stop), folder, stop, vectors)
    words = sampled_words(result.data, vdd, first, samples)[1]
    high, low = [], []
    for word in words:
        for value, length in run_lengths(word)[1:-1]:
            (high if value else low).append(length)
    return {"high": high, "low": low, "words": words, "result": result}


def run_lengths(word):
    runs = []
    for bit in word:
        if runs and runs[-1][0] == bit:
            runs[-1][1] += 1
        else:
            runs.append([bit, 1])
    return [tuple(run) for run in runs]


def is_thermometer(word):
    return list(word) == sorted(word, reverse=True)


def code_edges(offsets, words):
    """For each stage, the offsets just below and at its single 0 to 1 step, or None."""
    order = numpy.argsort(offsets)
    offsets = numpy.asarray(offsets)[order]
    brackets = []
    for k in range(STAGES):
        bits = numpy.array([words[index][k] for index in order])
        steps = numpy.nonzero(numpy.diff(bits) != 0)[0]
        if len(steps) == 1 and bits[0] == 0 and bits[-1] == 1:
            brackets.append((offsets[steps[0]], offsets[steps[0] + 1]))
        else:
            brackets.append(None)
    return brackets


def sampling_instants(taps, brackets, margin):
    """Sampling instants of the even and the odd stages after the REF edge, each as (low, high).

    Stage k reads 1 once the offset reaches taps[k] - instant. Every bracket bounds the
    instant of its parity, and the intersection is kept.
    """
    instants = []
    for parity in (0, 1):
        low, high = -numpy.inf, numpy.inf
        for k in range(parity, STAGES, 2):
            if brackets[k] is None:
                continue
            below, above = brackets[k]
            low = max(low, taps[k] - above - margin)
            high = min(high, taps[k] - below + margin)
        if not numpy.isfinite(low) or not numpy.isfinite(high):
            raise BenchError(f"the sweep found no clean code edge on the {('even', 'odd')[parity]} stages")
        if low > high:
            raise BenchError(f"the {('even', 'odd')[parity]} code edges do not line up with the tap crossing times")
        instants.append((low, high))
    return instants


def transfer(taps, instants):
    """Code edges, stage delay, latency and DNL from tap times and the two sampling instants."""
    middle = [0.5 * (low + high) for low, high in instants]
    edges_at = numpy.array([taps[k] - middle[k % 2] for k in range(STAGES)])
    t_inv = (edges_at[-1] - edges_at[0]) / (STAGES - 1)
    latency = numpy.mean(edges_at - t_inv * numpy.arange(1, STAGES + 1))
    dnl = numpy.diff(edges_at) / t_inv - 1
    spread = max(high - low for low, high in instants) / t_inv
    return {"edges": edges_at, "t_inv": t_inv, "latency": latency, "dnl": dnl, "resolution": spread}


def stage_delays(start, taps):
    """Delay of each of the 48 stages, from the crossing that feeds it to its own tap crossing."""
    times = numpy.concatenate([[float(start)], numpy.asarray(taps, dtype=float)])
    if len(times) != STAGES + 1:
        raise BenchError(f"{len(times) - 1} tap crossings, {STAGES} expected")
    if not numpy.all(numpy.isfinite(times)):
        raise BenchError("a tap crossing time is not a number")
    return numpy.diff(times)


def count_error(offsets, counts, taps):
    """Largest miss, in stages, between the counts and those the tap times give at one sampling instant."""
    offsets = numpy.asarray(offsets, dtype=float)
    counts = numpy.asarray(counts)
    taps = numpy.asarray(taps, dtype=float)
    inside = (counts > 0) & (counts < len(taps))
    if not numpy.any(inside):
        raise BenchError("no count inside the chain to hold against the tap times")
    middle = 0.5 * (taps[counts[inside] - 1] + taps[counts[inside]])
    instant = numpy.median(middle - offsets[inside])
    expected = numpy.searchsorted(taps, offsets + instant, side="right")
    return int(numpy.max(numpy.abs(counts - expected)))


def stage_spread(delays):
    """Largest, smallest and mean stage delay over every run, in seconds and in each run's own mean."""
    missing = [name for name in RUNS if name not in delays]
    if missing:
        raise BenchError(f"no stage delays for {', '.join(missing)}")
    runs = {name: numpy.asarray(delays[name], dtype=float) for name in RUNS}
    for name, values in runs.items():
        if values.shape != (STAGES,) or not numpy.all(numpy.isfinite(values)):
            raise BenchError(f"the stage delays of {name} are not {STAGES} numbers")
    every = numpy.concatenate(list(runs.values()))
    return {"max": float(every.max()), "min": float(every.min()), "mean": float(every.mean()),
            "max_lsb": max(float(values.max() / values.mean()) for values in runs.values()),
            "min_lsb": min(float(values.min() / values.mean()) for values in runs.values())}


def run_files(name, header, netlist, folder):
    """Header and netlist for one run: the corner's own for nominal, else a seed with mismatch on the TDC."""
    if name == "nominal":
        return header, netlist
    if name not in ngrun.SEEDS:
        raise BenchError(f"no seed named {name}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells_mismatch.spice"
    cells.write_text(ngrun.mismatch(Path(netlist).read_text(), SUBCIRCUITS))
    return ngrun.seeded_header(header, ngrun.SEEDS[name], folder), cells


def figures(header, netlist, folder, shape=True):
    """Stage delays and span from the transit run, and bubbles from the transfer sweep.

    With shape, the latency and DNL come from the sweep too, at the finer time step. They rest
    on one sampling instant for each parity, which latches with threshold offsets no longer share.
    """
    folder = Path(folder)
    passage = transit(header, netlist, folder / "transit")
    taps = passage["taps"]
    t_inv = (taps[-1] - taps[0]) / (STAGES - 1)

    # The latches decide 2 to 4 stage delays before the window closes, so the code edges sit
    # that far above taps - close. The sweep starts one stage below and runs seven past.
    start = taps[0] - passage["close"] - t_inv
    stop = taps[-1] - passage["close"] + 7 * t_inv
    count = int(numpy.ceil((stop - start) / (SWEEP_STEP * t_inv))) + 1
    sweep = codes(header, netlist, folder / "sweep", start + SWEEP_STEP * t_inv * numpy.arange(count),
                  MAX_STEP if shape else SEED_MAX_STEP)
    offsets, counts, words = sweep["offsets"], sweep["counts"], sweep["words"]
    if counts[0] != 0 or counts[-1] != STAGES:
        raise BenchError(f"the sweep ran from count {counts[0]} to {counts[-1]}, not from 0 to {STAGES}")
    inside = (counts > 0) & (counts < STAGES)
    if shape:
        slope = numpy.polyfit(offsets[inside], counts[inside], 1)[0]
        if abs(slope * t_inv - 1) > 0.03:
            raise BenchError(f"the count grows {slope * t_inv:.3f} per stage delay of offset, not 1")
    else:
        # Mismatch bends the transfer, so a seed's counts are held to its own tap times instead of a line.
        worst = count_error(offsets, counts, taps)
        if worst > 1:
            raise BenchError(f"a count is {worst} stages off the tap crossing times")
    result = {"t_inv": t_inv, "span": STAGES * t_inv, "delays": stage_delays(passage["mux"], taps),
              "bubbles": sum(1 for word in words if not is_thermometer(word)), "samples": count,
              "cpu_s": passage["result"].cpu_s + sweep["result"].cpu_s}
    if not shape:
        return result

    # Every code edge must fall within its bracket, give or take a fiftieth of a stage.
    instants = sampling_instants(taps, code_edges(offsets, words), 0.02 * t_inv)
    line = transfer(taps, instants)
    return result | {"offset": line["latency"], "max_dnl": float(numpy.max(numpy.abs(line["dnl"]))),
                     "dnl": line["dnl"], "resolution": line["resolution"], "instants": instants}


def one_run(name, header, netlist, folder):
    header, netlist = run_files(name, header, netlist, Path(folder) / name)
    return figures(header, netlist, Path(folder) / name, shape=(name == "nominal"))


def main():
    corner = ngrun.corner_name()
    folder = ngrun.work_folder("tdc")
    header, netlist = ngrun.corner_files(corner, folder)

    # nominal and seeds side by side
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        jobs = {name: pool.submit(one_run, name, header, netlist, folder) for name in RUNS}
        results = {name: job.result() for name, job in jobs.items()}
    nominal = results["nominal"]
    spread = stage_spread({name: result["delays"] for name, result in results.items()})

    print(f"# schematic at {corner}: t_inv and span from the nominal transit run, offset and DNL from its transfer "
          f"sweep of {nominal['samples']} REF samples, resolved to {nominal['resolution']:.2f} LSB")
    print(f"# bubbles and stage delays over nominal and seeds {', '.join(ngrun.SEEDS)} "
          f"(threshold mismatch of sigma {ngrun.MISMATCH_SIGMA * 1e3:g} mV on every TDC FinFET)")
    print(f"t_inv_ps = {nominal['t_inv'] * 1e12:.3f}")
    print(f"offset_ps = {nominal['offset'] * 1e12:.2f}")
    print(f"span_ps = {nominal['span'] * 1e12:.1f}")
    print(f"max_dnl_lsb = {nominal['max_dnl']:.3f}")
    print(f"bubbles = {sum(result['bubbles'] for result in results.values())}")
    for name, result in results.items():
        print(f"bubbles_{name} = {result['bubbles']}")
        print(f"t_inv_ps_{name} = {result['t_inv'] * 1e12:.3f}")
        print(f"stage_delay_max_ps_{name} = {result['delays'].max() * 1e12:.3f}")
        print(f"stage_delay_min_ps_{name} = {result['delays'].min() * 1e12:.3f}")
    print(f"stage_delay_max_ps = {spread['max'] * 1e12:.3f}")
    print(f"stage_delay_min_ps = {spread['min'] * 1e12:.3f}")
    print(f"stage_delay_mean_ps = {spread['mean'] * 1e12:.3f}")
    print(f"stage_delay_max_lsb = {spread['max_lsb']:.3f}")
    print(f"stage_delay_min_lsb = {spread['min_lsb']:.3f}")

    # sampling window noise, an estimate from .noise along its edges and two supply runs
    import noise
    try:
        window = noise.window_noise(header, netlist, folder / "window", workers=len(RUNS))
    except noise.NoiseError as problem:
        raise BenchError(f"window noise: {problem}") from None
    print(f"# window noise at {corner}: estimate from .noise at bias points along the window's edges (worst "
          f"branch {window['branch']}), supply slope {window['supply_slope_ps_per_mv']:+.3f} ps/mV from runs at "
          f"VDD +-{noise.SUPPLY_STEP * 1e3:g} mV, schematic")
    print(f"window_white_ps = {window['window_white_ps']:.4g}")
    print(f"window_flicker_ps = {window['window_flicker_ps']:.4g}")
    print(f"supply_ps_per_mv = {window['supply_ps_per_mv']:.4g}")
    print(f"cpu_s = {sum(result['cpu_s'] for result in results.values()) + window['cpu_s']:.1f}")


if __name__ == "__main__":
    ngrun.log_cpu()
    try:
        main()
    except (BenchError, ngrun.SimulationError, measure.MeasureError) as problem:
        print(f"tdc bench stopped: {problem}", file=sys.stderr)
        sys.exit(1)
