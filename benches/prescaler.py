"""Prescaler bench: counts over the DCO range, output while disabled, top input frequency and power."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

KIT = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L"]

RAMP = 50e-12
DCO_ON = 100e-12
ENABLE_AT = 0.3e-9
SETTLE_PERIODS = 2
COUNTED_PERIODS = 7
# Pulse runs step at 50 steps a CK cycle and at most 2 ps, where the TSPC stages switch in a few ps.
MAX_STEP = 2e-12
# DCO runs take 80 steps a cycle at the top frequency that sizes them, and at most the DCO bench's cap.
STEPS_PER_CYCLE = 80

# Ends of the range that the band search and the FLL drive the prescaler over: band, FINE and the
# frequencies that size the first run (its length from the lower, its step from the upper).
ENDS = {"low": (0, dco.FINE_TOP, 1.8e9, 3.5e9), "top": (dco.BANDS - 1, 0, 5.5e9, 10.0e9)}
# Band 0, FINE 511 runs at about 2.5, 1.9 and 3.1 GHz at tt, ss and ff, so the low end's run is sized
# for the corner's own floor rather than the slowest corner's. Below it the run is made again.
LOW_END_FLOOR = {"tt": 2.3e9, "ss": 1.8e9, "ff": 2.2e9}

POWER_CLOCK = 5.0e9
SEARCH_CEILING = 100e9
SEARCH_FLOOR = 1e9
BISECTIONS = 3

IDLE_NODES = ["v(q4)", "v(xdut4.gck)", "v(xdut4.q1)", "v(xdut4.q2)", "v(xdut4.q3)"]


def deck(title, header, netlist, kit, clock, ratios, enable, stop, step):
    enable_level = "{vdd}" if enable else "0"
    dividers = []
    for ratio in ratios:
        tie = "TIEHIx1_ASAP7_75t_L" if ratio == 8 else "TIELOx1_ASAP7_75t_L"
        dividers += [f"Xdiv{ratio} 0 vbench div{ratio} {tie}",
                     f"Xdut{ratio} ck en div{ratio} q{ratio} vdut 0 prescaler",
                     f"Xload{ratio} 0 vbench q{ratio} load{ratio} INVx2_ASAP7_75t_L",
                     f"Cw_q{ratio} q{ratio} 0 {{cw}}"]
    dividers = "\n".join(dividers)
    return f"""{title}
.include {header}
.include {netlist}
.include {kit}

* The deck starts from rest with the supplies ramped up, because an operating point need not exist
* over the temperature range.
Vdut vdut 0 PWL(0 0 {RAMP} {{vdd}})
Vbench vbench 0 PWL(0 0 {RAMP} {{vdd}})

{clock}

* enable through kit inverters
Ven enp 0 PWL(0 0 {ENABLE_AT} 0 {ENABLE_AT + 20e-12} {enable_level})
Xen1 0 vbench enp en1 INVx2_ASAP7_75t_L
Xen2 0 vbench en1 en INVx4_ASAP7_75t_L

* one prescaler for each ratio, a kit INVx2 standing in for the counter clock input
{dividers}

Cw_ck ck 0 {{cw}}
Cw_en en 0 {{cw}}

.option method=trap klu
.tran {step / 2:.4g} {stop:.6e} 0 {step:.4g} uic
"""


def pulse_clock(f_ck):
    period = 1.0 / f_ck
    edge = min(10e-12, 0.1 * period)
    return f"""* clock through kit inverters
Vck ckp 0 PULSE(0 {{vdd}} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.6e} {period:.6e})
Xck1 0 vbench ckp ck1 INVx2_ASAP7_75t_L
Xck2 0 vbench ck1 ck INVx4_ASAP7_75t_L"""


def dco_clock(band, fine):
    band_bits = " ".join("hi" if band >> bit & 1 else "lo" for bit in reversed(range(5)))
    fine_bits = " ".join("hi" if fine >> bit & 1 else "lo" for bit in reversed(range(9)))
    loads = []
    for name, node in [("fdcc", "ck"), ("tdc", "ck"), ("outbuf", "cko")]:
        loads += [f"N{name}_p {name}_in {node} vbench vbench pmos_lvt nfin=4 l=21n",
                  f"N{name}_n {name}_in {node} 0 0 nmos_lvt nfin=4 l=21n",
                  f"C{name} {name}_in 0 1f"]
    loads = "\n".join(loads)
    return f"""* DCO at band {band}, FINE {fine}, started once the supplies are up
Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L
Xlo 0 vbench lo TIELOx1_ASAP7_75t_L
Vdco_en dco_en_b 0 PWL(0 0 {RAMP} {{vdd}} {DCO_ON} {{vdd}} {DCO_ON + 10e-12} 0)
Xdco_en 0 vbench dco_en_b dco_en INVx1_ASAP7_75t_L
Xdco dco_en {band_bits} {fine_bits} ck cko vbench 0 dco

