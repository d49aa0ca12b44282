#!/usr/bin/env python3
"""CKL tap bench: duty and its shift under threshold offsets, and edges into the loop's own CKL load."""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402

TAP = "dco_tap"
KIT = ["INVx1_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L"]
# band and FINE near 5 GHz at each corner, from the DCO bench's preset
PRESETS = {"tt": (16, 210), "ss": (26, 212), "ff": (10, 219)}
RAMP = 50e-12
EN_DELAY = 100e-12
SKIP, CYCLES = 4, 10
MAX_STEP = 0.5e-12
WORKERS = 3


class TapError(RuntimeError):
    pass


def devices(netlist_text, subcircuit=TAP):
    """FinFETs of the tap in two stages: the ones whose gate is on RING, and the ones that drive OUT.

    Returns {(stage, polarity): [names]} with stage 'input' or 'output' and polarity 'p' or 'n'."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(subcircuit)}\s+(.*?)$(.*?)^\.ends", netlist_text)
    if not match:
        raise TapError(f"no subcircuit {subcircuit} in the netlist")
    ports = match.group(1).split()
    if len(ports) < 2:
        raise TapError(f"{subcircuit} has ports {ports}, RING and OUT first expected")
    ring, out = ports[0].lower(), ports[1].lower()
    groups = {}
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("N") or len(fields) < 6:
            continue
        name, drain, gate, model = fields[0], fields[1].lower(), fields[2].lower(), fields[5].lower()
        polarity = "p" if model.startswith("pmos") else "n" if model.startswith("nmos") else None
        if polarity is None:
            raise TapError(f"device {name} has model {model}, neither pmos nor nmos")
        if gate == ring:
            stage = "input"
        elif drain == out:
            stage = "output"
        else:
            continue
        groups.setdefault((stage, polarity), []).append(name)
    for key in (("input", "p"), ("input", "n"), ("output", "p"), ("output", "n")):
        if key not in groups:
            raise TapError(f"{subcircuit} has no {key[1]}-channel device in its {key[0]} stage")
    return groups


def sigma_shifts(groups, sigma=ngrun.MISMATCH_SIGMA):
    """Offset cases: each group's devices all moved by sigma / sqrt(count), both ways.

    Small offsets add linearly, so the shift of one such case is the group's one-sigma share of the
    duty when every device draws its own offset."""
    cases = {"nominal": {}}
    for (stage, polarity), names in sorted(groups.items()):
        shift = sigma / math.sqrt(len(names))
        for sign, label in ((1, "up"), (-1, "down")):
            cases[f"{stage}_{polarity}_{label}"] = {name: sign * shift for name in names}
    return cases


def duty_sigma(duties):
    """Duty shift per sigma of each group and their root sum of squares, from the cases' duties."""
    if "nominal" not in duties:
        raise TapError("the nominal case is missing")
    shares = {}
    for name in duties:
        if name.endswith("_up"):
            group = name[:-3]
            if f"{group}_down" not in duties:
                raise TapError(f"case {group}_down is missing")
            shares[group] = 0.5 * (duties[name] - duties[f"{group}_down"])
    if not shares:
        raise TapError("no offset cases")
    return shares, math.sqrt(sum(share ** 2 for share in shares.values()))


def deck(header, netlist, kit, band, fine, stop):
    bits = lambda code, width, high, low: " ".join(high if code >> bit & 1 else low for bit in reversed(range(width)))
    return f"""* CKL tap at band {band}, FINE {fine}, into the loop's CKL load
.include {header}
.include {netlist}
.include {kit}

Vdd vdd 0 PWL(0 0 {RAMP} {{vdd}})
Vbench vbench 0 PWL(0 0 {RAMP} {{vdd}})
Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L
Xlo 0 vbench lo TIELOx1_ASAP7_75t_L
Ven en_b 0 PWL(0 0 {RAMP} {{vdd}} {EN_DELAY} {{vdd}} {EN_DELAY + 10e-12} 0)
Xen 0 vbench en_b en INVx1_ASAP7_75t_L

Xdco en {bits(band, 5, "hi", "lo")} {bits(fine, 9, "hi", "lo")} ckl cko vdd 0 dco

* CKL loads as in the loop: the FDCC held in reset, the prescaler disabled, and the TDC's input select
Iref vbench iref {{10u/rscale}}
Xfdcc ckl hi {" ".join(["lo"] * 26)} iref lo fb i3 i2 i1 i0 k3 k2 k1 k0 vdd 0 fdcc
Xprescaler ckl lo lo prescaled vdd 0 prescaler
Nsp sel_b lo vdd vdd pmos_lvt nfin=1 l=21n
Nsn sel_b lo 0 0 nmos_lvt nfin=1 l=21n
Nfp1 fb_up lo vdd vdd pmos_lvt nfin=2 l=21n
Nfp2 mux_b lo fb_up vdd pmos_lvt nfin=2 l=21n
Nfn2 mux_b sel_b fb_down 0 nmos_lvt nfin=2 l=21n
Nfn1 fb_down lo 0 0 nmos_lvt nfin=2 l=21n
Ncp1 ckl_up ckl vdd vdd pmos_lvt nfin=2 l=21n
Ncp2 mux_b sel_b ckl_up vdd pmos_lvt nfin=2 l=21n
Ncn2 mux_b lo ckl_down 0 nmos_lvt nfin=2 l=21n
Ncn1 ckl_down ckl 0 0 nmos_lvt nfin=2 l=21n
Xmux 0 vdd mux_b mux INVx1_ASAP7_75t_L
Cw_ckl ckl 0 {{cw}}
Cw_ckl_up ckl_up 0 {{cw}}
Cw_ckl_down ckl_down 0 {{cw}}
Cw_mux_b mux_b 0 {{cw}}
Cw_sel_b sel_b 0 {{cw}}
Cw_en en 0 {{cw}}

.option method=trap
.tran {MAX_STEP / 2:.4g} {stop:.6e} 0 {MAX_STEP:.4g} uic
"""


