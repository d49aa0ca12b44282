"""FDCC bench: phase counts, trim of the charge and discharge DACs, step counter."""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import dco  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from fdcc_dac import COARSE_CODES, code, code_for, units  # noqa: E402

KIT = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L"]
# RST is held while the DAC's bias settles after power-up: IREF charges about 100 fF of unit gates, and
# the reference settles with a time constant of about 1.3 ns.
BIAS_SETTLE = 10e-9
# Charge and discharge coarse units (IREF / 16 each) that centre i = k = 10 at 5 GHz before the passive
# spread. The DAC's gain falls towards the top of its range, most at ss, so each corner has its own.
GUESS = {"tt": (94, 89), "ss": (111, 93), "ff": (85, 86)}
# A 40 ns sweep reads the trigger within about 2 mV of its static trips.
SWEEP = 40e-9


def supply_ramp(period):
    """Time the FDCC decks' supplies take to rise from zero, a tenth of the CK period."""
    return 0.1 * period


def supply_up(period):
    """Time from which FB is judged, one CK period after the ramp, which is far faster than a real
    supply's, so nodes still settling from it make no FB edge."""
    return supply_ramp(period) + period


def supplies_and_clock(period):
    """Supplies ramped from zero and CK through two kit inverters, the lines every FDCC deck opens with."""
    edge = 0.1 * period
    ramp = supply_ramp(period)
    return f"""* supplies ramp up from zero, the block on its own
* Starting from rest avoids the operating point, which does not converge at -40 C.
Vdut vdut 0 pwl(0 0 {ramp} {{vdd}})
Vbench vbench 0 pwl(0 0 {ramp} {{vdd}})

* clock, reset and codes through kit cells
Vck ckp 0 pulse(0 {{vdd}} {period / 2} {edge} {edge} {period / 2 - edge} {period})
Xck1 0 vbench ckp ck1 INVx2_ASAP7_75t_L
Xck2 0 vbench ck1 ck INVx4_ASAP7_75t_L"""


def deck(header, netlist, kit, f_ck, ichg, idis, stop, release, count=True, iref=1.0, count_off=None):
    period = 1 / f_ck
    edge = 0.1 * period
    # 2 ps, or 100 steps a CK period above 5 GHz: the staircase is read at each CK edge
    max_step = min(2e-12, period / 100)
    pins = " ".join("hi" if code >> bit & 1 else "lo" for code in (ichg, idis) for bit in range(12, -1, -1))
    enable = "hi" if count else "lo"
    counter = ""
    if count_off is not None:
        enable = "cnt_en"
        counter = (f"* step counter switched off for the power window\n"
                   f"Vcnt cntp 0 pwl(0 0 {count_off} 0 {count_off + edge} {{vdd}})\n"
                   f"Xcnt 0 vbench cntp cnt_en INVx2_ASAP7_75t_L\nCw_cnt_en cnt_en 0 {{cw}}\n")
    return f"""fdcc bench at {f_ck / 1e9:.3f} GHz, ICHG {ichg} IDIS {idis}
.include {header}
.include {netlist}
.include {kit}

{supplies_and_clock(period)}
Vrst rstp 0 pwl(0 0 {release} 0 {release + edge} {{vdd}})
Xrst 0 vbench rstp rst INVx2_ASAP7_75t_L
{counter}Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L
Xlo 0 vbench lo TIELOx1_ASAP7_75t_L
Iref vdut iref {{{iref:g}*10u/rscale}}

Xdut ck rst {pins} iref {enable} fb
+ i3 i2 i1 i0 k3 k2 k1 k0 vdut 0 fdcc

* loads: the TDC input inverter and a kit inverter on every count bit
Ntp tdc fb vbench vbench pmos_lvt nfin=4 l=21n
Ntn tdc fb 0 0 nmos_lvt nfin=4 l=21n
Ctdc tdc 0 {{cw}}
Xi3 0 vbench i3 i3l INVx1_ASAP7_75t_L
Xi2 0 vbench i2 i2l INVx1_ASAP7_75t_L
Xi1 0 vbench i1 i1l INVx1_ASAP7_75t_L
Xi0 0 vbench i0 i0l INVx1_ASAP7_75t_L
Xk3 0 vbench k3 k3l INVx1_ASAP7_75t_L
Xk2 0 vbench k2 k2l INVx1_ASAP7_75t_L
Xk1 0 vbench k1 k1l INVx1_ASAP7_75t_L
Xk0 0 vbench k0 k0l INVx1_ASAP7_75t_L

.option method=trap klu
.tran {max_step / 2} {stop} 0 {max_step} uic
"""


