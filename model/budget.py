"""Linear loop at the REF rate and the random-jitter budget by source, an estimate from the model."""

import io
import math

import numpy as np

BAND = (10e3, 100e6)
GAIN_FRACTION = 8
ALPHA_FRACTION = 16
BETA_FRACTION = 20

# The integrator adds the registered error a cycle after the proportional path has used it.
INTEGRAL_LAG = 1

LOOP_KEYS = ("f_ref", "modulus", "f_out", "t_inv", "kdco_hz", "gain_code", "alpha", "beta", "quantiser_gain",
             "fine_step_hz")
NOISE_KEYS = ("dco_pn_1mhz_dbc", "dco_flicker_corner_hz", "window_white_ps", "window_flicker_ps",
              "supply_ps_per_mv", "supply_density_v2_hz", "fdcc_jitter_ps")
SOURCES = ("dco", "tdc_quantisation", "window_white", "window_flicker", "fine_dac", "fdcc_retiming")
SUPPLY_SOURCES = ("window_supply", "dco_supply")

# The specification's jitter limit and its stretch goal, ps rms
JITTER_LIMIT_PS, JITTER_GOAL_PS = 5.0, 4.0

# Supply-noise allowance on the VDD that the DCO and the TDC share: white from 0 to f_ref / 2, the band
# that the TDC's REF-rate samples see. 8e-15 V^2/Hz (89.4 nV/rtHz) is 1 mV rms over 125 MHz.
SUPPLY_DENSITY_V2_HZ = 8e-15


class BudgetError(ValueError):
    pass


# Input checks

def _number(table, key, where):
    if not isinstance(table, dict):
        raise BudgetError(f"{where} is {type(table).__name__}, not a dict of figures")
    if key not in table:
        raise BudgetError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise BudgetError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise BudgetError(f"{where}: {key} = {value} is not finite")
    return float(value)


def _positive(table, key, where):
    value = _number(table, key, where)
    if not value > 0:
        raise BudgetError(f"{where}: {key} = {value} must be positive")
    return value


def _not_negative(table, key, where):
    value = _number(table, key, where)
    if value < 0:
        raise BudgetError(f"{where}: {key} = {value} must not be negative")
    return value


def loop_figures(loop):
    """Checked loop figures as floats, with the early fraction of a FINE update."""
    figures = {key: _positive(loop, key, "loop") for key in LOOP_KEYS if key != "kdco_hz"}
    figures["kdco_hz"] = _number(loop, "kdco_hz", "loop")
    if not figures["kdco_hz"] < 0:
        raise BudgetError(f"loop: kdco_hz = {figures['kdco_hz']:.4g} must be negative, because the loop filter "
                          "raises FINE to slow the DCO")
    if figures["modulus"] != round(figures["modulus"]):
        raise BudgetError(f"loop: modulus = {figures['modulus']} is not a whole number")
    if not math.isclose(figures["f_out"], figures["modulus"] * figures["f_ref"], rel_tol=1e-6):
        raise BudgetError(f"loop: f_out = {figures['f_out']:.6g} Hz is not modulus x f_ref = "
                          f"{figures['modulus'] * figures['f_ref']:.6g} Hz")

    # A FINE update lands core_delay after the REF rise, and the FB edge that the TDC samples
    # sits fb_delay after it, so that much of the FB period already runs on the new code.
    timing = [key for key in ("core_delay", "fb_delay") if key in loop]
    if len(timing) == 1:
        raise BudgetError(f"loop: {timing[0]} is given without {({'core_delay', 'fb_delay'} - set(timing)).pop()}")
    figures["early"] = 0.0
    if timing:
        early = (_number(loop, "fb_delay", "loop") - _number(loop, "core_delay", "loop")) * figures["f_ref"]
        if not 0 <= early < 1:
            raise BudgetError(f"loop: fb_delay - core_delay is {early:.3f} of a REF period, outside 0 to 1")
        figures["early"] = early
    return figures


def noise_figures(loop):
    if "noise" not in loop:
        raise BudgetError("loop: noise is missing")
    noise = loop["noise"]
    figures = {key: _not_negative(noise, key, "noise") for key in NOISE_KEYS if key != "dco_pn_1mhz_dbc"}
    figures["dco_pn_1mhz_dbc"] = _number(noise, "dco_pn_1mhz_dbc", "noise")
    if not figures["dco_pn_1mhz_dbc"] < 0:
        raise BudgetError(f"noise: dco_pn_1mhz_dbc = {figures['dco_pn_1mhz_dbc']} dBc/Hz must be negative")

    # the DCO's pushing, Hz a volt of its supply, either sign
    figures["dco_supply_hz_per_v"] = _number(noise, "dco_supply_hz_per_v", "noise")
    return figures


