"""Bench for the output buffer and its spine load."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import ngrun

KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L"]
F_CK = 5.0e9
SETTLE = 1.0e-9
PHASES = 16
CYCLES_BETWEEN_TOGGLES = 4
RUNT_FRACTION = 0.4


def deck(header, netlist, kit, enable, stop, max_step):
    period = 1.0 / F_CK
    edge = 10e-12

    return f"""output buffer bench at {F_CK / 1e9:.2f} GHz
.include {header}
.include {netlist}
.include {kit}

* supplies, the block on its own
Vdut vdut 0 PWL(0 0 50p {{vdd}})
Vbench vbench 0 PWL(0 0 50p {{vdd}})

* CKO through kit inverters and a 4-fin inverter that stands in for the DCO output tap
Vck ckp 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge} {period})
Xck1 0 vbench ckp ck1 INVx2_ASAP7_75t_L
Xck2 0 vbench ck1 ck2 INVx4_ASAP7_75t_L
Ntap_p cko ck2 vbench vbench pmos_lvt nfin=4 l=21n
Ntap_n cko ck2 0 0 nmos_lvt nfin=4 l=21n

{enable}

Xdut cko out_en clkout vdut 0 outbuf

* clock spine as a pi model
Cnear clkout 0 {{0.5p*cscale}}
Rspine clkout far {{40*rscale}}
Cfar far 0 {{0.5p*cscale}}

* The bistable flip-flops leave ngspice without an operating point at ff, so the deck starts from
* rest with its supplies ramped up.
.option method=trap
.tran {max_step / 2} {stop} 0 {max_step} uic
"""


def toggling_enable():
    """OUT_EN edges every 4 CKO periods plus 1/16 of a period, so successive edges walk through 16 phases."""
    period = 1.0 / F_CK
    spacing = CYCLES_BETWEEN_TOGGLES * period + period / PHASES
    points = ["0 0"]
    level = 0
    for k in range(PHASES):
        t = SETTLE + k * spacing
        points.append(f"{t} {'{vdd}' if level else 0}")
        level = 1 - level
        points.append(f"{t + 20e-12} {'{vdd}' if level else 0}")
    source = f"Ven enp 0 pwl({' '.join(points)})"
    stop = SETTLE + PHASES * spacing + 2 * CYCLES_BETWEEN_TOGGLES * period
    return source + "\nXen1 0 vbench enp en1 INVx2_ASAP7_75t_L\nXen2 0 vbench en1 out_en INVx4_ASAP7_75t_L", stop


def pulse_widths(t, v, level):
    """Widths of the high pulses and of the low pulses between them, at the given level."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    high = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    low = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    return numpy.array(high), numpy.array(low)


def runts(t, v, vdd, period):
    """Pulses shorter than 40 % of a period at mid-supply, plus excursions that cross 10 % of vdd but never 90 %."""
    high, low = pulse_widths(t, v, vdd / 2)
    short = int(numpy.sum(high < RUNT_FRACTION * period) + numpy.sum(low < RUNT_FRACTION * period))
    partial_high = len(measure.crossings(t, v, 0.1 * vdd, "rise")) - len(measure.crossings(t, v, 0.9 * vdd, "rise"))
    partial_low = len(measure.crossings(t, v, 0.9 * vdd, "fall")) - len(measure.crossings(t, v, 0.1 * vdd, "fall"))
    return short + max(partial_high, 0) + max(partial_low, 0), len(high)


def slew(t, v, vdd, start):
    """Mean 20-80 % rise and fall times after start, the slower of the two."""
    times = []
    for first, second, edge in ((0.2, 0.8, "rise"), (0.8, 0.2, "fall")):
        begin = measure.crossings(t, v, first * vdd, edge, start)
        end = measure.crossings(t, v, second * vdd, edge, start)
        pairs = [stop - go for go in begin for stop in end[end > go][:1]]
        if len(pairs) < 3:
            raise measure.MeasureError(f"the far end made {len(pairs)} full {edge} edges, 3 or more are needed")
        times.append(numpy.mean(pairs))
    return max(times)


def main():
    corner = ngrun.corner_name()
    folder = ngrun.work_folder("presc")
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = ngrun.corner_files(corner, folder)
    vdd = ngrun.corner_vdd()
    period = 1.0 / F_CK
    kit = ngrun.kit_cells(KIT, folder)

    # enabled, at 5 GHz into the spine
    stop = SETTLE + 10 * period
    enable = "Xen 0 vbench out_en TIEHIx1_ASAP7_75t_L"
    # 1 ps, about 30 steps on a 20-80 % edge at the far end, for the slew
    steady = ngrun.run(deck(header, netlist, kit, enable, stop, 1e-12), folder / "power", stop,
                       ["v(cko)", "v(clkout)", "v(far)", "i(vdut)"])
    t = steady.data["time"]
    edges = measure.crossings(t, steady.data["v(cko)"], vdd / 2, "rise", SETTLE)
    if len(edges) < 8:
        raise ngrun.SimulationError("too few CKO periods for the power window")
    power_mw = 1e3 * measure.average_power(t, -steady.data["i(vdut)"], vdd, edges[0], edges[-1])
    window = t >= edges[0]
    far = steady.data["v(far)"][window]
    swing_pct = 100 * (far.max() - far.min()) / vdd
    slew_ps = 1e12 * slew(t, steady.data["v(far)"], vdd, edges[0])

    # OUT_EN toggled at every sixteenth of a CKO period
    enable, stop = toggling_enable()
    # 2 ps against a runt limit of 80 ps
    toggled = ngrun.run(deck(header, netlist, kit, enable, stop, 2e-12), folder / "runts", stop, ["v(clkout)"])
    # count from half the settling time on, clear of the supply ramp
    t = toggled.data["time"]
    later = t >= SETTLE / 2
    runt_pulses, pulses = runts(t[later], toggled.data["v(clkout)"][later], vdd, period)
    if pulses < 3 * PHASES // 2:
        raise ngrun.SimulationError(f"the gate passed {pulses} pulses in {PHASES // 2} enabled windows")

    print(f"power_mw = {power_mw:.2f}")
    print(f"slew_ps = {slew_ps:.1f}")
    print(f"swing_pct = {swing_pct:.1f}")
    print(f"runt_pulses = {runt_pulses}")
    print(f"cpu_s = {steady.cpu_s + toggled.cpu_s:.1f}")
    print(f"# schematic at {corner}, runs in {folder}: power (power, slew, swing) and runts")
    for name, run in (("power", steady), ("runts", toggled)):
        print(f"# {name}: {run.cpu_s:.1f} s CPU, {run.steps} steps, {run.ms_per_step:.2f} ms a step")


if __name__ == "__main__":
    ngrun.log_cpu()
    main()
