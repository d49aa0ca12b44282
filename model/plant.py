"""Behavioural DCO, FDCC, TDC and prescaler at one corner, fitted to the block benches."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fdcc_dac import units

REF_PERIOD = 4e-9
BANDS = 32
FINE_TOP = 511
STAGES = 48
COUNT_TOP = 15

# Old oscillator segments and FB edges are dropped once they are this far behind, which is
# well beyond the oldest instant a TDC word can reach.
HISTORY = 20e-9


class PlantError(ValueError):
    pass


# Parameter file

def _number(table, key, where, low=-math.inf, high=math.inf):
    if key not in table:
        raise PlantError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{where}: {key} = {value!r} is not a number")
    if not low <= value <= high:
        raise PlantError(f"{where}: {key} = {value} lies outside {low} to {high}")
    return float(value)


def _list(table, key, where, length):
    if key not in table:
        raise PlantError(f"{where}: {key} is missing")
    values = table[key]
    if not isinstance(values, list) or len(values) != length:
        raise PlantError(f"{where}: {key} must list {length} numbers")
    return [_number({key: value}, key, where, 0.1, 100.0) for value in values]


def read(path):
    """The corner's parameter file as a table, with a PlantError for anything missing or unreadable."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PlantError(f"no plant parameters at {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise PlantError(f"{path}: {problem}") from None


def windows(fdcc):
    """Measured windows by split, each {"f_ck", "charge", "discharge"} with the edges in coarse units."""
    entries = fdcc.get("window")
    if not isinstance(entries, list) or not entries:
        raise PlantError("fdcc: no [[fdcc.window]] entries")
    found = {}
    for entry in entries:
        split = int(_number(entry, "split", "fdcc.window", 7, 10))
        where = f"fdcc.window at split {split}"
        window = {"f_ck": 1e9 * _number(entry, "f_ghz", where, 1.0, 10.0)}
        for kind, code_key in (("charge", "ichg"), ("discharge", "idis")):
            current = units(int(_number(entry, code_key, where, 1, 2**13 - 1)))
            margins = entry.get(f"{kind}_pct")
            if not isinstance(margins, list) or len(margins) != 2:
                raise PlantError(f"{where}: {kind}_pct must give the low and the high margin")
            low, high = (_number({"pct": value}, "pct", where, -60.0, 60.0) for value in margins)
            if not low < 0 < high:
                raise PlantError(f"{where}: the {kind} code lies outside its own window")
            window[kind] = (current * (1 + low / 100), current * (1 + high / 100))
        found[split] = window
    return found


def load(path, **changes):
    """Plant parameters of one corner. A case may change iref, c1 and dco_scale (ratios to the benches')."""
    table = read(path)
    for section in ("dco", "fdcc", "tdc"):
        if not isinstance(table.get(section), dict):
            raise PlantError(f"{path}: section [{section}] is missing")
    unknown = set(changes) - {"iref", "c1", "dco_scale"}
    if unknown:
        raise PlantError(f"no plant parameter named {', '.join(sorted(unknown))}")
    values = {"iref": 1.0, "c1": 1.0, "dco_scale": 1.0} | changes

    dco = Dco(_list(table["dco"], "top_ghz", "dco", BANDS), _list(table["dco"], "bottom_ghz", "dco", BANDS))
    for band, (top, bottom) in enumerate(zip(dco.top_ghz, dco.bottom_ghz)):
        if bottom >= top:
            raise PlantError(f"dco: band {band} does not slow down as FINE rises")

    fdcc = table["fdcc"]
    measured = windows(fdcc)
    splits = fdcc.get("fit_splits")
    if not isinstance(splits, list) or len(splits) != 2 or any(split not in measured for split in splits):
        raise PlantError("fdcc: fit_splits must name two measured splits")
    fits = {kind: PhaseFit.through([(split, measured[split]["f_ck"], measured[split][kind][0]) for split in splits])
            for kind in ("charge", "discharge")}
    tdc = table["tdc"]
    return Parameters(
        corner=str(table.get("corner", "")),
        dco=dco.scaled(_number(values, "dco_scale", "plant", 0.5, 2.0)),
        charge=fits["charge"],
        discharge=fits["discharge"],
        rise_delay=1e-12 * _number(fdcc, "rise_delay_ps", "fdcc", 0.0, 200.0),
        fall_delay=1e-12 * _number(fdcc, "fall_delay_ps", "fdcc", 0.0, 200.0),
        iref=_number(values, "iref", "plant", 0.0, 10.0),
        c1=_number(values, "c1", "plant", 0.1, 10.0),
        stage_delay=1e-12 * _number(tdc, "stage_delay_ps", "tdc", 1.0, 50.0),
        offset=1e-12 * _number(tdc, "offset_ps", "tdc", -1400.0, 1000.0),
    )