def supply_rms_mv(density_v2_hz, f_ref):
    """RMS of the supply allowance over its band, 0 to f_ref / 2, in mV."""
    return math.sqrt(density_v2_hz * f_ref / 2) * 1e3


# Loop gains

def path_gains(loop):
    """Proportional and integral gains in FINE codes per TDC code, and per cycle of loop phase."""
    figures = loop_figures(loop)
    gain = figures["gain_code"]
    kp = gain * figures["alpha"] / 2 ** ALPHA_FRACTION
    ki = gain * figures["beta"] / 2 ** BETA_FRACTION

    # time that one FINE code held for a REF period moves the FB edge
    seconds_per_code = -figures["kdco_hz"] / (figures["f_ref"] * figures["f_out"])
    scale = figures["quantiser_gain"] * seconds_per_code / figures["t_inv"]
    return {"kp": kp, "ki": ki, "loop_kp": kp * scale, "loop_ki": ki * scale, "early": figures["early"]}


def nominal_gain_code(t_inv, f_out, kdco_hz, f_ref):
    """G = t_inv f_out / (|K_dco| T_ref) as the logic's Q4.8 code."""
    return round(t_inv * f_out * f_ref / abs(kdco_hz) * 2 ** GAIN_FRACTION)


# Transfer functions

def _delay(f, f_ref):
    return np.exp(-2j * np.pi * np.asarray(f, dtype=float) / f_ref)


def dco_response(loop, f):
    """D = (early + (1 - early) z^-1) / (1 - z^-1), the DCO integrating FINE into FB edge time."""
    figures = loop_figures(loop)
    w = _delay(f, figures["f_ref"])
    early = figures["early"]
    return (early + (1 - early) * w) / (1 - w)


def filter_response(loop, f):
    """C = kp z^-1 + ki z^-(1 + lag) / (1 - z^-1) in FINE codes per TDC code."""
    gains = path_gains(loop)
    w = _delay(f, loop_figures(loop)["f_ref"])
    return gains["kp"] * w + gains["ki"] * w ** (1 + INTEGRAL_LAG) / (1 - w)


def open_loop(loop, f):
    """L = (q / t_inv) C (|K_dco| T_ref / f_out) D."""
    figures = loop_figures(loop)
    seconds_per_code = -figures["kdco_hz"] / (figures["f_ref"] * figures["f_out"])
    tdc = figures["quantiser_gain"] / figures["t_inv"]
    return tdc * filter_response(loop, f) * seconds_per_code * dco_response(loop, f)


