"""The loop model's block figures at one corner: tuning curves for the plant, drift sensitivities and the cold start."""

import json
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
BANDS = 32
# The bands step by a nearly constant amount, so three measured bands and a parabola give the others
# within a fraction of a band step. The logic's own counts decide the band and its codes in the cold start,
# and the band it picks is measured again.
CURVE_BANDS = (0, 16, 31)
SUPPLY_STEP = 0.035
TEMPERATURE_STEP = 40.0


class FitError(RuntimeError):
    pass


# tuning curves

def curves_through(measured, bands=BANDS):
    """GHz at FINE 0 and at FINE 511 for every band, from a parabola through the measured bands of each end."""
    if len(measured) < 3:
        raise FitError(f"{len(measured)} measured bands, three or more needed for the tuning curves")
    codes = sorted(measured)
    for band in codes:
        top, bottom = measured[band]
        if not (numpy.isfinite(top) and numpy.isfinite(bottom) and top > bottom > 0):
            raise FitError(f"band {band} must run slower at FINE 511 than at FINE 0, and both must be positive")
    index = numpy.arange(bands)
    ends = []
    for end in (0, 1):
        fit = numpy.polyfit(codes, [measured[band][end] for band in codes], 2)
        ends.append(numpy.polyval(fit, index) / 1e9)
    if numpy.any(numpy.diff(ends[0]) <= 0) or numpy.any(ends[1] >= ends[0]):
        raise FitError("the fitted tuning curves are not monotonic in BAND")
    return [float(value) for value in ends[0]], [float(value) for value in ends[1]]


def band_curves(header, netlist, folder, workers=2, bands=CURVE_BANDS):
    """Measured tuning-curve ends at a few bands, {band: (Hz at FINE 0, Hz at FINE 511)}."""
    return dco.sweep(header, netlist, Path(folder), bands, workers)


# drift

def shifted_header(header, folder, vdd=None, temperature=None):
    """The corner header with its supply or its temperature moved."""
    text = Path(header).read_text()
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd:.4f}", text)
        if count != 1:
            raise FitError(f"{header} sets the supply {count} times, once expected")
    if temperature is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature:g}", text)
        if count != 1:
            raise FitError(f"{header} sets the temperature {count} times, once expected")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(text)
    return path


def sensitivities(header, netlist, folder, band, fine, f_guess, vdd, temperature):
    """DCO frequency slopes at a band and code: Hz a volt of supply and Hz a kelvin.

    The supply moves by SUPPLY_STEP either side and the temperature by TEMPERATURE_STEP towards the
    middle of the range, so every run stays inside the specification's ranges."""
    folder = Path(folder)
    runs = {}
    for name, shift in (("low", -SUPPLY_STEP), ("high", SUPPLY_STEP)):
        moved = shifted_header(header, folder / f"supply_{name}", vdd=vdd + shift)
        runs[name] = dco.frequency(moved, netlist, folder / f"supply_{name}", band, fine, f_guess)[0]
    step = -TEMPERATURE_STEP if temperature > 42.5 else TEMPERATURE_STEP
    moved = shifted_header(header, folder / "temperature", temperature=temperature + step)
    warm = dco.frequency(moved, netlist, folder / "temperature", band, fine, f_guess)[0]
    centre = dco.frequency(header, netlist, folder / "centre", band, fine, f_guess)[0]
    return {"hz_per_v": (runs["high"] - runs["low"]) / (2 * SUPPLY_STEP), "hz_per_k": (warm - centre) / step,
            "f_hz": centre}


# cold start through the logic bench

def plant_text(corner, top_ghz, bottom_ghz, trims, stage_delay, offset):
    """A plant file for the logic bench, fitted at this corner.

    trims: {split: (f_ck in Hz, the FDCC trim's figures)} for two splits"""
    if len(trims) != 2:
        raise FitError("the plant needs FDCC trims at two splits")
    lines = [f"# arkclockdiv plant at {corner}, written by the model bench from its own block runs (schematic)",
             f'corner = "{corner}"', "", "[dco]",
             "top_ghz = [" + ", ".join(f"{value:.5f}" for value in top_ghz) + "]",
             "bottom_ghz = [" + ", ".join(f"{value:.5f}" for value in bottom_ghz) + "]", "", "[fdcc]",
             f"fit_splits = [{', '.join(str(split) for split in sorted(trims, reverse=True))}]"]
    first = trims[max(trims)][1]
    lines += [f"rise_delay_ps = {first['fb_rise_delay'] * 1e12:.3f}", f"fall_delay_ps = {first['fb_fall_delay'] * 1e12:.3f}"]
    for split in sorted(trims, reverse=True):
        f_ck, trim = trims[split]
        lines += ["", "[[fdcc.window]]", f"split = {split}", f"f_ghz = {f_ck / 1e9:.4f}", f"ichg = {trim['ichg']}",
                  f"idis = {trim['idis']}",
                  f"charge_pct = [{trim['charge_pct'][0]:.3f}, {trim['charge_pct'][1]:.3f}]",
                  f"discharge_pct = [{trim['discharge_pct'][0]:.3f}, {trim['discharge_pct'][1]:.3f}]"]
    lines += ["", "[tdc]", f"stage_delay_ps = {stage_delay * 1e12:.4f}", f"offset_ps = {offset * 1e12:.3f}", ""]
    return "\n".join(lines)


