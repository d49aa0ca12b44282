#!/usr/bin/env python3
"""Phase-domain loop at the REF rate: the TDC, the RTL loop filter and lock detector, and the DCO's code table."""

import argparse
import math
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

FINE_TOP = 511
STAGES = 48
SET_CODE = 24
LOCK_TOLERANCE = 4
RAIL_LOW, RAIL_HIGH = 32, 479
LFSR_SEED = 0xACE1
TRACKING_LOCK_COUNT = 64

# the specification's bandwidth row and its centre
BANDWIDTH_LOW_MHZ, BANDWIDTH_MHZ, BANDWIDTH_HIGH_MHZ = 5.6, 8.0, 10.4
PEAKING_LIMIT_DB = 1.5
TONE_LIMIT_DBC = -35.0
# Idle tones: a line counts when it stands this far above its neighbours' median, which noise alone
# reaches about once in 10^9 bins, and the records are long enough to put the floor under the limit.
TONE_HEIGHT_DB = 15.0
TONE_NEIGHBOURS = 32
TONE_BAND_LOW_HZ = 0.2e6
IDLE_CYCLES = 65536

# the transistor loop bench's settling run
BENCH_CYCLES = 40
BENCH_LOCK_COUNT = 16
# half codes about the set point's code edge, as the bench reads them
SETTLE_TOLERANCE = 5
SETTLE_TAIL = 8

NOISE_KEYS = ("dco_pn_1mhz_dbc", "dco_flicker_corner_hz", "window_white_ps", "window_flicker_ps",
              "supply_ps_per_mv", "supply_noise_mv", "fdcc_jitter_ps")
FLICKER_BAND = (10e3, 100e6)


class ModelError(ValueError):
    pass


# plant

@dataclass(frozen=True)
class Plant:
    f_ref: float
    modulus: int
    t_inv: float
    offset: float
    table: dict
    kdco: float
    lock_code: float
    gain_code: int
    alpha: int
    beta: int
    alpha_shift: int
    beta_shift: int
    core_delay: float
    noise: dict

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def f_out(self):
        return self.modulus * self.f_ref

    @property
    def set_delay(self):
        """FB edge after REF at the set point, the edge between codes 24 and 25."""
        return -self.offset - (SET_CODE + 1) * self.t_inv

    @property
    def new_code_fraction(self):
        """Share of an FB period at the set point that already runs on the code set at the REF edge inside it."""
        return (self.set_delay - self.core_delay) / self.period

    @property
    def half_period(self):
        """The lock detector's jump limit: half a DCO period in TDC codes."""
        return min(63, int(0.5 / self.f_out / self.t_inv))

    def frequencies(self, shift_hz=0.0):
        """DCO frequency at every FINE code, the table in its range and K_dco beyond it."""
        low, high = min(self.table), max(self.table)
        values = []
        for code in range(FINE_TOP + 1):
            if code < low:
                values.append(self.table[low] + self.kdco * (code - low))
            elif code > high:
                values.append(self.table[high] + self.kdco * (code - high))
            else:
                values.append(self.table[code])
        return [value + shift_hz for value in values]