# DCO

@dataclass
class Dco:
    """Tuning curves, GHz at FINE 0 and at FINE 511 for every band. The period is linear in FINE in between."""
    top_ghz: list
    bottom_ghz: list

    def period(self, band, fine):
        if not (0 <= band < BANDS and 0 <= fine <= FINE_TOP):
            raise PlantError(f"band {band} or FINE {fine} is outside the DCO")
        fast, slow = 1e-9 / self.top_ghz[band], 1e-9 / self.bottom_ghz[band]
        return fast + (slow - fast) * fine / FINE_TOP

    def frequency(self, band, fine):
        return 1 / self.period(band, fine)

    def gain(self, band, fine):
        """K_dco in Hz a FINE code about fine, negative because more FINE is slower."""
        fast, slow = 1e-9 / self.top_ghz[band], 1e-9 / self.bottom_ghz[band]
        return -self.frequency(band, fine) ** 2 * (slow - fast) / FINE_TOP

    def scaled(self, factor):
        return Dco([f * factor for f in self.top_ghz], [f * factor for f in self.bottom_ghz])

    def retuned(self, band, fine, f):
        """The same curves with one band scaled to run at exactly f at FINE fine."""
        factor = f / self.frequency(band, fine)
        top, bottom = list(self.top_ghz), list(self.bottom_ghz)
        top[band] *= factor
        bottom[band] *= factor
        return Dco(top, bottom)


class Oscillator:
    """DCO phase in cycles, integrated piecewise between code changes. A rising CKL edge is a whole cycle."""

    def __init__(self, dco):
        self.dco = dco
        self.segments = [(0.0, 0.5, None)]
        self.codes = None

    def set(self, time, enabled, band, fine):
        codes = (bool(enabled), band, fine)
        if codes == self.codes:
            return
        self.codes = codes
        phase = self.phase(time)
        period = self.dco.period(band, fine) if enabled else None
        # A stopped ring rests with CKL low, half a cycle before its next rising edge
        if period is None and self.segments[-1][2] is not None:
            phase = math.floor(phase) + 0.5
        self._append(time, phase, period)

    def retune(self, time, dco):
        self.dco = dco
        codes, self.codes = self.codes, None
        if codes is not None:
            self.set(time, *codes)

    def shift(self, time, cycles):
        start, phase, period = self.segments[-1]
        self._append(time, self.phase(time) + cycles, period)

    def _append(self, time, phase, period):
        if time < self.segments[-1][0]:
            raise PlantError("oscillator codes must change in time order")
        if time == self.segments[-1][0]:
            self.segments.pop()
        self.segments.append((time, phase, period))
        while len(self.segments) > 2 and self.segments[1][0] < time - HISTORY:
            self.segments.pop(0)

    def _segment(self, time):
        for segment in reversed(self.segments):
            if segment[0] <= time:
                return segment
        raise PlantError(f"the oscillator history does not reach back to {time:.4g} s")

    def phase(self, time):
        start, phase, period = self._segment(time)
        return phase if period is None else phase + (time - start) / period

    def period(self):
        return self.segments[-1][2]

    def time_of(self, phase):
        """When the phase will be reached at the present codes (inf while stopped)."""
        start, base, period = self.segments[-1]
        if period is None:
            return math.inf
        return start + (phase - base) * period

    def next_edge(self, time):
        """Index of the first rising CKL edge after time."""
        return math.floor(self.phase(time)) + 1

    def level(self, time):
        return int(self.phase(time) % 1.0 < 0.5)