def cold_start(folder, plant_path, split):
    """Reset to LOCKED with the RTL's sequencer around the fitted plant: lock time in us and the logic's G."""
    import logic

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = folder / "cold_start.toml"
    cases.write_text(f'[[case]]\nname = "cold_start"\nkind = "cold_start"\ncorner = "fitted"\n'
                     f'split = [{split[0]}, {split[1]}]\nplant = "{Path(plant_path).resolve()}"\n')
    results = folder / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    try:
        logic.simulate(folder, ROOT / "rtl", cases, results)
    except SystemExit as stop:
        raise FitError(f"the cocotb runner stopped with {stop.code}; see {folder}") from None
    return cold_start_result(results)


def cold_start_result(path):
    """Lock time and G from the logic bench's result line of the cold start; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"the cold start wrote no result at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise FitError(f"the cold start wrote {len(lines)} result lines, one expected")
    try:
        entry = json.loads(lines[0])
        status, checks, figures = entry["status"], entry["checks"], entry["figures"]
    except (ValueError, KeyError, TypeError) as problem:
        raise FitError(f"the cold start's result is unreadable: {problem}") from None
    if status != "done":
        raise FitError(f"the cold start did not finish: {entry.get('message', status)[:300]}")
    missed = [check["name"] for check in checks if not check["passed"]]
    if "lock_us" not in figures or "gain" not in figures:
        raise FitError(f"the cold start did not lock ({', '.join(missed) or 'no figures'})")
    lock_us, gain = figures["lock_us"], figures["gain"]
    if not (isinstance(lock_us, (int, float)) and lock_us > 0 and isinstance(gain, int) and 0 < gain < 4096):
        raise FitError(f"the cold start gave lock time {lock_us!r} and G {gain!r}")
    return {"lock_us": float(lock_us), "gain": gain, "missed": missed, "figures": figures}


# noise figures

DEVICE_NOISE = (("dco_noise", ("dco_pn_1mhz_dbc", "dco_flicker_corner_hz")),
                ("window", ("window_white_ps", "window_flicker_ps", "supply_ps_per_mv")),
                ("retiming", ("fdcc_jitter_ps",)))


def noise_inputs(blocks, density_v2_hz):
    """Noise figures for the loop model and for the jitter budget from this corner's block runs.

    The loop model's runs carry device noise alone. The budget also takes the supply density that the
    TDC window and the DCO share, and the DCO's pushing from the drift run."""
    device = {}
    for part, keys in DEVICE_NOISE:
        figures = blocks.get(part)
        if not isinstance(figures, dict):
            raise FitError(f"the noise run {part} gave no figures")
        for key in keys:
            value = figures.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not numpy.isfinite(value):
                raise FitError(f"the noise run {part} gave {key} = {value!r}, not a finite number")
            device[key] = float(value)
    pushing = blocks.get("drift", {}).get("hz_per_v") if isinstance(blocks.get("drift"), dict) else None
    if isinstance(pushing, bool) or not isinstance(pushing, (int, float)) or not numpy.isfinite(pushing) or pushing == 0:
        raise FitError(f"the drift run gave the DCO's pushing as {pushing!r} Hz/V, not a finite number other than 0")
    if isinstance(density_v2_hz, bool) or not isinstance(density_v2_hz, (int, float)) or not density_v2_hz >= 0:
        raise FitError(f"the supply density {density_v2_hz!r} V^2/Hz must be a number, 0 or more")
    loop = device | {"supply_noise_mv": 0.0}
    budget = device | {"supply_density_v2_hz": float(density_v2_hz), "dco_supply_hz_per_v": float(pushing)}
    return loop, budget


# the model at this corner

def corner_temperature(header):
    match = re.search(r"(?m)^\.temp\s+(\S+)", Path(header).read_text())
    if not match:
        raise FitError(f"{header} sets no temperature")
    return float(match.group(1))


def load_model(name):
    """A module of model/ by its path, since benches/ has modules of the same names."""
    import importlib.util

    if f"model_{name}" in sys.modules:
        return sys.modules[f"model_{name}"]
    model_folder = str(ROOT / "model")
    if model_folder not in sys.path:
        sys.path.append(model_folder)
    spec = importlib.util.spec_from_file_location(f"model_{name}", ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[f"model_{name}"] = module
    spec.loader.exec_module(module)
    return module