VECTORS = ["v(ck)", "v(fb)", "v(iref)", "v(xdut.ramp)", "v(xdut.stx)", "v(xdut.clear)", "v(xdut.xfbff.x)", "i(vdut)",
           "v(i3)", "v(i2)", "v(i1)", "v(i0)", "v(k3)", "v(k2)", "v(k1)", "v(k0)"]


def release_time(f_ck):
    """Reset release, half a cycle from the CK rising edges once the bias has settled."""
    period = 1 / f_ck
    return (math.ceil(BIAS_SETTLE / period) + 1.0) * period


def simulate(header, netlist, folder, f_ck, ichg, idis, cycles, count=True, iref=1.0, count_cycles=None):
    """Reset for a few cycles, release it half a cycle from the CK rising edges and run on for cycles.

    With count_cycles the step counter runs that many cycles after the release and is then switched off."""
    period = 1 / f_ck
    release = release_time(f_ck)
    stop = release + (cycles + 1) * period
    count_off = None if count_cycles is None else release + count_cycles * period
    Path(folder).mkdir(parents=True, exist_ok=True)
    kit = ngrun.kit_cells(KIT, folder)
    text = deck(header, dco.nominal_netlist(netlist, folder), kit, f_ck, ichg, idis, stop, release, count, iref,
                count_off)
    result = ngrun.run(text, folder, stop, VECTORS)
    result.supply_up = supply_up(period)
    return result


def _word(data, names, vdd):
    levels = measure.logic_levels([data[f"v({name})"][-1] for name in names], vdd)
    return int("".join(str(level) for level in levels), 2)


def judged_from(result):
    """The end of the supply ramp of the deck that made a run, which the deck's maker records on it."""
    up = getattr(result, "supply_up", None)
    if up is None or not numpy.isfinite(up) or up < 0:
        raise measure.MeasureError("the run carries no time at which its supplies are up")
    return up


def _release(result, vdd):
    data = result.data
    released = measure.edges_after(data["time"], data["v(xdut.clear)"], vdd / 2, judged_from(result))[1]
    if len(released) != 1:
        raise measure.MeasureError(f"reset fell {len(released)} times, once expected")
    return released[0]


def held_moves(result, vdd):
    """FB's moves while the FDCC is held in reset, from the supply ramp's end to the fall of clear."""
    data = result.data
    return measure.held_moves(data["time"], data["v(fb)"], vdd / 2, judged_from(result), _release(result, vdd))


def phases(result, vdd):
    """CK edge indices of the reset release and of every FB edge after it, with the CK rising edges.

    FB is judged once the supplies are up; its moves before the release are held_moves', not edges here."""
    data = result.data
    t = data["time"]
    ck = measure.crossings(t, data["v(ck)"], vdd / 2, "rise")
    released = _release(result, vdd)
    rises, falls = measure.edges_after(t, data["v(fb)"], vdd / 2, released)
    launch = lambda times: numpy.searchsorted(ck, times) - 1
    return launch([released])[0], launch(rises), launch(falls), ck


def periods(header, netlist, folder, f_ck, ichg, idis, cycles):
    """FB periods and phase lengths in CK cycles from the reset release on, and the counts at the end."""
    result = simulate(header, netlist, folder, f_ck, ichg, idis, cycles)
    return _periods(result, ngrun.corner_vdd())