def run_case(header, netlist_text, folder, band, fine, shifts, f_guess):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(ngrun.offsets(netlist_text, TAP, shifts) if shifts else netlist_text)
    stop = EN_DELAY + (SKIP + CYCLES + 3) / f_guess
    result = ngrun.run(deck(header, netlist, ngrun.kit_cells(KIT, folder), band, fine, stop), folder, stop,
                       vectors=("v(ckl)", "v(xdco.r1)"))
    vdd = ngrun.corner_vdd()
    time, ckl, ring = result.data["time"], result.data["v(ckl)"], result.data["v(xdco.r1)"]
    rises = measure.crossings(time, ckl, 0.5 * vdd, "rise", EN_DELAY)
    if len(rises) < SKIP + CYCLES:
        raise TapError(f"CKL gave {len(rises)} rising edges in {folder}, {SKIP + CYCLES} needed")
    start = rises[SKIP] - 1e-13
    window = time <= rises[SKIP + CYCLES - 1] + 1e-13
    time, ckl, ring = time[window], ckl[window], ring[window]
    return {"duty": measure.duty_cycle(time, ckl, 0.5 * vdd, start),
            "ring_duty": measure.duty_cycle(time, ring, 0.5 * vdd, start),
            "frequency": measure.frequency(time, ckl, 0.5 * vdd, start),
            "rise": float(measure.transition_times(time, ckl, vdd, "rise", start=start).mean()),
            "fall": float(measure.transition_times(time, ckl, vdd, "fall", start=start).mean()),
            "ring_rise": float(measure.transition_times(time, ring, vdd, "rise", start=start).mean()),
            "ring_fall": float(measure.transition_times(time, ring, vdd, "fall", start=start).mean()),
            "cpu_s": result.cpu_s}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuits", type=Path, help="folder of the circuits to measure (default: the project's)")
    parser.add_argument("--band", type=int, help="DCO band (default: the corner's 5 GHz preset)")
    parser.add_argument("--fine", type=int, help="DCO FINE code (default: the corner's 5 GHz preset)")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at once")
    options = parser.parse_args()
    corner = ngrun.corner_name()
    folder = ngrun.work_folder("tap")
    header, netlist = ngrun.corner_files(corner, folder)
    if options.circuits:
        paths = sorted(options.circuits.glob("*.sp"))
        if not paths:
            raise TapError(f"no circuits in {options.circuits}")
        netlist.write_text("".join(path.read_text() + "\n" for path in paths))
    text = netlist.read_text()
    band, fine = PRESETS.get(corner, PRESETS["tt"])
    band = band if options.band is None else options.band
    fine = fine if options.fine is None else options.fine

    groups = devices(text)
    cases = sigma_shifts(groups)
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        jobs = {name: pool.submit(run_case, header, text, folder / name, band, fine, shifts, 5e9)
                for name, shifts in cases.items()}
        results = {name: job.result() for name, job in jobs.items()}
    nominal = results["nominal"]
    shares, total = duty_sigma({name: result["duty"] for name, result in results.items()})

    print(f"# CKL tap at {corner} (schematic), band {band}, FINE {fine}, {nominal['frequency'] / 1e9:.4f} GHz, "
          f"CKL into the FDCC in reset, the disabled prescaler and the TDC's input select")
    print("# devices: " + ", ".join(f"{stage} {polarity}: {len(names)}" for (stage, polarity), names in sorted(groups.items())))
    for group, share in shares.items():
        print(f"# duty shift per sigma, {group.replace('_', ' ')}: {100 * share:+.3f} %")
    figures = {
        "frequency_ghz": f"{nominal['frequency'] / 1e9:.4f}",
        "duty_pct": f"{100 * nominal['duty']:.2f}",
        "ring_duty_pct": f"{100 * nominal['ring_duty']:.2f}",
        "duty_sigma_pct": f"{100 * total:.3f}",
        "packet_sigma_pct": f"{200 * total:.3f}",
        "ckl_rise_ps": f"{nominal['rise'] * 1e12:.2f}",
        "ckl_fall_ps": f"{nominal['fall'] * 1e12:.2f}",
        "ring_rise_ps": f"{nominal['ring_rise'] * 1e12:.2f}",
        "ring_fall_ps": f"{nominal['ring_fall'] * 1e12:.2f}",
        "cpu_s": f"{sum(result['cpu_s'] for result in results.values()):.1f}",
    }
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (TapError, ngrun.SimulationError, measure.MeasureError) as problem:
        print(f"tap bench stopped: {problem}", file=sys.stderr)
        sys.exit(1)