def closed_loop(loop, f):
    """REF phase to output phase, both in seconds."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def error_transfer(loop, f):
    return 1 / (1 + open_loop(loop, f))


def characteristic_roots(loop):
    """Roots in z^-1 of (1 - w)^2 + (early + (1 - early) w) (Kp w (1 - w) + Ki w^(1 + lag))."""
    gains = path_gains(loop)
    early = gains["early"]
    poly = np.polynomial.polynomial
    filter_part = poly.polyadd(poly.polymul([0, gains["loop_kp"]], [1, -1]),
                               [0] * (1 + INTEGRAL_LAG) + [gains["loop_ki"]])
    total = poly.polyadd(poly.polymul([1, -1], [1, -1]), poly.polymul([early, 1 - early], filter_part))
    return poly.polyroots(total)


def stable(loop):
    return bool(np.all(np.abs(characteristic_roots(loop)) > 1 + 1e-12))


def closed_loop_linear(loop, points=4000):
    """Bandwidth at -3 dB of |H| and its peak, from the linear loop."""
    figures = loop_figures(loop)
    if not stable(loop):
        raise BudgetError(f"the linear loop is unstable (alpha {figures['alpha']:g}, beta {figures['beta']:g}, "
                          f"G {figures['gain_code']:g}, quantiser gain {figures['quantiser_gain']:g})")
    f = np.geomspace(1e-6 * figures["f_ref"], 0.5 * figures["f_ref"], points)
    magnitude = np.abs(closed_loop(loop, f))
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < 1 / math.sqrt(2))[0]
    if not below.size:
        raise BudgetError(f"|H| stays above -3 dB up to f_ref / 2 = {f[-1] / 1e6:.1f} MHz")
    high = peak + int(below[0])
    low = high - 1

    # interpolate the crossing in log f and dB
    level = 20 * np.log10(magnitude[[low, high]])
    share = (-10 * math.log10(2) - level[0]) / (level[1] - level[0])
    bandwidth = math.exp(math.log(f[low]) + share * math.log(f[high] / f[low]))
    return {"bw_mhz": bandwidth / 1e6, "peaking_db": float(20 * np.log10(max(magnitude[peak], 1.0)))}


def scaled(loop, gain_scale):
    """The loop with both path gains scaled, as a TDC or DCO gain error would."""
    return loop | {"quantiser_gain": loop["quantiser_gain"] * gain_scale}


def usable_gain_range(loop, bw_mhz=(5.6, 10.4), peaking_db=1.5, steps=40):
    """Scales of the loop gain between which bandwidth and peaking stay inside their limits."""

    def fits(scale):
        try:
            figures = closed_loop_linear(scaled(loop, scale))
        except BudgetError:
            return False
        return bw_mhz[0] <= figures["bw_mhz"] <= bw_mhz[1] and figures["peaking_db"] <= peaking_db

    if not fits(1.0):
        raise BudgetError(f"the nominal loop misses the limits: {closed_loop_linear(loop)}")

    # bisect each edge
    edges = []
    for outside in (0.05, 4.0):
        inside = 1.0
        if fits(outside):
            raise BudgetError(f"the loop still fits at {outside} of nominal gain, so the range has no edge there")
        for _ in range(steps):
            middle = math.sqrt(inside * outside)
            inside, outside = (middle, outside) if fits(middle) else (inside, middle)
        edges.append(inside)

    limits = {}
    for name, scale in zip(("low", "high"), edges):
        figures = closed_loop_linear(scaled(loop, scale))
        limits[name] = scale
        limits[f"{name}_bw_mhz"] = figures["bw_mhz"]
        limits[f"{name}_peaking_db"] = figures["peaking_db"]
    return limits


# Noise spectra

def integrate_jitter(f, l_dbc_hz, f_low, f_high, f_out):
    """RMS jitter in ps at f_out of a single-sideband phase noise L(f), counting both sidebands.

    Between points the spectrum is taken as a power law, which is exact for the flat, 1/f^2 and
    1/f^3 parts that phase noise is made of.
    """
    f = np.asarray(f, dtype=float)
    level = np.asarray(l_dbc_hz, dtype=float)
    if f.ndim != 1 or f.shape != level.shape:
        raise BudgetError(f"frequencies {f.shape} and levels {level.shape} must be one-dimensional and equal")
    if f.size < 2:
        raise BudgetError(f"a spectrum needs at least two points, got {f.size}")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(level)):
        raise BudgetError("the spectrum holds a NaN or infinite value")
    if not f[0] > 0 or not np.all(np.diff(f) > 0):
        raise BudgetError("frequencies must be positive and strictly increasing")
    for name, value in (("f_low", f_low), ("f_high", f_high), ("f_out", f_out)):
        if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{name} = {value!r} must be a positive number")
    if not f_low < f_high:
        raise BudgetError(f"f_low = {f_low:.4g} Hz is not below f_high = {f_high:.4g} Hz")
    if f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9):
        raise BudgetError(f"the band {f_low:.4g} to {f_high:.4g} Hz reaches outside the spectrum's "
                          f"{f[0]:.4g} to {f[-1]:.4g} Hz")

    # cut to the band in log-log
    log_f = np.log(f)
    edges = np.log([max(f_low, f[0]), min(f_high, f[-1])])
    inner = (log_f > edges[0]) & (log_f < edges[1])
    log_f = np.concatenate(([edges[0]], log_f[inner], [edges[1]]))
    log_s = np.interp(log_f, np.log(f), level * math.log(10) / 10)

    # exact power-law pieces
    width = np.diff(log_f)
    slope = np.diff(log_s) / width
    start = np.exp(log_s[:-1] + log_f[:-1])
    exponent = (slope + 1) * width
    factor = np.where(np.abs(exponent) > 1e-9, np.expm1(exponent) / np.where(exponent == 0, 1, exponent), 1.0)
    area = float(np.sum(start * width * factor))
    return math.sqrt(2 * area) / (2 * math.pi * f_out) * 1e12


def dco_free_running(noise, f):
    """Free-running DCO phase noise (rad^2/Hz, single sideband), 1/f^2 with a 1/f^3 part below the corner."""
    corner = noise["dco_flicker_corner_hz"]
    shape = (1e6 / f) ** 2 * (1 + corner / f) / (1 + corner / 1e6)
    return 10 ** (noise["dco_pn_1mhz_dbc"] / 10) * shape


def source_spectra(loop, f):
    """Output phase noise of every source, single sideband in rad^2/Hz, at the output carrier."""
    figures = loop_figures(loop)
    noise = noise_figures(loop)
    f = np.asarray(f, dtype=float)
    period = 1 / figures["f_ref"]
    to_phase = (2 * np.pi * figures["f_out"]) ** 2
    through_loop = np.abs(closed_loop(loop, f)) ** 2
    shaped_error = np.abs(error_transfer(loop, f)) ** 2

    # white per-sample time jitter s^2 becomes s^2 T two-sided, which is L(f) for phase
    def sampled(variance):
        return to_phase * variance * period * through_loop

    # Quantisation is referred to the TDC input, so a quantiser gain below 1 raises it while it
    # lowers the loop gain. The code-edge set point with dither keeps it close to white.
    quantisation = (figures["t_inv"] / figures["quantiser_gain"]) ** 2 / 12

    # flicker given as its rms over the standard band, one-sided 1/f
    flicker = (noise["window_flicker_ps"] * 1e-12) ** 2 / math.log(BAND[1] / BAND[0])

    # FINE = floor(x + u) errs with a variance of r (1 - r) code^2 at a fraction r, so we take the
    # worst, 1/4. One code held a cycle moves the FB edge by fine_step T / f_out.
    fine_time = figures["fine_step_hz"] * period / figures["f_out"]
    fine_dac = to_phase * 0.25 * fine_time ** 2 * period * np.abs(dco_response(loop, f)) ** 2 * shaped_error

    return {"dco": dco_free_running(noise, f) * shaped_error,
            "tdc_quantisation": sampled(quantisation),
            "window_white": sampled((noise["window_white_ps"] * 1e-12) ** 2),
            "window_flicker": to_phase * flicker / (2 * f) * through_loop,
            "fine_dac": fine_dac,
            "fdcc_retiming": sampled((noise["fdcc_jitter_ps"] * 1e-12) ** 2)}


def supply_spectra(loop, f):
    """Output phase noise from the supply allowance through the TDC window and the DCO's pushing.

    The window takes the supply's rms over the REF band on every sample. On the DCO a supply density S
    is white FM, L(f) = K^2 S / (2 f^2) for a pushing of K Hz a volt, which the loop high-passes as it
    does the DCO's own noise."""
    figures = loop_figures(loop)
    noise = noise_figures(loop)
    f = np.asarray(f, dtype=float)
    density = noise["supply_density_v2_hz"]
    window_ps = noise["supply_ps_per_mv"] * supply_rms_mv(density, figures["f_ref"])
    to_phase = (2 * np.pi * figures["f_out"]) ** 2
    window = to_phase * (window_ps * 1e-12) ** 2 / figures["f_ref"] * np.abs(closed_loop(loop, f)) ** 2
    inside = f <= figures["f_ref"] / 2
    dco = np.where(inside, noise["dco_supply_hz_per_v"] ** 2 * density / (2 * f ** 2), 0.0)
    return {"window_supply": window, "dco_supply": dco * np.abs(error_transfer(loop, f)) ** 2}