def _periods(result, vdd):
    start, rises, falls, ck = phases(result, vdd)
    starts = numpy.concatenate(([start], falls[falls > start]))
    rises = rises[rises > start]
    charge = [int(r - s) for s, r in zip(starts, rises)]
    discharge = [int(f - r) for r, f in zip(rises, starts[1:])]
    return {
        "periods": [int(n) for n in numpy.diff(starts)],
        "charge": charge,
        "discharge": discharge,
        "i_count": _word(result.data, ["i3", "i2", "i1", "i0"], vdd),
        "k_count": _word(result.data, ["k3", "k2", "k1", "k0"], vdd),
        "held_moves": held_moves(result, vdd),
        "result": result,
    }


def average_power(time, current, vdd, begin, end):
    """Mean power drawn from a supply between two times, from the current through its source (ngspice's sign)."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if len(time) < 2 or len(time) != len(current):
        raise measure.MeasureError("no supply current to average")
    if not time[0] <= begin < end <= time[-1]:
        raise measure.MeasureError(f"averaging span {begin:.4g} to {end:.4g} s is outside the run")
    inside = (time > begin) & (time < end)
    t = numpy.concatenate(([begin], time[inside], [end]))
    i = numpy.interp(t, time, current)
    # a source that delivers current shows it flowing into its positive node, negative in ngspice
    return -vdd * numpy.trapezoid(i, t) / (end - begin)


def power(result, vdd, after=None, periods=3):
    """Mean supply power over the whole FB periods after the reset release, the first left out.

    With after (s), over up to periods whole FB periods, from the second period that starts after it."""
    start, rises, falls, ck = phases(result, vdd)
    starts = numpy.concatenate(([start], falls[falls > start]))
    t = result.data["time"]
    if after is not None:
        starts = starts[ck[starts] > after][:periods + 2]
        if len(starts) < 4:
            raise measure.MeasureError(f"{max(len(starts) - 2, 0)} whole periods after {after:.4g} s, "
                                       f"2 needed for power")
    if len(starts) < 3:
        raise measure.MeasureError(f"the run holds {len(starts) - 1} whole periods, 2 needed for power")
    return average_power(t, result.data["i(vdut)"], vdd, ck[starts[1]], ck[starts[-1]])


def fb_delays(result, vdd):
    """Median delay from the launching CK rising edge to FB rising and to FB falling, after the reset release."""
    start, rises, falls, ck = phases(result, vdd)
    t = result.data["time"]
    delays = []
    for edge in ("rise", "fall"):
        times = measure.crossings(t, result.data["v(fb)"], vdd / 2, edge, ck[start])
        launch = numpy.searchsorted(ck, times) - 1
        if len(times) == 0 or numpy.any(launch < 0):
            raise measure.MeasureError(f"no FB {edge} after a CK edge to time")
        delays.append(float(numpy.median(times - ck[launch])))
    return tuple(delays)


def period_edges(result, vdd, pair):
    """The CK rising edges, and the indices of the edges that begin pair's period, raise FB in it and end it."""
    start, rises, falls, ck = phases(result, vdd)
    starts = numpy.concatenate(([start], falls[falls > start]))
    if len(starts) < pair + 2:
        raise measure.MeasureError(f"the run holds {len(starts) - 1} whole periods, {pair + 1} needed")
    begin, end = starts[pair], starts[pair + 1]
    return ck, begin, rises[rises > begin][0], end


