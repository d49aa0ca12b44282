#!/usr/bin/env python3
"""DCO bench: band and fine tuning curves, gain and power at one corner."""

import sys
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
STEPS_PER_CYCLE = 80
MAX_STEP = 2.5e-12
GUESS = 5e9

cpu_seconds = 0.0


class DcoError(RuntimeError):
    pass


def _bits(code, width, high, low):
    if not 0 <= code < 2**width:
        raise DcoError(f"code {code} does not fit in {width} bits")
    return " ".join(high if code >> bit & 1 else low for bit in reversed(range(width)))


def deck(header, netlist, kit, band, fine, stop, step):
    return f"""* DCO at band {band}, FINE {fine}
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

* enable step through a kit inverter, after the supplies are up
Ven en_b 0 PWL(0 0 {RAMP} {{vdd}} {EN_DELAY} {{vdd}} {EN_DELAY + 10e-12} 0)
Xen 0 vdd_bench en_b en INVx1_ASAP7_75t_L

Xdco en {_bits(band, 5, "band_hi", "band_lo")} {_bits(fine, 9, "fine_hi", "fine_lo")} ckl cko vdd_dco 0 dco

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


def _run(header, netlist, folder, band, fine, guess):
    folder = Path(folder) / f"b{band:02d}_f{fine:03d}"
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / guess
    step = min(MAX_STEP, period / STEPS_PER_CYCLE)
    stop = round(EN_DELAY + 1.1 * (SKIP + CYCLES + 2) * period, 12)
    text = deck(header, netlist, ngrun.kit_cells(KIT, folder), band, fine, stop, step)
    return ngrun.run(text, folder, stop, vectors=("v(ckl)", "i(vdco)"))


def frequency(header, netlist, folder, band, fine, guess=GUESS):
    """CKL frequency in Hz after start-up and the DCO supply power in W over the same cycles."""
    global cpu_seconds
    vdd = ngrun.corner_vdd()

    # a second run when the guess left too few cycles
    for _ in range(2):
        result = _run(header, netlist, folder, band, fine, guess)
        cpu_seconds += result.cpu_s
        edges = measure.crossings(result.data["time"], result.data["v(ckl)"], 0.5 * vdd, "rise", EN_DELAY)
        if len(edges) > SKIP + CYCLES:
            break
        if len(edges) < 2:
            raise DcoError(f"CKL does not oscillate at band {band}, FINE {fine}")
        guess = 0.9 * (len(edges) - 1) / (edges[-1] - edges[0])
    else:
        raise DcoError(f"fewer than {CYCLES} CKL cycles at band {band}, FINE {fine}")

    # period from a straight-line fit to the settled edges
    edges = edges[SKIP:]
    period = numpy.polyfit(numpy.arange(len(edges)), edges, 1)[0]
    power = measure.average_power(result.data["time"], -result.data["i(vdco)"], vdd, edges[0], edges[-1])
    return 1 / period, power


def kdco(header, netlist, folder, band, fine, guess=GUESS):
    """Slope in Hz per FINE code about a code. It is negative, as more FINE is slower."""
    low, high = max(0, fine - KDCO_SPAN), min(FINE_TOP, fine + KDCO_SPAN)
    f_low, _ = frequency(header, netlist, folder, band, low, guess)
    f_high, _ = frequency(header, netlist, folder, band, high, f_low)
    return (f_high - f_low) / (high - low)


def sweep(header, netlist, folder, bands=range(BANDS)):
    """Frequency at FINE 0 and at the top code of each band, as {band: (f_fine0, f_finetop)}."""
    curves, guess = {}, (GUESS, GUESS)
    for band in bands:
        top, _ = frequency(header, netlist, folder, band, 0, guess[0])
        bottom, _ = frequency(header, netlist, folder, band, FINE_TOP, guess[1])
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


def _preset(header, netlist, folder, f_target, curves):
    middle = FINE_TOP / 2

    # bisect on mid-range FINE when no tuning curves are given
    if curves is None:
        low, high = 0, BANDS - 1
        while high - low > 1:
            probe = (low + high) // 2
            f_probe, _ = frequency(header, netlist, folder, probe, FINE_TOP // 2 + 1, f_target)
            low, high = (probe, high) if f_probe < f_target else (low, probe)
        curves = sweep(header, netlist, folder, (low, high))

    # nearest band, then one run to place the code
    estimates = {band: _interpolate([(0, top), (FINE_TOP, bottom)], f_target) for band, (top, bottom) in curves.items()}
    estimates = {band: code for band, code in estimates.items() if code is not None}
    if not estimates:
        raise DcoError(f"no band reaches {f_target / 1e9:.4g} GHz")
    band = min(estimates, key=lambda b: abs(estimates[b] - middle))
    first = round(estimates[band])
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
    folder = ngrun.work_folder("dco")
    header, netlist = ngrun.corner_files(corner, folder)

    curves = sweep(header, netlist, folder)
    band, code, f, slope, power = _preset(header, netlist, folder, 5e9, curves)

    print(f"DCO schematic at {corner}, dco bench, tuning curves (GHz at FINE 0 and {FINE_TOP}):")
    for number, (top, bottom) in sorted(curves.items()):
        print(f"  band {number:2d}: {top / 1e9:.4f} {bottom / 1e9:.4f}")
    half = "inside" if FINE_TOP / 4 <= code <= 3 * FINE_TOP / 4 else "outside"
    print(f"5 GHz preset: band {band}, FINE {code} ({half} the middle half), {f / 1e9:.4f} GHz")

    values = figures(curves)
    values["fine_step_mhz"] = abs(slope) / 1e6
    values["power_mw"] = power * 1e3
    values["cpu_s"] = cpu_seconds
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