def _decibels(spectrum):
    return 10 * np.log10(np.maximum(spectrum, 1e-300))


def jitter_budget(loop, f_low=BAND[0], f_high=BAND[1], points=2001):
    """Integrated random jitter by source; the steady state's limit cycle is not part of it.

    total_ps holds the device noise of the loop's blocks, its quantisation and dither. The supply terms
    stand beside it at the stated density, with the densities at which the total with them reaches the
    limit and the goal."""
    figures = loop_figures(loop)
    if f_high >= 0.5 * figures["f_ref"]:
        raise BudgetError(f"f_high = {f_high / 1e6:.1f} MHz must stay below f_ref / 2, where the sampled "
                          "loop's spectra fold")
    if not stable(loop):
        raise BudgetError("the linear loop is unstable, so it has no noise budget")
    f = np.geomspace(f_low, f_high, points)
    spectra = source_spectra(loop, f)
    psd = {name: _decibels(spectrum) for name, spectrum in spectra.items()}
    sources = {name: integrate_jitter(f, level, f_low, f_high, figures["f_out"]) for name, level in psd.items()}
    total = math.sqrt(sum(value ** 2 for value in sources.values()))
    if not total > 0:
        raise BudgetError("every noise figure is zero, so there is no budget to share")

    # Both supply terms grow as the density, so the density that brings the total with them to a
    # limit follows from the terms at the stated density.
    density = noise_figures(loop)["supply_density_v2_hz"]
    supplies = supply_spectra(loop, f)
    supply = {name: integrate_jitter(f, _decibels(spectrum), f_low, f_high, figures["f_out"])
              for name, spectrum in supplies.items()}
    if density > 0:
        per_density = sum(value ** 2 for value in supply.values()) / density
    else:
        unit = supply_spectra(loop | {"noise": dict(loop["noise"], supply_density_v2_hz=1.0)}, f)
        per_density = sum(integrate_jitter(f, _decibels(spectrum), f_low, f_high, figures["f_out"]) ** 2
                          for spectrum in unit.values())
    reaching = {}
    for limit in (JITTER_LIMIT_PS, JITTER_GOAL_PS):
        spare = limit ** 2 - total ** 2
        reaching[limit] = max(spare, 0.0) / per_density if per_density > 0 else math.inf
    return {"total_ps": total,
            "sources": sources,
            "shares": {name: value ** 2 / total ** 2 for name, value in sources.items()},
            "supply": supply,
            "supply_density_v2_hz": density,
            "total_with_supply_ps": math.sqrt(total ** 2 + sum(value ** 2 for value in supply.values())),
            "density_reaching": reaching,
            "frequencies": f,
            "psd": psd,
            "supply_psd": {name: _decibels(spectrum) for name, spectrum in supplies.items()},
            "total_psd": _decibels(sum(spectra.values()))}