def staircase(result, vdd, pair=1):
    """Ramp travel after each packet of one charge and discharge phase, sampled at the deadline of each CK edge.

    The deadline is the measured time the flip-flop needs after the trigger switches, so a sample at or
    past the trip level means FB follows at that edge. Pair 0 is the first period after reset, pair 1
    the steady state."""
    data = result.data
    t = data["time"]
    ramp = data["v(xdut.ramp)"]
    stx = data["v(xdut.stx)"]
    ck, begin, rise, end = period_edges(result, vdd, pair)

    # trip levels, and how long the flip-flop input stage takes to follow the trigger
    t_high = measure.crossings(t, stx, vdd / 2, "fall", ck[begin])[0]
    t_low = measure.crossings(t, stx, vdd / 2, "rise", ck[rise])[0]
    t_follow = measure.crossings(t, data["v(xdut.xfbff.x)"], vdd / 2, "fall", t_high)[0]
    resolve = t_follow - t_high
    trip_high = numpy.interp(t_high, t, ramp)
    trip_low = numpy.interp(t_low, t, ramp)
    at = lambda index: numpy.interp(ck[index] - resolve, t, ramp)

    # charge packets fill the low halves from the first one on, the last is cut short by the over-charge
    ck_fall = measure.crossings(t, data["v(ck)"], vdd / 2, "fall", ck[begin])[0]
    base = numpy.interp(ck_fall, t, ramp)
    charge = numpy.array([at(begin + n) - base for n in range(1, rise - begin)])
    # discharge packets wait one cycle, then fill the high halves
    top = at(rise + 1)
    discharge = numpy.array([top - at(rise + 1 + n) for n in range(1, end - rise - 1)])
    return {"charge": charge, "discharge": discharge, "rise": trip_high - base, "top": top,
            "trip_high": trip_high, "trip_low": trip_low, "resolve": resolve}


# The discharge decision. The last discharge packet ends half a CK cycle before FB samples the trigger,
# and a level a few mV past the slow-sweep lower trip can take the trigger longer than that half cycle
# to decide (at ss, 5 GHz: 11 to 13 mV, doc/notes/fdcc-discharge-decision.md). Copies of the trigger, with the
# gates it drives in the FDCC and the FB flip-flop, are fed the run's last discharge packets with the
# travel from the top scaled so that each ends at its own level; the level that FB still follows at the
# next CK edge is the trip the discharge window is read against.
DECISION_BELOW = 0.030  # V below the slow-sweep lower trip, the lowest copy's level
DECISION_ABOVE = 0.004  # V above it, the highest copy's level
DECISION_STEP = 0.002  # V between copies, 0.5 % of the discharge travel
# The copies' input rises with the supply to the top, above both trips, and holds there until the packets
# begin, so each trigger starts in its discharge state.
DECISION_LEAD = 100e-12
DECISION_POINTS = 400


def decision_levels(trip_low):
    """The copies' levels, from DECISION_BELOW under the slow-sweep lower trip to DECISION_ABOVE over it."""
    count = round((DECISION_BELOW + DECISION_ABOVE) / DECISION_STEP) + 1
    return trip_low - DECISION_BELOW + DECISION_STEP * numpy.arange(count)


def decision_edge(levels, followed):
    """The level midway between the highest that FB followed at the edge and the next one up.

    Levels must rise. FB must follow below the edge and not above it, but for the copies either side of
    the edge, whose flip-flops may resolve either way; the edge must leave two copies on each side."""
    levels = numpy.asarray(levels, dtype=float)
    followed = numpy.asarray(followed)
    if levels.ndim != 1 or len(levels) != len(followed) or not numpy.all(numpy.isfinite(levels)):
        raise measure.MeasureError("the decision copies' levels and outcomes do not pair up")
    if followed.dtype != bool:
        raise measure.MeasureError("a decision copy's outcome is not a yes or no")
    if numpy.any(numpy.diff(levels) <= 0):
        raise measure.MeasureError("the decision copies' levels do not rise")
    count = int(numpy.count_nonzero(followed))
    if count < 2 or len(levels) - count < 2:
        raise measure.MeasureError(f"FB followed at {count} of {len(levels)} decision levels, so the edge is "
                                   f"outside {1e3 * levels[0]:.1f} to {1e3 * levels[-1]:.1f} mV")
    ideal = numpy.arange(len(levels)) < count
    wrong = numpy.flatnonzero(ideal != followed)
    if numpy.any((wrong < count - 1) | (wrong > count)):
        raise measure.MeasureError("FB followed at decision levels that are not all below those it did not")
    return float((levels[count - 1] + levels[count]) / 2)


def _pwl(times, values):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6f}" for time, value in zip(times, values)) + ")"