# FDCC

@dataclass
class PhaseFit:
    """CK cycles of one FDCC phase: ceil(units_ghz * f_CK / I + offset), f_CK in GHz and I in coarse units.

    The packet charge falls as 1 / f_CK, so the scale moves with the clock."""
    units_ghz: float
    offset: float

    def cycles(self, current, f_ck, c1=1.0):
        if current <= 0:
            return None
        return max(1, math.ceil(c1 * self.units_ghz * f_ck * 1e-9 / current + self.offset))

    def window(self, cycles, f_ck, c1=1.0):
        """Current range in coarse units that gives exactly this many cycles, as (low, high]."""
        scale = c1 * self.units_ghz * f_ck * 1e-9
        return scale / (cycles - self.offset), scale / (cycles - 1 - self.offset)

    @classmethod
    def through(cls, points):
        """The fit through two (cycles, f_CK in Hz, current in coarse units) points on window edges."""
        (n1, f1, i1), (n2, f2, i2) = points
        x1, x2 = f1 * 1e-9 / i1, f2 * 1e-9 / i2
        if x1 == x2:
            raise PlantError("the two window edges give the same packet size, so they fix no fit")
        scale = (n1 - n2) / (x1 - x2)
        return cls(scale, n1 - scale * x1)


@dataclass
class Parameters:
    corner: str
    dco: Dco
    charge: PhaseFit
    discharge: PhaseFit
    rise_delay: float
    fall_delay: float
    iref: float
    c1: float
    stage_delay: float
    offset: float


def word(level_at, sample, stage_delay, offset):
    """TDC word for a REF edge at sample, Q0 first: bit j holds the input offset + (j + 1) stage delays earlier.

    The offset is the TDC bench's latency. It is negative when the window closes after the edge reaches
    stage 0, so the word can hold input levels from after the REF edge."""
    return [level_at(sample - offset - (j + 1) * stage_delay) for j in range(STAGES)]