# Plot

LABELS = {"dco": "DCO", "tdc_quantisation": "TDC quantisation", "window_white": "TDC window, white",
          "window_flicker": "TDC window, flicker", "window_supply": "TDC window, supply",
          "fine_dac": "fine DAC dither", "fdcc_retiming": "FDCC retiming", "dco_supply": "DCO, supply"}


def plot_sources(result, path, run):
    """Phase noise by source and the total as a small PNG; returns the title."""
    if not isinstance(run, str) or not run.strip():
        raise BudgetError(f"the run name {run!r} must be a non-empty string")
    for key in ("total_ps", "sources", "frequencies", "psd", "total_psd"):
        if key not in result:
            raise BudgetError(f"the budget result has no {key}")
    f = np.asarray(result["frequencies"], dtype=float)
    curves = dict(result["psd"]) | dict(result.get("supply_psd", {})) | {"total": result["total_psd"]}
    for name, level in curves.items():
        level = np.asarray(level, dtype=float)
        if level.shape != f.shape or not np.all(np.isfinite(level)):
            raise BudgetError(f"the {name} spectrum does not match the frequencies or is not finite")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    # a few hundred points keep the file small
    keep = np.unique(np.linspace(0, f.size - 1, min(f.size, 300)).round().astype(int))
    title = (f"{run}: phase noise by source, model estimate, {result['total_ps']:.2f} ps rms "
             f"{_hertz(f[0])} to {_hertz(f[-1])}")
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    try:
        for name, level in result["psd"].items():
            label = f"{LABELS.get(name, name)} {result['sources'][name]:.2f} ps"
            axes.semilogx(f[keep], np.asarray(level)[keep], linewidth=1, label=label)
        axes.semilogx(f[keep], np.asarray(result["total_psd"])[keep], color="black", linewidth=1.6, label="total")
        top = float(np.max(result["total_psd"]))

        # supply terms beside the total, at the stated density
        for name, level in result.get("supply_psd", {}).items():
            label = f"{LABELS.get(name, name)} {result['supply'][name]:.2f} ps (beside)"
            axes.semilogx(f[keep], np.asarray(level)[keep], linewidth=1, linestyle="--", label=label)
            top = max(top, float(np.max(level)))
        axes.set_ylim(top - 60, top + 5)
        axes.set_xlim(f[0], f[-1])
        axes.set_xlabel("offset from the carrier (Hz)")
        axes.set_ylabel("L(f) (dBc/Hz)")
        axes.set_title(title, fontsize=7)
        axes.grid(True, which="major", linewidth=0.4)
        axes.legend(fontsize=6, loc="lower left")
        figure.tight_layout()

        # an adaptive palette keeps the PNG near a fifth of its full-colour size
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=100)
    finally:
        pyplot.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, format="PNG", optimize=True)
    return title


def _hertz(value):
    for unit, scale in (("MHz", 1e6), ("kHz", 1e3)):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"