def decision_segment(result, vdd, resolve, pair=1):
    """The run's ramp and CK around the end of the discharge of pair's period, for the decision copies.

    The copies decide at the CK edge before the one at which FB fell: the ramp is taken from two CK
    edges before it, so it holds the last two packets the trigger did not follow, and is held flat from
    that edge on, where the next packet would begin. A level is the ramp's at the edge's deadline,
    resolve before it, as the staircase reads it. Times are counted from DECISION_LEAD before the first
    of those edges."""
    data = result.data
    t = data["time"]
    ramp = data["v(xdut.ramp)"]
    ck, begin, rise, end = period_edges(result, vdd, pair)
    if end - 3 < rise + 2 or end + 1 > len(ck):
        raise measure.MeasureError("the discharge is too short for the decision copies")
    origin = ck[end - 3] - DECISION_LEAD
    decide, judge = ck[end - 1], ck[end]
    inside = (t >= ck[end - 3]) & (t <= decide)
    if numpy.count_nonzero(inside) < 4:
        raise measure.MeasureError("too few ramp samples before the decision edge")
    ramp_t = t[inside][::max(1, numpy.count_nonzero(inside) // DECISION_POINTS)]
    ramp_v = numpy.interp(ramp_t, t, ramp)
    ck_inside = (t >= origin) & (t <= judge + 0.1 * (judge - decide))
    ck_t = t[ck_inside][::max(1, numpy.count_nonzero(ck_inside) // DECISION_POINTS)]
    return {"origin": origin, "ramp_t": ramp_t - origin, "ramp_v": ramp_v, "ck_t": ck_t - origin,
            "ck_v": numpy.interp(ck_t, t, data["v(ck)"]), "decide": decide - origin, "judge": judge - origin,
            "held": float(numpy.interp(decide, t, ramp)), "level": float(numpy.interp(decide - resolve, t, ramp))}


def decision_deck(header, netlist, segment, top, levels, shunt=False):
    """Copies of the trigger, its loads and the FB flip-flop, each fed the segment's ramp with its travel
    from top scaled to end at its level. In the discharge FB and its delayed copy are high and clear is
    low, so the pull-up NAND's other input is low and the pull-down OAI's are low and high.

    The supply, the top and the ramp rise together from zero, as in every FDCC deck: at ff the operating
    point with the input at the top did not converge. Each copy's input is driven through 100 ohm, which
    against the trigger's few fF is well under a picosecond, because a source straight on the input
    stalled at ss. With shunt every node has 1 Tohm to ground, for a run made again after a stall."""
    stop = segment["judge"] + 2e-12
    rise = DECISION_LEAD / 5
    lead = [0.0, rise, DECISION_LEAD / 2]
    ramp = _pwl(numpy.concatenate((lead, segment["ramp_t"], [stop])),
                numpy.concatenate(([0.0, top, top], segment["ramp_v"], [segment["held"]])))
    lines = [f"fdcc discharge decision, {len(levels)} copies",
             f".include {header}", f".include {netlist}", "",
             f"Vdd vdd 0 pwl(0 0 {rise:.6g} {{vdd}})", f"Vck ck 0 {_pwl(segment['ck_t'], segment['ck_v'])}",
             f"Vrec rec 0 {ramp}", f"Vtop top 0 pwl(0 0 {rise:.6g} {top:.6f})"]
    # the trigger's loads are the lines Xpull, Xdrop, Npoc, Nnoc, Xfbff and Xfb of circuits/fdcc.sp, with
    # their wire loads; tests/test_fdcc_decision.py holds the two together
    for n, level in enumerate(levels):
        scale = (top - level) / (top - segment["level"])
        lines += ["", f"* copy {n}: the ramp ends at {1e3 * level:.1f} mV",
                  f"E{n} src{n} top rec top {scale:.6f}",
                  f"Rin{n} src{n} in{n} 100",
                  f"Xst{n} in{n} stx{n} trig{n} vdd 0 fdcc_trigger",
                  f"Xpull{n} trig{n} 0 pull{n} vdd 0 fdcc_nand2 nf=10",
                  f"Xdrop{n} trig{n} 0 vdd drop{n} vdd 0 fdcc_oai21",
                  f"Npoc{n} in{n} pull{n} vdd vdd pmos_lvt nfin=96 l=21n",
                  f"Nnoc{n} in{n} drop{n} 0 0 nmos_lvt nfin=72 l=21n",
                  f"Xfbff{n} trig{n} ck vdd z{n} vdd 0 fdcc_dffr",
                  f"Xfb{n} z{n} fb{n} vdd 0 fdcc_inv nf=4",
                  f"Cs{n} stx{n} 0 {{cw}}", f"Ct{n} trig{n} 0 {{cw}}", f"Cp{n} pull{n} 0 {{cw}}",
                  f"Cd{n} drop{n} 0 {{cw}}"]
    # 2 ps steps at most: the outcome read at 1 ps and at 4 ps was the same at ss
    lines += [""] + ([".option rshunt=1e12"] if shunt else [])
    lines += [".option method=gear klu", f".tran 1e-12 {stop:.6g} 0 2e-12 uic"]
    return "\n".join(lines) + "\n", stop


def decision_outcomes(data, segment, count, vdd):
    """Whether each copy's FB fell between the decision edge and the next, from its vectors."""
    t = data["time"]
    before = segment["decide"] - 0.2 * (segment["judge"] - segment["decide"])
    followed = []
    for n in range(count):
        fb = data.get(f"v(fb{n})")
        if fb is None or len(fb) != len(t):
            raise measure.MeasureError(f"decision copy {n} left no FB record")
        if not numpy.interp(before, t, fb) > vdd / 2:
            raise measure.MeasureError(f"decision copy {n}'s FB is not high before the decision edge")
        fell = measure.crossings(t, fb, vdd / 2, "fall", segment["decide"])
        followed.append(bool(len(fell) and fell[0] < segment["judge"]))
    return numpy.array(followed)


def decision_level(header, netlist, folder, result, vdd, stairs, trip_low, pair=1):
    """The discharge's decision level for a run and its staircase, with the copies' levels, outcomes and
    their own run."""
    segment = decision_segment(result, vdd, stairs["resolve"], pair)
    top = stairs["top"]
    levels = decision_levels(trip_low)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vectors = [f"v(fb{n})" for n in range(len(levels))]
    netlist = dco.nominal_netlist(netlist, folder)
    try:
        run = ngrun.run(decision_deck(header, netlist, segment, top, levels)[0], folder, segment["judge"], vectors)
    except ngrun.SimulationError as failure:
        # a stalled run is made once more with every node shunted; its CPU stays counted
        if "timestep too small" not in str(failure).lower():
            raise
        run = ngrun.run(decision_deck(header, netlist, segment, top, levels, shunt=True)[0], folder / "shunt",
                        segment["judge"], vectors)
        run.cpu_s += getattr(failure, "cpu_s", 0.0)
    followed = decision_outcomes(run.data, segment, len(levels), vdd)
    return {"level": decision_edge(levels, followed), "levels": levels, "followed": followed, "run": run}


def trips(header, netlist, folder, sweep=SWEEP):
    """Static trip levels of the trigger alone, from a slow triangle on its input."""
    stop = 2 * sweep + 1e-9
    folder = Path(folder) / "trips"
    folder.mkdir(parents=True, exist_ok=True)
    text = f"""fdcc trigger trip levels, {sweep * 1e9:g} ns each way
.include {header}
.include {dco.nominal_netlist(netlist, folder)}

* the trigger on its own, input swept slowly enough to read its static thresholds
Vdd vdd 0 pwl(0 0 20p {{vdd}})
Vin in 0 pwl(0 0 1n 0 {1e-9 + sweep} {{vdd}} {stop} 0)
Xst in stx trig vdd 0 fdcc_trigger
Cx stx 0 {{cw}}
Cy trig 0 {{8*cw}}

* 2 ps steps move the input by 0.04 mV, well inside the 2 mV the sweep reads to
.option method=gear
.tran 1p {stop} 0 2p uic
.meas tran trip_high find v(in) when v(stx)='vdd/2' fall=1
.meas tran trip_low find v(in) when v(stx)='vdd/2' rise=1 td={1e-9 + sweep}
"""
    result = ngrun.run(text, folder, stop)
    return result.measures["trip_high"], result.measures["trip_low"], result


def step(samples, n):
    """Ramp travel after n packets, extrapolated along a quadratic through the last samples if needed."""
    if n < 1:
        return 0.0
    if n <= len(samples):
        return samples[n - 1]
    if len(samples) < 4:
        raise measure.MeasureError(f"{len(samples)} packets before the trip, too few to extrapolate")
    tail = numpy.arange(len(samples) - 4, len(samples))
    fit = numpy.polyfit(tail + 1, samples[tail], 2)
    return numpy.polyval(fit, n)


def window(samples, travel, packets):
    """Current range, as a ratio to the run's own, in which the trip falls on the given packet."""
    return travel / step(samples, packets), travel / step(samples, packets - 1)


def windows(stairs, decision, i, k):
    """Charge window for i cycles and discharge window for k cycles, whose first cycle carries no packet.

    The charge trips while the ramp still moves and the flip-flop samples straight after, so the level
    the ramp passes is the dynamic one from the run. A discharge packet ends half a cycle before FB is
    sampled and the ramp then stands still, so there the level is the decision level, the lowest level
    the trigger and flip-flop still take half a cycle to follow (decision_level)."""
    charge = window(stairs["charge"], stairs["rise"], i)
    discharge = window(stairs["discharge"], stairs["top"] - decision, k - 1)
    return charge, discharge


def margins(low_high):
    low, high = low_high
    return 100 * (low - 1), 100 * (high - 1)


def probe_codes(f_ck, i, k):
    """Charge and discharge codes aimed at the centres of the i and k windows at the corner."""
    # C1 and 1/IREF both follow the passive spread, the rest is left to the probe run
    try:
        spread = ngrun.corner(ngrun.corner_name())["params"]
    except ngrun.SimulationError:
        spread = {}
    scale = spread.get("rscale", 1.0) * spread.get("cscale", 1.0) * f_ck / 5e9
    charge, discharge = GUESS.get(ngrun.corner_name(), GUESS["tt"])
    return code_for(charge * scale * 9.5 / (i - 0.5)), code_for(discharge * scale * 8.5 / (k - 1.5))


def trim(header, netlist, folder, f_ck, i, k, runs=None, check=True, power_cycles=0):
    """Codes centred in the i and k windows: one run reads the staircase and trips, a second checks the codes.

    Without the check (the loop bench, whose transistor run counts every period at the codes itself) the
    windows at the codes are predicted from the read run's staircase, scaled by the codes' nominal
    currents, and the FB delays and the settled IREF node are the read run's.

    The probe is aimed at the centre, so the parts of a packet that do not scale with current (the kick
    of the over-charge switch, the charge left on the source node) move the answer little. A probe far
    below the window, as at ss, leaves the charge code a few percent low because the charge current
    sags near the upper trip.

    With power_cycles the check run goes on that many cycles with the step counter off. The count
    latches hold through it, so the counts read at the end are those of the last counted phase."""
    vdd = ngrun.corner_vdd()
    runs = [] if runs is None else runs
    trip_high, trip_low, swept = trips(header, netlist, folder)
    runs.append(swept)
    probe = probe_codes(f_ck, i, k)
    first = simulate(header, netlist, Path(folder) / "trim_read", f_ck, *probe, int(2.6 * (i + k)) + 4)
    runs.append(first)
    moved = held_moves(first, vdd)
    if moved:
        raise measure.MeasureError(f"FB moved {moved} times while RST was held in the trim's read run")
    stairs = staircase(first, vdd)
    decided = decision_level(header, netlist, Path(folder) / "trim_read_decision", first, vdd, stairs, trip_low)
    runs.append(decided["run"])
    charge, discharge = windows(stairs, decided["level"], i, k)
    ichg = code_for(units(probe[0]) * sum(charge) / 2)
    idis = code_for(units(probe[1]) * sum(discharge) / 2)
    if not check:
        scaled = lambda window, value, aim: tuple(edge * units(aim) / units(value) for edge in window)
        rise_delay, fall_delay = fb_delays(first, vdd)
        return {"ichg": ichg, "idis": idis, "charge_pct": margins(scaled(charge, ichg, probe[0])),
                "discharge_pct": margins(scaled(discharge, idis, probe[1])),
                "trip_high": trip_high, "trip_low": trip_low, "decision": decided["level"],
                "fb_rise_delay": rise_delay, "fb_fall_delay": fall_delay, "iref_v": float(first.data["v(iref)"][-1])}

    counted_cycles = 8 * (i + k) + 2
    check = simulate(header, netlist, Path(folder) / "trim_check", f_ck, ichg, idis, counted_cycles + power_cycles,
                     count_cycles=counted_cycles if power_cycles else None)
    runs.append(check)
    counted = _periods(check, vdd)
    stairs = staircase(check, vdd)
    decided = decision_level(header, netlist, Path(folder) / "trim_check_decision", check, vdd, stairs, trip_low)
    runs.append(decided["run"])
    charge, discharge = windows(stairs, decided["level"], i, k)
    rise_delay, fall_delay = fb_delays(check, vdd)
    return {"ichg": ichg, "idis": idis, "charge_pct": margins(charge), "discharge_pct": margins(discharge),
            "counted": counted, "stairs": stairs, "trip_high": trip_high, "trip_low": trip_low,
            "decision": decided["level"],
            "fb_rise_delay": rise_delay, "fb_fall_delay": fall_delay, "iref_v": float(check.data["v(iref)"][-1]),
            "count_off": release_time(f_ck) + counted_cycles / f_ck}


def main():
    corner = ngrun.corner_name()
    folder = ngrun.work_folder("fdcc")
    header, netlist = ngrun.corner_files(corner, folder)
    runs = []

    # the check run goes on with the step counter off for the power, one period to settle and four to read
    trimmed = trim(header, netlist, folder, 5e9, 10, 10, runs, power_cycles=5 * 20)
    counted = trimmed["counted"]
    lengths = counted["periods"][:8]
    if len(lengths) < 8:
        raise measure.MeasureError(f"only {len(lengths)} FB periods after reset, 8 expected")

    # the slowest charge the trim can choose, long enough to saturate the counter
    slowest = code(COARSE_CODES[0], 0)
    cycles = int(1.3 * 10 * units(trimmed["ichg"]) / units(slowest)) + 4
    saturated = periods(header, netlist, folder / "saturate", 5e9, slowest, trimmed["idis"], cycles)
    runs.append(saturated["result"])
    if not saturated["charge"] or saturated["charge"][0] < 16:
        raise measure.MeasureError(f"the slow charge phase lasted {saturated['charge']} cycles, 16 or more expected")
    if saturated["held_moves"]:
        raise measure.MeasureError(f"FB moved {saturated['held_moves']} times while RST was held in the saturating run")

    # power with the step counter off, over three whole periods from the second after it stopped
    power_uw = 1e6 * power(counted["result"], ngrun.corner_vdd(), after=trimmed["count_off"])

    low = max(trimmed["charge_pct"][0], trimmed["discharge_pct"][0])
    high = min(trimmed["charge_pct"][1], trimmed["discharge_pct"][1])
    figures = {
        "ichg_code": trimmed["ichg"],
        "idis_code": trimmed["idis"],
        "window_low_pct": round(low, 2),
        "window_high_pct": round(high, 2),
        # a move of FB while RST is held counts as a miscount
        "count_errors": sum(1 for length in lengths if length != 20) + counted["held_moves"],
        "first_period_cycles": lengths[0],
        "i_count": counted["i_count"],
        "k_count": counted["k_count"],
        "saturated_count": saturated["i_count"],
        "hysteresis_mv": round(1e3 * (trimmed["trip_high"] - trimmed["trip_low"]), 1),
        "trip_high_mv": round(1e3 * trimmed["trip_high"], 1),
        "trip_low_mv": round(1e3 * trimmed["trip_low"], 1),
        "power_uw": round(power_uw, 1),
        "cpu_s": round(sum(run.cpu_s for run in runs), 1),
    }
    print(f"FB moves while RST held: {counted['held_moves']}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    ngrun.log_cpu()
    main()
