"""Run cosim_check.sp: loop_core under d_cosim must move FINE by the loop filter's first step."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).with_name("cosim_check.sp")
STOP = 40e-9

# Core parameters for this check, and the thermometer position the deck drives
PARAMETERS = {"G": 2048, "ALPHA": 36, "BETA": 10, "ALPHA_SHIFT": 0, "BETA_SHIFT": 0, "FINE_PRESET": 256,
              "SET_POINT": 24}
POSITION = 30
# low byte of the filter's LFSR after its first REF cycle out of reset, from 0xACE1
FIRST_DITHER = 0xE4

FINE = [f"fine{bit}" for bit in range(9)]
ERROR = [f"err{bit}" for bit in range(7)]


class CosimError(RuntimeError):
    pass


def first_step(position):
    """FINE step of the second update after reset. The first one holds the preset, because the gain
    products start at 0; the second has the proportional term of the half-code error, one integral
    step and the first dither, floored in Q.21."""
    error = 2 * position - 2 * PARAMETERS["SET_POINT"] - 1
    kp = PARAMETERS["G"] * PARAMETERS["ALPHA"]
    ki = PARAMETERS["G"] * PARAMETERS["BETA"]
    return (16 * error * kp + error * ki + (FIRST_DITHER << 13)) >> 21


def build(folder):
    settings = [f"{name}={value}" for name, value in PARAMETERS.items()]
    subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "cosim", f"COSIM_VVP={folder / 'loop_core.vvp'}", *settings],
                   check=True)


def word(data, names, index, vdd):
    """Unsigned value of the bits named LSB first at one time point."""
    levels = [data[name][index] for name in names]
    if any(vdd * 0.2 < level < vdd * 0.8 for level in levels):
        raise CosimError(f"a bit of {names[0][:-1]} is between levels at {data['time'][index]:.4g} s")
    return sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)


def run(corner="tt", folder=None):
    folder = Path(folder) if folder else Path("/tmp/rtl/cosim") / corner
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = ngrun.corner_files(corner, folder)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    build(folder)
    vdd = ngrun.corner_vdd(corner)

    result = ngrun.run(DECK.read_text(), folder, STOP, vectors=["ref_a", "reset_a", *FINE, *ERROR])
    data = result.data
    time = data["time"]

    # The synchroniser lets the core out of reset at the second REF edge after release,
    # which is where the first TDC sample is taken. The next edge makes the first update, which
    # holds the preset, and the one after it the first step.
    edges = measure.crossings(time, data["ref_a"], vdd / 2, "rise")
    releases = measure.crossings(time, data["reset_a"], vdd / 2, "rise")
    if len(releases) != 1:
        raise CosimError(f"expected one reset release, found {len(releases)}")
    after = edges[edges > releases[0]]
    if len(after) < 5:
        raise CosimError("the run holds too few REF edges after reset")
    period = after[1] - after[0]
    first_sample, first_update, update = after[1], after[2], after[3]

    held = numpy.searchsorted(time, first_update + period / 2)
    before = numpy.searchsorted(time, update - period / 2)
    later = numpy.searchsorted(time, update + period / 2)
    figures = {
        "fine_first_update": word(data, FINE, held, vdd),
        "fine_before": word(data, FINE, before, vdd),
        "fine_after": word(data, FINE, later, vdd),
        "error_after": word(data, ERROR, later, vdd),
        "first_sample_ns": first_sample * 1e9,
        "update_ns": update * 1e9,
        "cpu_s": result.cpu_s,
        "ms_per_step": result.ms_per_step,
    }
    if figures["error_after"] >= 64:
        figures["error_after"] -= 128
    figures["step"] = figures["fine_after"] - figures["fine_before"]

    error = POSITION - PARAMETERS["SET_POINT"]
    expected = {"fine_first_update": PARAMETERS["FINE_PRESET"], "fine_before": PARAMETERS["FINE_PRESET"],
                "error_after": error, "step": first_step(POSITION)}
    misses = [f"{name} = {figures[name]}, expected {value}" for name, value in expected.items() if figures[name] != value]
    return figures, misses


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    figures, misses = run(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if misses:
        raise SystemExit("cosim check failed: " + "; ".join(misses))
    print(f"cosim check passed: loop_core RTL under d_cosim, deck cosim_check.sp at {corner}")


if __name__ == "__main__":
    main()