class Plant:
    """The analog blocks the logic closes its loops around, stepped by the times of their own edges.

    The caller applies the logic's outputs with apply() whenever they may have changed, asks for the
    next event, and fires it when its time comes. The DCO, and with it every later edge, is retuned
    only through apply(), so an event is always fired with the codes that were in force up to it."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.oscillator = Oscillator(parameters.dco)
        self.controls = {"dco_en": 0, "band": 0, "fine": 0, "tdc_sel": 0, "prescale_en": 0, "div8": 0,
                         "fdcc_rst": 1, "cnt_en": 0, "ichg": 0, "idis": 0}
        self.fb = 0
        self.fb_edges = [(-math.inf, 0)]
        self.i_count = 0
        self.k_count = 0
        self.prescaled = 0
        self.phase_kind = None
        self.phase_start = None
        self.phase_end = None
        self.phases = []
        self.count_updates = []
        self.count_from = None
        self.prescaler_next = None
        self.short_next = False

    # controls from the logic

    def apply(self, time, **controls):
        old = self.controls
        new = old | controls
        self.controls = new
        self.oscillator.set(time, new["dco_en"], new["band"], new["fine"])

        if new["fdcc_rst"]:
            self.phase_kind = self.phase_end = None
            self.count_updates = []
            self.i_count = self.k_count = 0
            if self.fb:
                self._fb(time, 0)
        elif old["fdcc_rst"]:
            self._start("charge", self.oscillator.next_edge(time))

        if new["cnt_en"] and not new["fdcc_rst"]:
            if self.count_from is None:
                self.count_from = self.oscillator.next_edge(time)
        else:
            self.count_from = None

        if new["prescale_en"] and (not old["prescale_en"] or new["div8"] != old["div8"]):
            self.prescaler_next = self.oscillator.next_edge(time) + self._half_ratio() - 1
        elif not new["prescale_en"]:
            self.prescaler_next = None
            self.prescaled = 0

    def _half_ratio(self):
        return 4 if self.controls["div8"] else 2

    def retune(self, time, dco):
        """Swap the DCO's tuning curves from time on, as a case that moves the plant does."""
        self.oscillator.retune(time, dco)

    # FDCC

    def current(self, code):
        return units(code) * self.parameters.iref

    def phase_cycles(self, kind, f_ck=None):
        """CK cycles of a charge or discharge phase at the present codes and clock."""
        period = self.oscillator.period()
        if f_ck is None:
            if period is None:
                return None
            f_ck = 1 / period
        fit = self.parameters.charge if kind == "charge" else self.parameters.discharge
        code = self.controls["ichg"] if kind == "charge" else self.controls["idis"]
        return fit.cycles(self.current(code), f_ck, self.parameters.c1)

    def _start(self, kind, edge):
        self.phase_kind = kind
        self.phase_start = edge
        cycles = self.phase_cycles(kind)
        if cycles is not None and self.short_next:
            cycles -= 1
            self.short_next = False
        self.phase_end = None if cycles is None else edge + cycles

    def miscount(self):
        """Cut the next phase to start one CK cycle short, as a missed packet would."""
        self.short_next = True

    def _fb(self, time, level):
        self.fb = level
        self.fb_edges.append((time, level))
        while len(self.fb_edges) > 2 and self.fb_edges[1][0] < time - HISTORY:
            self.fb_edges.pop(0)

    def fb_level(self, time):
        level = 0
        for when, value in self.fb_edges:
            if when > time:
                break
            level = value
        return level

    # events

    def next_event(self):
        """(time, kind) of the next FB edge, count update or prescaler edge, or (inf, None)."""
        candidates = [(math.inf, None)]
        if self.phase_end is not None:
            delay = self.parameters.rise_delay if self.phase_kind == "charge" else self.parameters.fall_delay
            candidates.append((self.oscillator.time_of(self.phase_end) + delay, "fb"))
        if self.count_updates:
            candidates.append((self.oscillator.time_of(self.count_updates[0][0]), "count"))
        if self.prescaler_next is not None:
            candidates.append((self.oscillator.time_of(self.prescaler_next), "prescaler"))
        return min(candidates, key=lambda candidate: candidate[0])

    def fire(self, time, kind):
        if kind == "fb":
            self._turn(time)
        elif kind == "count":
            _, name, value = self.count_updates.pop(0)
            setattr(self, name, value)
        elif kind == "prescaler":
            self.prescaled ^= 1
            self.prescaler_next += self._half_ratio()
        else:
            raise PlantError(f"no event of kind {kind}")

    def _turn(self, time):
        kind, start, end = self.phase_kind, self.phase_start, self.phase_end
        self.phases.append((kind, end - start, time))
        del self.phases[:-64]
        self._fb(time, 1 if kind == "charge" else 0)

        # The count latches open in the CK low half after the phase has turned
        if self.count_from is not None and self.count_from <= end:
            counted = min(COUNT_TOP, end - max(start, self.count_from))
            name = "i_count" if kind == "charge" else "k_count"
            self.count_updates.append((end + 1.5, name, counted))
        self._start("discharge" if kind == "charge" else "charge", end)

    # TDC

    def tdc_word(self, sample):
        """The word for a REF rising edge at sample, from FB or, with tdc_sel high, from CKL."""
        p = self.parameters
        level_at = self.oscillator.level if self.controls["tdc_sel"] else self.fb_level
        return word(level_at, sample, p.stage_delay, p.offset)

    # truth for the checks

    def last_phases(self):
        """Lengths of the last whole charge and discharge phases, in CK cycles."""
        lengths = {}
        for kind, cycles, _ in reversed(self.phases):
            lengths.setdefault(kind, cycles)
        return lengths.get("charge"), lengths.get("discharge")

    def loop_gain(self, band, fine):
        """G = t_inv / (T_dco |K_dco| T_ref) at a band and FINE code, in FINE codes a TDC code."""
        dco = self.oscillator.dco
        return self.parameters.stage_delay * dco.frequency(band, fine) / (abs(dco.gain(band, fine)) * REF_PERIOD)