def _figure(values, key, low=-math.inf, high=math.inf, integer=False):
    if key not in values:
        raise ModelError(f"plant figure {key} is missing")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, numpy.integer, numpy.floating)):
        raise ModelError(f"plant figure {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"plant figure {key} = {value} is not finite")
    if integer and value != int(value):
        raise ModelError(f"plant figure {key} = {value} must be a whole number")
    if not low <= value <= high:
        raise ModelError(f"plant figure {key} = {value} lies outside {low} to {high}")
    return int(value) if integer else float(value)


def _table(values):
    if "table" not in values:
        raise ModelError("plant figure table is missing")
    raw = values["table"]
    if not isinstance(raw, dict) or len(raw) < 2:
        raise ModelError("the fine table must map two or more FINE codes to Hz")
    table = {}
    for key, value in raw.items():
        try:
            code = int(key)
        except (TypeError, ValueError):
            raise ModelError(f"fine table code {key!r} is not a whole number") from None
        if not 0 <= code <= FINE_TOP or str(code) != str(key).strip():
            raise ModelError(f"fine table code {key!r} is not a FINE code from 0 to {FINE_TOP}")
        table[code] = _figure({f"table[{code}]": value}, f"table[{code}]", 1e6, 1e11)
    codes = sorted(table)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ModelError("the fine table must hold a run of adjacent codes")
    for code in codes[:-1]:
        if not table[code + 1] < table[code]:
            raise ModelError(f"the fine table does not slow down from FINE {code} to {code + 1}: "
                             f"{table[code] / 1e9:.6f} to {table[code + 1] / 1e9:.6f} GHz")
    return table


def table_lock_code(table, f_target):
    """Fractional FINE at f_target, linear in frequency between the bracketing codes."""
    codes = sorted(table)
    for code in codes[:-1]:
        if table[code + 1] <= f_target <= table[code]:
            return code + (table[code] - f_target) / (table[code] - table[code + 1])
    raise ModelError(f"the fine table from {codes[0]} to {codes[-1]} does not reach {f_target / 1e9:.6f} GHz")


def plant_from(values):
    """A Plant from a dict of figures in SI units, with a ModelError naming any figure that is missing or wrong."""
    if not isinstance(values, dict):
        raise ModelError("the plant must be given as a dict of figures")
    f_ref = _figure(values, "f_ref", 1e6, 1e10)
    modulus = _figure(values, "modulus", 1, 1000, integer=True)
    t_inv = _figure(values, "t_inv", 1e-15, 1e-10)
    offset = _figure(values, "offset", -1e-8, 1e-8)
    if not offset < 0:
        raise ModelError(f"plant figure offset = {offset} must be negative: the TDC window closes after REF")
    kdco = _figure(values, "kdco", -1e10, 1e10)
    if not kdco < 0:
        raise ModelError(f"plant figure kdco = {kdco} must be negative: the DCO slows as FINE rises")
    table = _table(values)
    lock_code = _figure(values, "lock_code", 0, FINE_TOP)
    gain_code = _figure(values, "gain_code", 1, 4095, integer=True)
    alpha = _figure(values, "alpha", 1, 255, integer=True)
    beta = _figure(values, "beta", 1, 255, integer=True)
    alpha_shift = _figure(values, "alpha_shift", 0, 7, integer=True)
    beta_shift = _figure(values, "beta_shift", 0, 7, integer=True)
    core_delay = _figure(values, "core_delay", 0, 1 / f_ref)

    raw_noise = values.get("noise")
    if not isinstance(raw_noise, dict):
        raise ModelError("plant figure noise is missing")
    noise = {}
    for key in NOISE_KEYS:
        if key == "dco_pn_1mhz_dbc":
            noise[key] = _figure(raw_noise, key, -200, 0)
            if not noise[key] < 0:
                raise ModelError(f"noise figure {key} = {noise[key]} dBc/Hz must be negative")
        else:
            noise[key] = _figure(raw_noise, key, 0, 1e9)
    unknown = set(raw_noise) - set(NOISE_KEYS)
    if unknown:
        raise ModelError(f"unknown noise figure {', '.join(sorted(unknown))}")

    plant = Plant(f_ref, modulus, t_inv, offset, table, kdco, lock_code, gain_code, alpha, beta, alpha_shift,
                  beta_shift, core_delay, noise)
    found = table_lock_code(table, plant.f_out)
    if abs(found - lock_code) > 0.5:
        raise ModelError(f"plant figure lock_code = {lock_code} disagrees with the fine table, which reaches "
                         f"{plant.f_out / 1e9:.6f} GHz at {found:.2f}")
    if not plant.set_delay > core_delay:
        raise ModelError(f"the set point lies {plant.set_delay * 1e12:.1f} ps after REF, before FINE changes "
                         f"{core_delay * 1e12:.1f} ps after it; offset, t_inv or core_delay is wrong")
    return plant


def load_case(path):
    """The case file's figures as a dict, with a ModelError for a missing or unreadable file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"no loop case at {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise ModelError(f"{path}: {problem}") from None


def geared(gain, shift):
    return min(gain << shift, 255)


# loop filter

def lfsr_step(state):
    """One shift of the dither LFSR, x^16 + x^14 + x^13 + x^11 + 1, feedback into bit 0."""
    feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
    return ((state << 1) | feedback) & 0xFFFF


def _lfsr_table(steps=8):
    states = numpy.arange(1 << 16, dtype=numpy.int64)
    for _ in range(steps):
        feedback = ((states >> 15) ^ (states >> 13) ^ (states >> 12) ^ (states >> 10)) & 1
        states = ((states << 1) | feedback) & 0xFFFF
    return states.tolist()


# the LFSR runs 8 steps a REF cycle
LFSR_NEXT = _lfsr_table()


@dataclass(slots=True)
class FilterState:
    base: int
    kp: int
    ki: int
    integral: int = 0
    accumulator: int = None
    error: int = 0
    sat_high: bool = False
    sat_low: bool = False
    lfsr: int = LFSR_SEED

    def __post_init__(self):
        # a load leaves the base code in the accumulator and no dither
        if self.accumulator is None:
            self.accumulator = self.base << 21


def filter_update(state, count):
    """One REF rise of the loop filter for the ones count of the previous sample; returns the new FINE."""
    error = 2 * count - 49
    windup = (state.sat_high and state.error > 0) or (state.sat_low and state.error < 0)
    step = 0 if windup else state.error * state.ki
    integral = state.integral + step
    total = ((error * state.kp) << 4) + state.accumulator + step
    raw = total >> 21
    fine = min(max(raw, 0), FINE_TOP)

    state.lfsr = LFSR_NEXT[state.lfsr]
    dither = (state.lfsr & 0xFF) << 13
    state.accumulator = integral + (state.base << 21) + dither
    state.integral = integral
    state.error = error
    state.sat_high = raw > FINE_TOP
    state.sat_low = raw < 0
    return fine


# lock detector

@dataclass(slots=True)
class DetectorState:
    lock_count: int
    half_period: int
    count: int = 0
    saturated_run: int = 0
    previous: int = 0
    primed: bool = False
    locked: bool = False


def detector_update(state, count, fine):
    """One REF rise of the lock detector for the ones count of the previous sample and FINE before the edge."""
    error = count - SET_CODE
    saturated = count in (0, STAGES)
    loss = ((saturated and state.saturated_run == 3)
            or (state.primed and abs(error - state.previous) > state.half_period)
            or fine < RAIL_LOW or fine > RAIL_HIGH)
    state.previous = error
    state.primed = True
    state.saturated_run = 0 if not saturated else min(state.saturated_run + 1, 3)
    # the window is symmetric about the code edge, codes 20 to 29
    if loss:
        state.count = 0
        state.locked = False
    elif abs(2 * count - 49) > 2 * LOCK_TOLERANCE + 1:
        state.count = 0
    else:
        state.count = min(state.count + 1, 255)
        if state.count >= state.lock_count:
            state.locked = True
    return state.locked


# TDC

def tdc_count(position):
    """Ones in the thermometer when the FB edge lies position stages before the window's end."""
    return min(max(math.ceil(position) - 1, 0), STAGES)


# noise

def coloured_noise(rng, count, f_sample, white, flicker=0.0):
    """A real sequence whose one-sided spectrum is white + flicker / f (units squared a Hz)."""
    if count < 2:
        return numpy.zeros(count)
    frequencies = numpy.fft.rfftfreq(count, 1 / f_sample)
    density = numpy.zeros_like(frequencies)
    density[1:] = white + flicker / frequencies[1:]
    scale = numpy.sqrt(density * f_sample * count / 4)
    spectrum = scale * (rng.standard_normal(len(frequencies)) + 1j * rng.standard_normal(len(frequencies)))
    # the Nyquist bin of an even record is real, so it carries its variance in the real part alone
    if count % 2 == 0:
        spectrum[-1] = scale[-1] * math.sqrt(2) * rng.standard_normal()
    return numpy.fft.irfft(spectrum, count)


def noise_sequences(plant, cycles, seed):
    """DCO phase increments (DCO cycles a REF period), TDC window shifts and FB edge jitter (s), per REF cycle."""
    noise, period = plant.noise, plant.period
    rng = numpy.random.default_rng(seed)

    # White FM gives L(f) = L1 (1 MHz / f)^2, so each REF period adds a phase of variance L1 (1 MHz)^2 T
    # in DCO cycles squared. Flicker FM below the corner adds corner / f to the white level.
    level = 10 ** (noise["dco_pn_1mhz_dbc"] / 10) * 1e12
    white = 2 * period**2 * level
    dco = coloured_noise(rng, cycles, plant.f_ref, white, white * noise["dco_flicker_corner_hz"])

    # window: white, flicker given as its rms over 10 kHz to 100 MHz, and the supply allowance as white
    flicker = (noise["window_flicker_ps"] * 1e-12) ** 2 / math.log(FLICKER_BAND[1] / FLICKER_BAND[0])
    white_window = (noise["window_white_ps"] * 1e-12) ** 2 + (noise["supply_ps_per_mv"] * noise["supply_noise_mv"] * 1e-12) ** 2
    window = coloured_noise(rng, cycles, plant.f_ref, 2 * white_window * period, flicker)

    fdcc = rng.standard_normal(cycles) * noise["fdcc_jitter_ps"] * 1e-12
    return dco, window, fdcc


# loop

def simulate(plant, cycles, start_phase_s=0.0, start_fine=None, noise=True, seed=1, modulation=None, gear=False,
             lock_count=TRACKING_LOCK_COUNT, warmup=0, from_reset=False, shift_hz=0.0, drift_hz=None, linear=False):
    """REF cycles of the loop from an FB edge start_phase_s from the set point and the filter loaded at start_fine.

    Per cycle k: p and e of the sample at REF k, FINE as set from it at REF k + 1, lock after that edge,
    and phase_s, the FB edge minus the set point behind REF k. modulation moves every REF edge (s),
    shift_hz moves the whole fine table and drift_hz adds to it cycle by cycle. warmup samples at the
    start are taken but not used, as behind the reset synchroniser of the loop core, and from_reset
    starts the gain registers at zero, as a reset leaves them. linear replaces the TDC by its
    unquantised gain and the filter by real arithmetic without dither."""
    if cycles < 1:
        raise ModelError("the loop needs one REF cycle or more")
    start_given = start_fine
    start_fine = int(round(plant.lock_code)) if start_fine is None else int(start_fine)
    if not 0 <= start_fine <= FINE_TOP:
        raise ModelError(f"start FINE {start_fine} is outside 0 to {FINE_TOP}")
    period, modulus, t_inv = plant.period, plant.modulus, plant.t_inv
    shifts = numpy.zeros(cycles + 1) if modulation is None else numpy.asarray(modulation, dtype=float)
    if shifts.shape != (cycles + 1,) and shifts.shape != (cycles,):
        raise ModelError(f"the REF modulation must give {cycles} or {cycles + 1} edges")
    if shifts.shape == (cycles,):
        shifts = numpy.append(shifts, shifts[-1])
    if not numpy.all(numpy.isfinite(shifts)):
        raise ModelError("the REF modulation holds a value that is not finite")
    drift = numpy.zeros(cycles) if drift_hz is None else numpy.asarray(drift_hz, dtype=float)
    if drift.shape != (cycles,) or not numpy.all(numpy.isfinite(drift)):
        raise ModelError(f"the frequency drift must give {cycles} finite values")
    if noise:
        dco_noise, window_noise, fdcc_noise = noise_sequences(plant, cycles, seed)
    else:
        dco_noise = window_noise = fdcc_noise = numpy.zeros(cycles)
    shifts, drift = shifts.tolist(), drift.tolist()
    dco_noise, window_noise, fdcc_noise = dco_noise.tolist(), window_noise.tolist(), fdcc_noise.tolist()

    frequency = plant.frequencies(shift_hz)
    alpha = (lambda locked: plant.alpha if locked or not gear else geared(plant.alpha, plant.alpha_shift))
    beta = (lambda locked: plant.beta if locked or not gear else geared(plant.beta, plant.beta_shift))
    registered = 0 if from_reset else plant.gain_code
    state = FilterState(start_fine, registered * alpha(False), registered * beta(False))
    detector = DetectorState(lock_count, plant.half_period)
    if linear:
        f_lock = plant.f_out + shift_hz
        base_real = plant.lock_code if start_given is None else float(start_fine)
        fine_real, integral_real, previous_real = base_real, 0.0, 0.0

    fine = start_fine
    f_before = f_now = frequency[fine]
    # excess DCO phase at the code change behind REF 0, in cycles, placed so that FB edge 0 lands where asked
    phase = (plant.core_delay - plant.set_delay - start_phase_s) * f_now

    counts = numpy.zeros(cycles, dtype=int)
    fines = numpy.zeros(cycles, dtype=float if linear else int)
    locks = numpy.zeros(cycles, dtype=bool)
    phases = numpy.zeros(cycles)
    lock_cycle = None
    for k in range(cycles):
        if linear:
            f_now = f_lock + plant.kdco * (fine_real - plant.lock_code) + drift[k]
        else:
            f_now = frequency[fine] + drift[k]

        # FB edge k, from the code in force on its side of the change
        change = shifts[k] + plant.core_delay
        edge = change - phase / (f_now if phase <= 0 else f_before) + fdcc_noise[k]
        phases[k] = edge - shifts[k] - plant.set_delay

        # TDC
        position = (shifts[k] - plant.offset + window_noise[k] - edge) / t_inv
        count = tdc_count(position)
        counts[k] = count

        # filter and lock detector at REF k + 1
        if k < warmup:
            next_fine = fine
        elif linear:
            error = 2 * position - 50
            integral_real += previous_real * plant.gain_code * plant.beta
            fine_real = base_real + (error * plant.gain_code * plant.alpha * 16 + integral_real) / 2**21
            previous_real = error
            next_fine = fine_real
        else:
            was_locked = detector.locked
            next_fine = filter_update(state, count)
            state.kp, state.ki = plant.gain_code * alpha(was_locked), plant.gain_code * beta(was_locked)
            if detector_update(detector, count, fine) and lock_cycle is None:
                lock_cycle = k + 1
        fines[k] = next_fine
        locks[k] = detector.locked

        # DCO phase at the next code change
        phase += (period + shifts[k + 1] - shifts[k]) * f_now - modulus + dco_noise[k]
        f_before = f_now
        if not linear:
            fine = next_fine

    return {"p": counts, "e": 2 * counts - 49, "fine": fines, "phase_s": phases, "lock": locks,
            "lock_cycle": lock_cycle}


# idle tone

def tone(phase_s, f_ref, f_out, band_low_hz=TONE_BAND_LOW_HZ, height_db=TONE_HEIGHT_DB, neighbours=TONE_NEIGHBOURS):
    """Tones of an FB phase record, at the output carrier, from 0.2 MHz (band_low_hz) to f_ref / 2.

    The record is windowed (Hann) and padded four times, so a phase of peak beta radians gives a line of
    20 log10(beta / 2) dBc. A line counts as a tone when it stands height_db above the median of the
    neighbouring bins either side of its own lobe, and its level is its power less the local noise.
    Returns the largest tone (-inf and None when no line stands out), the floor (the least level that
    stands out, worst over the band) and the largest line whatever its height."""
    phase_s = numpy.asarray(phase_s, dtype=float)
    if phase_s.ndim != 1 or len(phase_s) < 64 or not numpy.all(numpy.isfinite(phase_s)):
        raise ModelError("the phase record must hold 64 or more finite values")
    for name, value in (("f_ref", f_ref), ("f_out", f_out), ("band_low_hz", band_low_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value!r} must be a positive number")
    length, pad, lobe = len(phase_s), 4, 2
    bins = length // 2 + 1
    first = max(1, math.ceil(band_low_hz * length / f_ref))
    if bins - first < 2 * (neighbours + lobe) + 1:
        raise ModelError(f"a record of {length} cycles holds too few bins above {band_low_hz / 1e6:g} MHz for "
                         f"{neighbours} neighbours a side")
    radians = 2 * math.pi * f_out * (phase_s - phase_s.mean())
    window = numpy.hanning(length)
    power = (numpy.abs(numpy.fft.rfft(radians * window, pad * length)) / window.sum()) ** 2

    # Local floor from the unpadded bins each side of the line's own lobe, shifted inward at the ends.
    # The neighbours stay inside the band, because the in-band wander below it would raise the floor.
    raw = power[::pad]
    centre = numpy.arange(bins)
    span = 2 * (neighbours + lobe) + 1
    start = numpy.clip(centre - neighbours - lobe, first, bins - span)
    index = start[:, None] + numpy.arange(span)
    values = raw[index]
    values[numpy.abs(index - centre[:, None]) <= lobe] = numpy.nan
    median = numpy.nanmedian(values, axis=1)

    # A bin of Gaussian noise is exponential in power, so its mean is the median / ln 2.
    padded = median[numpy.minimum((numpy.arange(len(power)) + pad // 2) // pad, bins - 1)]
    noise = padded / math.log(2)
    stand = 10 ** (height_db / 10) * padded
    band = numpy.zeros(len(power), dtype=bool)
    band[pad * first:] = True
    level = numpy.where(band & (power >= stand), power - noise, 0.0)
    floor = float(numpy.max((stand - noise)[band]))
    largest = int(numpy.argmax(numpy.where(band, power, 0.0)))
    to_mhz = f_ref / (pad * length) / 1e6
    result = {"floor_dbc": 10 * math.log10(floor) if floor > 0 else -math.inf,
              "line_dbc": 10 * math.log10(power[largest]) if power[largest] > 0 else -math.inf,
              "line_mhz": largest * to_mhz, "tone_dbc": -math.inf, "tone_mhz": None}
    peak = int(numpy.argmax(level))
    if level[peak] > 0:
        result.update(tone_dbc=10 * math.log10(level[peak]), tone_mhz=peak * to_mhz)
    return result


def fraction_shift(plant, fraction, code=None):
    """Shift of the fine table (Hz) that puts N f_REF fraction of the way from code to code + 1."""
    code = int(math.floor(plant.lock_code)) if code is None else code
    if code not in plant.table or code + 1 not in plant.table:
        raise ModelError(f"FINE {code} and {code + 1} must both be in the fine table")
    target = plant.table[code] + fraction * (plant.table[code + 1] - plant.table[code])
    return plant.f_out - target


def idle_tone(plant, cycles=IDLE_CYCLES, noise=True, fractions=16, settle_cycles=1024, seed=1, code=None):
    """Worst idle tone and FB excursion over the lock code's fraction, swept in equal steps across one code.

    tone_dbc is the larger of the largest tone and the worst floor, so it bounds every tone that the
    records could hide."""
    if cycles < 2000:
        raise ModelError("idle tones need records of 2000 REF cycles or more")
    code = int(math.floor(plant.lock_code)) if code is None else code
    runs = []
    for index in range(fractions):
        fraction = index / fractions
        shift = fraction_shift(plant, fraction, code)
        run = simulate(plant, settle_cycles + cycles, 0.0, code, noise=noise, seed=seed + index, shift_hz=shift)
        record = run["phase_s"][settle_cycles:]
        lines = tone(record, plant.f_ref, plant.f_out)
        excursion = float(record.max() - record.min()) * 1e12
        runs.append(lines | {"fraction": fraction, "excursion_ps": excursion,
                             "fine": sorted(set(run["fine"][settle_cycles:].tolist()))})

    # with no tone anywhere the largest line picks the fraction, as the spur run's start needs one
    worst = max(runs, key=lambda run: (run["tone_dbc"], run["line_dbc"]))
    floor = max(run["floor_dbc"] for run in runs)
    mhz = worst["line_mhz"] if worst["tone_mhz"] is None else worst["tone_mhz"]
    return {"tone_dbc": max(worst["tone_dbc"], floor), "tone_mhz": mhz, "fraction": worst["fraction"],
            "standing": worst["tone_dbc"] > -math.inf, "standing_dbc": worst["tone_dbc"], "floor_dbc": floor,
            "line_dbc": max(run["line_dbc"] for run in runs), "cycles": cycles,
            "excursion_ps": max(run["excursion_ps"] for run in runs), "runs": runs}


# closed loop

def linear_transfer(plant, frequencies_hz, gain=1.0):
    """H(f) from REF phase to FB phase of the loop's z-domain model, the quantiser taken as linear.

    gain scales the loop gain, which is 1 when G normalises K_dco exactly."""
    z = numpy.exp(2j * math.pi * numpy.asarray(frequencies_hz, dtype=float) / plant.f_ref)
    proportional, integral = plant.alpha / 256, plant.beta / 4096
    share = plant.new_code_fraction
    accumulate = 1 / (1 - 1 / z)
    drive = gain * ((1 - share) * (proportional / z + integral * accumulate / z**2)
                    + share * (proportional + integral * accumulate / z))
    return drive / (z - 1 + drive)


def nominal_gain(plant):
    """Loop gain of the plant's G against the G that normalises its K_dco exactly."""
    exact = plant.t_inv * plant.f_out / (-plant.kdco * plant.period)
    return plant.gain_code / 256 / exact


def response_figures(frequencies_hz, magnitude):
    """-3 dB bandwidth (MHz, interpolated in log f) and peaking (dB) of a closed-loop magnitude."""
    frequencies_hz = numpy.asarray(frequencies_hz, dtype=float)
    decibels = 20 * numpy.log10(numpy.asarray(magnitude, dtype=float))
    if len(frequencies_hz) < 2 or numpy.any(numpy.diff(frequencies_hz) <= 0) or not numpy.all(numpy.isfinite(decibels)):
        raise ModelError("the response needs two or more finite points at rising frequencies")
    below = numpy.nonzero(decibels < -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError(f"the response does not cross -3 dB between {frequencies_hz[0] / 1e6:.3g} and "
                         f"{frequencies_hz[-1] / 1e6:.3g} MHz")
    high = below[0]
    low = high - 1
    share = (decibels[low] + 3.0) / (decibels[low] - decibels[high])
    bandwidth = math.exp(math.log(frequencies_hz[low]) + share * math.log(frequencies_hz[high] / frequencies_hz[low]))
    return bandwidth / 1e6, max(0.0, float(decibels.max()))


def linear_figures(plant, gain=None):
    """Bandwidth and peaking of the z-domain model at a loop gain (the plant's own by default)."""
    gain = nominal_gain(plant) if gain is None else gain
    frequencies = numpy.geomspace(1e4, 0.5 * plant.f_ref, 2000)
    return response_figures(frequencies, numpy.abs(linear_transfer(plant, frequencies, gain)))


def gain_for_bandwidth(plant, target_mhz):
    """Loop gain at which the z-domain model has the target bandwidth, by bisection."""
    low, high = 0.02, 20.0
    if not linear_figures(plant, low)[0] < target_mhz < linear_figures(plant, high)[0]:
        raise ModelError(f"no loop gain from {low} to {high} gives {target_mhz} MHz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if linear_figures(plant, middle)[0] < target_mhz:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def scaled_for_bandwidth(plant, target_mhz, effective_gain=None):
    """The plant with G scaled so the loop has the target bandwidth.

    effective_gain is the loop gain that a closed_loop run measured for this plant (the quantiser
    included); without it the z-domain model's own gain is used."""
    present = nominal_gain(plant) if effective_gain is None else effective_gain
    scale = gain_for_bandwidth(plant, target_mhz) / present
    code = int(round(plant.gain_code * scale))
    if not 1 <= code <= 4095:
        raise ModelError(f"a G of {code / 256:.3f} for {target_mhz} MHz does not fit Q4.8")
    return replace(plant, gain_code=code)


def sweep_frequencies(f_ref, low=0.3e6, high=40e6, points=20, least_cycles=1024, least_periods=4):
    """Modulation frequencies log-spaced from low to high, each moved to a whole number of periods in its record."""
    chosen = []
    for target in numpy.geomspace(low, high, points):
        periods = max(least_periods, int(round(target * least_cycles / f_ref)))
        cycles = int(round(periods * f_ref / target))
        chosen.append((periods * f_ref / cycles, cycles))
    return sorted(set(chosen))


def transfer(plant, frequency, cycles, amplitude_s, noise=True, seed=1, settle_cycles=512, linear=False):
    """|H| at one modulation frequency, from FB phase over REF phase by correlation over whole periods."""
    total = settle_cycles + cycles
    index = numpy.arange(total + 1)
    modulation = amplitude_s * numpy.sin(2 * math.pi * frequency / plant.f_ref * index)
    run = simulate(plant, total, 0.0, None, noise=noise, seed=seed, modulation=modulation, linear=linear)
    fb = run["phase_s"][settle_cycles:] + modulation[settle_cycles:-1]
    reference = modulation[settle_cycles:-1]
    carrier = numpy.exp(-2j * math.pi * frequency / plant.f_ref * index[settle_cycles:-1])
    return abs(numpy.sum(fb * carrier) / numpy.sum(reference * carrier))


def closed_loop(plant, amplitude_codes=(1.0, 3.0), noise=True, seed=1, frequencies=None, least_cycles=8192,
                settle_cycles=512, linear=False, refine=4):
    """Bandwidth, peaking and the gain scale to the specification's 8 MHz, at each REF modulation amplitude.

    The REF phase is modulated by a sine of amplitude_codes TDC stages peak, and |H| is read at
    frequencies from 0.3 to 40 MHz, then refine points more are put about the peak."""
    sweep = frequencies or sweep_frequencies(plant.f_ref, least_cycles=least_cycles)
    result = {"amplitude_codes": list(amplitude_codes), "bw_mhz": [], "peaking_db": [], "gain_scale": [],
              "effective_gain": [], "response": []}
    for number, amplitude in enumerate(amplitude_codes):
        points = {}
        for index, (frequency, cycles) in enumerate(sweep):
            points[frequency] = transfer(plant, frequency, cycles, amplitude * plant.t_inv, noise,
                                         seed + 100 * number + index, settle_cycles, linear)
        for step in range(refine):
            ordered = sorted(points)
            peak = max(range(len(ordered)), key=lambda i: points[ordered[i]])
            if peak == 0 or peak == len(ordered) - 1:
                break
            left, right = ordered[peak - 1], ordered[peak + 1]
            side = left if points[left] > points[right] else right
            middle = math.sqrt(ordered[peak] * side)
            cycles = max(least_cycles, int(round(4 * plant.f_ref / middle)))
            periods = max(1, int(round(middle * cycles / plant.f_ref)))
            middle = periods * plant.f_ref / cycles
            if middle in points:
                break
            points[middle] = transfer(plant, middle, cycles, amplitude * plant.t_inv, noise,
                                      seed + 100 * number + 50 + step, settle_cycles, linear)
        ordered = sorted(points)
        bandwidth, peaking = response_figures(ordered, [points[f] for f in ordered])
        effective = gain_for_bandwidth(plant, bandwidth)
        result["bw_mhz"].append(bandwidth)
        result["peaking_db"].append(peaking)
        result["effective_gain"].append(effective)
        result["gain_scale"].append(gain_for_bandwidth(plant, BANDWIDTH_MHZ) / effective)
        result["response"].append([(f / 1e6, 20 * math.log10(points[f])) for f in ordered])
    return result


# settling, step and drift

def bench_start(plant, sign, start_codes=15, fine_offset=17):
    """The loop bench's settling start: the first sample start_codes from the set point and FINE fine_offset
    codes from the lock code, both on the side of sign. Returns (start_phase_s, start_fine_offset)."""
    if sign not in (1, -1):
        raise ModelError("the start's sign must be +1 or -1")
    target = SET_CODE + sign * start_codes
    # the bench places the first sample half a stage into its code
    return (SET_CODE + 0.5 - target) * plant.t_inv, sign * fine_offset


def lock_decision(locks, counts, by_cycle=BENCH_CYCLES, tolerance=SETTLE_TOLERANCE, tail=SETTLE_TAIL,
                  lock_count=BENCH_LOCK_COUNT):
    """The loop bench's lock figures: (locked, cycle from which the half-code error stays within tolerance,
    cycle of lock)."""
    errors = [half_error(count) for count in counts]
    locks = [bool(lock) for lock in locks]
    if len(errors) < max(by_cycle, tail) or len(locks) != len(errors):
        raise ModelError(f"{len(errors)} cycles for a lock decision over {by_cycle}")
    outside = [cycle for cycle, error in enumerate(errors, 1) if abs(error) > tolerance]
    settled = outside[-1] + 1 if outside else 1
    settled = settled if settled <= len(errors) else None
    asserted = locks.index(True) + 1 if True in locks else None
    held = asserted is not None and asserted <= by_cycle and all(locks[asserted - 1:])
    quiet = all(abs(error) <= tolerance for error in errors[-tail:])
    earned = True
    for index, lock in enumerate(locks):
        if lock and (index == 0 or not locks[index - 1]):
            window = errors[index + 1 - lock_count:index + 1] if index + 1 >= lock_count else None
            earned = earned and window is not None and all(abs(error) <= 2 * LOCK_TOLERANCE + 1
                                                           for error in window)
    return held and quiet and earned, settled, asserted


def settle(plant, start_phase_s, start_fine_offset, cycles=BENCH_CYCLES, lock_count=BENCH_LOCK_COUNT, noise=False,
           seed=1):
    """The loop bench's settling run: the acquisition gear, LOCK_COUNT 16 and 40 REF cycles from the start."""
    start_fine = int(round(plant.lock_code + start_fine_offset))
    run = simulate(plant, cycles, start_phase_s, start_fine, noise=noise, seed=seed, gear=True,
                   lock_count=lock_count, warmup=1, from_reset=True)
    locked, settled, asserted = lock_decision(run["lock"], run["p"], cycles, lock_count=lock_count)
    return {"lock_cycle": settled, "locked": bool(locked), "asserted": asserted, "start_fine": start_fine,
            "errors": [half_error(count) for count in run["p"]], "fine": run["fine"].tolist()}


def half_error(count):
    return 2 * int(count) - 2 * SET_CODE - 1


def step_response(plant, step_s, cycles=10, step_cycle=3, noise=False, seed=1, lock_count=BENCH_LOCK_COUNT):
    """TDC errors (half codes about the set point) of the transistor run's case: the first sample half a stage into code 24 at the lock
    code, REF earlier by step_s from its step_cycle-th edge on, the acquisition gear until lock."""
    modulation = numpy.zeros(cycles + 1)
    modulation[step_cycle - 1:] = -step_s
    run = simulate(plant, cycles, 0.5 * plant.t_inv, None, noise=noise, seed=seed, modulation=modulation, gear=True,
                   lock_count=lock_count, warmup=1, from_reset=True)
    return [half_error(count) for count in run["p"]]


def drift(plant, hz_per_v, hz_per_k, supply_mv=35, temperatures=(-40, 125), nominal_temperature=25,
          ramp_cycles=20000, lock_cycles=512, hold_cycles=512, noise=True, seed=1):
    """FINE range and lock through slow ramps of supply and temperature after lock, one ramp to each extreme pair.

    The margin is the distance of FINE from the lock detector's rail limits (32 and 479)."""
    for name, value in (("hz_per_v", hz_per_v), ("hz_per_k", hz_per_k), ("supply_mv", supply_mv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"drift figure {name} = {value!r} is not a finite number")
    cycles = lock_cycles + ramp_cycles + hold_cycles
    ramp = numpy.clip((numpy.arange(cycles) - lock_cycles) / ramp_cycles, 0.0, 1.0)
    cases = []
    for supply in (-supply_mv, supply_mv):
        for temperature in temperatures:
            offset = hz_per_v * supply * 1e-3 + hz_per_k * (temperature - nominal_temperature)
            run = simulate(plant, cycles, 0.0, None, noise=noise, seed=seed, drift_hz=offset * ramp)
            after = slice(lock_cycles, cycles)
            fine = run["fine"][after]
            held = run["lock_cycle"] is not None and run["lock_cycle"] <= lock_cycles and bool(run["lock"][after].all())
            cases.append({"supply_mv": supply, "temperature": temperature, "offset_hz": offset,
                          "fine_min": int(fine.min()), "fine_max": int(fine.max()), "locked": held,
                          "error_max": int(numpy.abs(run["p"][after] - SET_CODE).max())})
    fine_min = min(case["fine_min"] for case in cases)
    fine_max = max(case["fine_max"] for case in cases)
    return {"fine_min": fine_min, "fine_max": fine_max, "margin_codes": min(fine_min - RAIL_LOW, RAIL_HIGH - fine_max),
            "locked": all(case["locked"] for case in cases), "cases": cases}


def agree_pct(model_phase, transistor_phase, step=None):
    """Rms difference of two responses to the same phase step as a percentage of the step.

    Both are sampled on the same REF cycles from the first sample after the step. The step is the
    transistor response's first sample unless it is given."""
    model_phase = numpy.asarray(model_phase, dtype=float)
    transistor_phase = numpy.asarray(transistor_phase, dtype=float)
    if model_phase.ndim != 1 or model_phase.shape != transistor_phase.shape or len(model_phase) < 2:
        raise ModelError("the two step responses must be equal-length sequences of two or more cycles")
    if not (numpy.all(numpy.isfinite(model_phase)) and numpy.all(numpy.isfinite(transistor_phase))):
        raise ModelError("a step response holds a value that is not finite")
    step = transistor_phase[0] if step is None else step
    if not math.isfinite(step) or step == 0:
        raise ModelError(f"the step size {step} must be finite and not zero")
    return 100 * math.sqrt(numpy.mean((model_phase - transistor_phase) ** 2)) / abs(step)


# figures of a case file

def case_figures(path, amplitude_codes=(1.0, 3.0)):
    values = load_case(path)
    plant = plant_from(values)
    sign = int(values.get("start_sign", 1))
    figures, times = {}, {}

    def timed(name, function, *arguments, **options):
        before = time.process_time()
        result = function(*arguments, **options)
        times[name] = times.get(name, 0.0) + time.process_time() - before
        return result

    for noise in (True, False):
        tone_result = timed("idle_tone", idle_tone, plant, noise=noise)
        label = "on" if noise else "off"
        figures[f"tone_dbc_noise_{label}"] = tone_result["tone_dbc"]
        figures[f"tone_mhz_noise_{label}"] = tone_result["tone_mhz"]
        figures[f"excursion_ps_noise_{label}"] = tone_result["excursion_ps"]
        figures[f"tone_fraction_noise_{label}"] = tone_result["fraction"]
    response = timed("closed_loop", closed_loop, plant, amplitude_codes)
    for amplitude, bandwidth, peaking, scale in zip(amplitude_codes, response["bw_mhz"], response["peaking_db"],
                                                    response["gain_scale"]):
        figures[f"bw_mhz_{amplitude:g}_codes"] = bandwidth
        figures[f"peaking_db_{amplitude:g}_codes"] = peaking
        figures[f"gain_scale_{amplitude:g}_codes"] = scale
    figures["linear_bw_mhz"], figures["linear_peaking_db"] = linear_figures(plant)
    phase, offset = bench_start(plant, sign)
    result = timed("settle", settle, plant, phase, offset)
    figures["settle_lock_cycle"], figures["settle_locked"], figures["settle_asserted"] = (
        result["lock_cycle"], int(result["locked"]), result["asserted"])
    for target in (BANDWIDTH_LOW_MHZ, BANDWIDTH_HIGH_MHZ):
        scaled = scaled_for_bandwidth(plant, target)
        result = timed("settle", settle, scaled, phase, offset)
        figures[f"settle_lock_cycle_{target:g}mhz"] = result["lock_cycle"]
        figures[f"settle_locked_{target:g}mhz"] = int(result["locked"])
    sensitivities = values.get("drift")
    if isinstance(sensitivities, dict):
        result = timed("drift", drift, plant, sensitivities.get("hz_per_v"), sensitivities.get("hz_per_k"))
        figures.update(drift_fine_min=result["fine_min"], drift_fine_max=result["fine_max"],
                       drift_margin_codes=result["margin_codes"], drift_locked=int(result["locked"]))
    return figures, times


def main():
    parser = argparse.ArgumentParser(description="Loop model figures of one or more case files")
    parser.add_argument("cases", nargs="+", type=Path)
    options = parser.parse_args()
    for path in options.cases:
        figures, times = case_figures(path)
        print(f"# model, case {path}")
        for name, value in figures.items():
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
        for name, seconds in times.items():
            print(f"# {name}: {seconds:.1f} CPU s")


if __name__ == "__main__":
    try:
        main()
    except ModelError as problem:
        print(f"loop model stopped: {problem}", file=sys.stderr)
        sys.exit(1)