* 4-fin inverters driving 1 fF stand in for the FDCC and TDC inputs on CKL and the output buffer on CKO
{loads}
Cw_cko cko 0 {{cw}}"""


def trace(result, name):
    if name not in result.data:
        raise ngrun.SimulationError(f"the run wrote no {name}")
    return result.data[name]


def count_errors(t, ck, q, vdd, ratio, start):
    """Q periods after the settling ones that are not ratio CK cycles long, a missing period counting as one."""
    ck_edges = measure.crossings(t, ck, vdd / 2, "rise", start)
    if len(ck_edges) < (SETTLE_PERIODS + COUNTED_PERIODS + 2) * ratio:
        raise ngrun.SimulationError(f"{len(ck_edges)} CK cycles after {start:.3g} s are too few to count "
                                    f"{COUNTED_PERIODS} periods of {ratio}")
    marks = measure.crossings(t, q, vdd / 2, "rise", start)[SETTLE_PERIODS:]
    counts = measure.cycles_between(ck_edges, marks)[:COUNTED_PERIODS] if len(marks) > 1 else []
    wrong = sum(int(count) != ratio for count in counts)
    return wrong + COUNTED_PERIODS - len(counts)


def clock_frequency(t, ck, vdd, start, skip=4):
    """Mean frequency of CK over whole cycles, from the skip-th rising edge after start."""
    edges = measure.crossings(t, ck, vdd / 2, "rise", start)
    if len(edges) <= skip:
        raise ngrun.SimulationError(f"CK has {len(edges)} rising edges after {start:.3g} s")
    return measure.frequency(t, ck, vdd / 2, edges[skip])


def toggles(t, traces, vdd, start):
    """Rising and falling crossings of mid-supply after start, over all traces."""
    return sum(len(measure.crossings(t, v, vdd / 2, edge, start)) for v in traces for edge in ("rise", "fall"))


def margin_pct(f_max, f_top):
    if f_top <= 0 or f_max < 0:
        raise measure.MeasureError(f"frequencies {f_max} and {f_top} Hz cannot give a margin")
    return 100 * (f_max / f_top - 1)


def search_top(works, start):
    """Highest frequency at which works() holds, doubling or halving from start, then bisecting."""
    good, bad, f = None, None, start
    while good is None or bad is None:
        if not SEARCH_FLOOR <= f <= SEARCH_CEILING:
            return good or 0.0
        if works(f):
            good, f = f, 2 * f
        else:
            bad, f = f, f / 2
    for _ in range(BISECTIONS):
        middle = (good + bad) / 2
        if works(middle):
            good = middle
        else:
            bad = middle
    return good


class Bench:
    def __init__(self):
        self.corner = ngrun.corner_name()
        self.folder = ngrun.work_folder("presc")
        self.header, self.netlist = ngrun.corner_files(self.corner, self.folder)
        self.vdd = ngrun.corner_vdd()
        self.runs = {}

    def _run(self, name, clock, ratios, enable, stop, step, vectors):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        kit = ngrun.kit_cells(KIT, folder)
        netlist = dco.nominal_netlist(self.netlist, folder)
        text = deck(f"prescaler bench, {name}", self.header, netlist, kit, clock, ratios, enable, stop, step)
        result = ngrun.run(text, folder, stop, vectors)
        self.runs[name] = result
        return result

    def pulse_run(self, name, f_ck, ratio, enable=True):
        stop = ENABLE_AT + ((SETTLE_PERIODS + COUNTED_PERIODS + 2) * ratio + 2) / f_ck
        step = min(MAX_STEP, 1 / (50 * f_ck))
        vectors = ["v(ck)", f"v(q{ratio})", "i(vdut)"] + (IDLE_NODES if ratio == 4 else [])
        return self._run(name, pulse_clock(f_ck), [ratio], enable, stop, step, vectors)

    def pulse_errors(self, name, f_ck, ratio):
        result = self.pulse_run(name, f_ck, ratio)
        return count_errors(result.data["time"], trace(result, "v(ck)"), trace(result, f"v(q{ratio})"), self.vdd,
                            ratio, ENABLE_AT)

    def dco_errors(self, end):
        """Miscounted Q periods at each ratio with the DCO at one end of its range, and the DCO frequency."""
        band, fine, f_low, f_high = ENDS[end]
        if end == "low":
            f_low = LOW_END_FLOOR.get(self.corner, f_low)

        # a second run when the DCO fell outside the frequencies that sized the first
        for _ in range(2):
            stop = ENABLE_AT + ((SETTLE_PERIODS + COUNTED_PERIODS + 2) * 8 + 2) / f_low
            step = min(dco.MAX_STEP, 1 / (STEPS_PER_CYCLE * f_high))
            result = self._run(end, dco_clock(band, fine), [4, 8], True, stop, step, ["v(ck)", "v(q4)", "v(q8)"])
            t, ck = result.data["time"], trace(result, "v(ck)")
            f_ck = clock_frequency(t, ck, self.vdd, ENABLE_AT)
            if f_low <= f_ck <= f_high:
                break
            f_low, f_high = 0.9 * f_ck, 1.1 * f_ck
        else:
            raise ngrun.SimulationError(f"the DCO at band {band}, FINE {fine} ran at {f_ck / 1e9:.3f} GHz in both runs")
        errors = {ratio: count_errors(t, ck, trace(result, f"v(q{ratio})"), self.vdd, ratio, ENABLE_AT) for ratio in (4, 8)}
        return errors, f_ck

    def idle_toggles(self, f_ck):
        result = self.pulse_run("idle", f_ck, 4, enable=False)
        t = result.data["time"]
        if toggles(t, [trace(result, "v(ck)")], self.vdd, ENABLE_AT) < 40:
            raise ngrun.SimulationError("the clock did not run in the idle case")
        return toggles(t, [trace(result, node) for node in IDLE_NODES], self.vdd, ENABLE_AT)

    def power_uw(self):
        result = self.pulse_run("power", POWER_CLOCK, 4)
        t = result.data["time"]
        q = measure.crossings(t, trace(result, "v(q4)"), self.vdd / 2, "rise", ENABLE_AT + SETTLE_PERIODS * 4 / POWER_CLOCK)
        if len(q) < 4:
            raise ngrun.SimulationError("too few Q periods for the power window")
        return 1e6 * measure.average_power(t, -trace(result, "i(vdut)"), self.vdd, q[0], q[-1])


def main():
    bench = Bench()

    # counts with the DCO at both ends
    errors, f_dco = {}, {}
    for end in ENDS:
        errors[end], f_dco[end] = bench.dco_errors(end)

    # top input frequency against the top band
    f_max = search_top(lambda f: bench.pulse_errors(f"fmax_{f / 1e9:.2f}", f, 8) == 0, 2 * f_dco["top"])

    figures = {
        "div4_errors": sum(errors[end][4] for end in ENDS),
        "div8_errors": sum(errors[end][8] for end in ENDS),
        "idle_toggles": bench.idle_toggles(f_dco["top"]),
        "dco_low_ghz": f_dco["low"] / 1e9,
        "dco_top_ghz": f_dco["top"] / 1e9,
        "f_max_ghz": f_max / 1e9,
        "fmax_margin_pct": margin_pct(f_max, f_dco["top"]),
        "power_uw": bench.power_uw(),
        "cpu_s": sum(run.cpu_s for run in bench.runs.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    print(f"# schematic at {bench.corner}, prescaler bench, runs in {bench.folder}")
    for end in ENDS:
        print(f"# {end} end: DCO at {f_dco[end] / 1e9:.4f} GHz, errors {errors[end][4]} at 4 and {errors[end][8]} at 8")
    for name, run in bench.runs.items():
        print(f"# {name}: {run.cpu_s:.1f} s CPU, {run.steps} steps")


if __name__ == "__main__":
    ngrun.log_cpu()
    main()
