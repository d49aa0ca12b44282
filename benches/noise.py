#!/usr/bin/env python3
"""Noise bench: DCO phase noise, the TDC's sampling window and the FDCC's FB retiming, estimated from
simulated sensitivities and device noise."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import fdcc  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
import tdc  # noqa: E402

BAND = (10e3, 100e6)
OFFSET = 1e6
# .noise at every decade from 10 kHz to 100 MHz; each device is fitted as white plus K/f
NOISE_SWEEP = "dec 1 1e4 1e8"
FIT_TOLERANCE = 0.15
# 10 nA/rtHz is far above any device here, so a density beyond it is a broken operating point
DENSITY_LIMIT = 1e-16

# DCO impulse sensitivity: charge kicks into one ring node of one transient, against a run whose
# kick source carries the same breakpoints at zero current, so both runs step alike until the first kick
RING = ("r1", "r2", "r3")
KICK_NODE = "r2"
KICKS = 20
KICK_SPACING = 3
KICK_SETTLE = 1.5
KICK_CHARGE = 4e-15
KICK_EDGE = 1e-12
KICK_FLAT = 2e-12
WARM_UP = 5
# 100 steps a cycle: at tt a 1 ps step moved L(1 MHz) by 0.01 dB and the corner by 0.1 %
ISF_STEP = 2e-12
RING_POINTS = 16
# The kicked node stands for all three stages. r1 loads like r2, and r3 carries the fine DAC (about
# 30 % more capacitance at tt), so the estimate errs high, by about 0.6 dB from the capacitances alone.
STAGES = 3

# TDC window: REF through the delay line and the NAND to the clock split, each node with the
# devices that drive it and the nodes held at the transient's values
WINDOW_FIRST = 0.5e-9
# the window closes 388 ps (ff) to 679 ps (ss) after REF
WINDOW_TAIL = 0.9e-9
WINDOW_STEP = 1e-12
SUPPLY_STEP = 0.01
EDGE_POINTS = 6
DEPARTURE = 0.1
# node, its edge as the window closes, the held nodes that drive it, the stage whose edge drives it
WINDOW_PATH = (
    ("delay1", "fall", ("REF",), None),
    ("delay2", "rise", ("delay1",), "delay1"),
    ("delay3", "fall", ("delay2",), "delay2"),
    ("delay4", "rise", ("delay3",), "delay3"),
    ("delay5", "fall", ("delay4",), "delay4"),
    ("window_b", "rise", ("REF", "delay5"), "delay5"),
    ("window_tg", "rise", ("window_b",), "window_b"),
    ("window", "fall", ("window_b",), "window_b"),
    ("TRACK", "fall", ("window_tg",), "window_tg"),
    ("TRACK_B", "rise", ("window",), "window"),
)
# the latches close on TRACK falling and TRACK_B rising, and each branch shares the path up to window_b
WINDOW_BRANCHES = {"track": ("delay1", "delay2", "delay3", "delay4", "delay5", "window_b", "window_tg", "TRACK"),
                   "track_b": ("delay1", "delay2", "delay3", "delay4", "delay5", "window_b", "window", "TRACK_B")}

# FDCC retiming: CK rising through the resynchroniser (Xfbff) and the FB inverter (Xfb). The
# bench holds the trigger's output, so FB moves on the CK edges we choose and the DAC bias needs no
# time to settle. CK rises about 20 ps after (n + 0.5) periods, so the trigger moves half a period
# ahead of the edge that launches FB.
RETIMING_CK = 5e9
RETIMING_RELEASE = 2.5 / RETIMING_CK
RETIMING_HIGH = (4.0 / RETIMING_CK, 5.0 / RETIMING_CK)
RETIMING_STOP = 6.25 / RETIMING_CK
RETIMING_STEP = 1e-12
RETIMING_STAGES = {
    # name: (cell, instance in fdcc, node in the cell, held nodes, edge, the stage whose edge drives it)
    "fb_z_fall": ("fdcc_dffr", "Xfbff", "Z", ("y", "CK", "RB"), "fall", None),
    "fb_rise": ("fdcc_inv", "Xfb", "Y", ("A",), "rise", "fb_z_fall"),
    "y_fall": ("fdcc_dffr", "Xfbff", "y", ("x", "CK"), "fall", None),
    "fb_z_rise": ("fdcc_dffr", "Xfbff", "Z", ("y", "CK", "RB"), "rise", "y_fall"),
    "fb_fall": ("fdcc_inv", "Xfb", "Y", ("A",), "fall", "fb_z_rise"),
}
RETIMING_VECTORS = {("Xfbff", "Z"): "xdut.fb_z", ("Xfbff", "y"): "xdut.xfbff.y", ("Xfbff", "x"): "xdut.xfbff.x",
                    ("Xfbff", "CK"): "ck", ("Xfbff", "RB"): "xdut.clear_n", ("Xfb", "A"): "xdut.fb_z",
                    ("Xfb", "Y"): "fb"}
RETIMING_PATHS = {"rise": ("fb_z_fall", "fb_rise"), "fall": ("y_fall", "fb_z_rise", "fb_fall")}

RAILS = {"vdd", "vss", "0"}


class NoiseError(RuntimeError):
    pass


# Combination

def _phases(values):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise NoiseError("phases must be two or more finite numbers")
    return numpy.mod(values, 1.0)


def _on_grid(grid, phases, values):
    """Periodic linear interpolation of values over one cycle (phases in cycles)."""
    order = numpy.argsort(phases)
    return numpy.interp(grid, phases[order], numpy.asarray(values, dtype=float)[order], period=1.0)


def phase_noise(isf_phases, sensitivity, noise_phases, white, flicker, stages=STAGES, offset=OFFSET, grid=720):
    """Phase noise of a ring from its impulse sensitivity and the cyclostationary noise of its nodes.

    sensitivity: phase shift per charge (rad/C) at isf_phases (cycles), the ISF over q_max
    white: white current noise at the node (A^2/Hz, one-sided) at noise_phases
    flicker: K of each device (A^2, its noise is K/f) at noise_phases, one row a device
    Each device's flicker is its own stationary 1/f noise scaled along the cycle, so only the dc part
    of sensitivity times its amplitude reaches phase, and devices add in power (Hajimiri and Lee, A
    General Theory of Phase Noise in Electrical Oscillators). Returns L(offset) in dBc/Hz, the 1/f^3
    corner in Hz and both terms, each for the whole ring."""
    isf_phases, noise_phases = _phases(isf_phases), _phases(noise_phases)
    sensitivity = numpy.asarray(sensitivity, dtype=float)
    white = numpy.asarray(white, dtype=float)
    flicker = numpy.atleast_2d(numpy.asarray(flicker, dtype=float))
    if sensitivity.shape != isf_phases.shape or white.shape != noise_phases.shape:
        raise NoiseError("each sensitivity and noise value needs its own phase")
    if flicker.shape[1] != len(noise_phases):
        raise NoiseError(f"flicker has {flicker.shape[1]} points for {len(noise_phases)} phases")
    for name, values in (("sensitivity", sensitivity), ("white", white), ("flicker", flicker)):
        if not numpy.all(numpy.isfinite(values)):
            raise NoiseError(f"{name} holds a value that is not a number")
    if numpy.any(white < 0) or numpy.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    if stages < 1 or not offset > 0:
        raise NoiseError("stages and offset must be positive")

    x = (numpy.arange(grid) + 0.5) / grid
    h = _on_grid(x, isf_phases, sensitivity)
    white_term = stages * float(numpy.mean(h ** 2 * _on_grid(x, noise_phases, white)))
    amplitudes = [_on_grid(x, noise_phases, numpy.sqrt(row)) for row in flicker]
    flicker_term = stages * float(sum(numpy.mean(h * amplitude) ** 2 for amplitude in amplitudes))
    if not white_term > 0:
        raise NoiseError("the white term is zero, so the ring has no sensitivity or no noise")
    level = (white_term + flicker_term / offset) / (2 * (2 * math.pi * offset) ** 2)
    return {"l_dbc_hz": 10 * math.log10(level), "corner_hz": flicker_term / white_term,
            "white_term": white_term, "flicker_term": flicker_term}


def kick_shifts(reference, kicked, kicks, rises, period, settle=KICK_SETTLE):
    """Phase (cycles) and phase shift (rad, an advance is positive) of each kick.

    reference, kicked: the same crossings in both runs, in time order
    kicks: centre of each kick; rises: rising crossings of the kicked node in the kicked run
    The shift is the change in the mean edge displacement from before a kick to after it has settled."""
    reference = numpy.asarray(reference, dtype=float)
    kicked = numpy.asarray(kicked, dtype=float)
    kicks = numpy.asarray(kicks, dtype=float)
    rises = numpy.asarray(rises, dtype=float)
    for name, values in (("reference", reference), ("kicked", kicked), ("kicks", kicks), ("rises", rises)):
        if values.ndim != 1 or len(values) == 0 or not numpy.all(numpy.isfinite(values)):
            raise NoiseError(f"{name} must be one or more finite times")
    if not (numpy.isfinite(period) and period > 0):
        raise NoiseError("the period must be positive")
    if numpy.any(numpy.diff(kicks) <= 0):
        raise NoiseError("kicks must be in time order")
    count = min(len(reference), len(kicked))
    if abs(len(reference) - len(kicked)) > 2 or count < 4:
        raise NoiseError(f"{len(reference)} reference crossings against {len(kicked)} kicked ones")
    reference, kicked = reference[:count], kicked[:count]
    moved = kicked - reference
    if numpy.max(numpy.abs(moved)) > period / 12:
        raise NoiseError("a kicked crossing moved over a twelfth of a period, so the runs no longer match")

    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        earlier = kicks[index - 1] + settle * period if index else kick - 2 * period
        later = kicks[index + 1] if index + 1 < len(kicks) else reference[-1] + period
        before = moved[(reference >= max(earlier, kick - 2 * period)) & (reference < kick - 0.05 * period)]
        after = moved[(reference >= kick + settle * period) & (reference < later - 0.05 * period)]
        if len(before) < 2 or len(after) < 2:
            raise NoiseError(f"kick {index} has {len(before)} crossings before and {len(after)} after it, "
                             "two each needed")
        last = rises[rises <= kick]
        if len(last) == 0:
            raise NoiseError(f"kick {index} comes before the first rising crossing of the kicked node")
        phases.append(((kick - last[-1]) / period) % 1.0)
        shifts.append(-2 * math.pi * (numpy.mean(after) - numpy.mean(before)) / period)
    return numpy.array(phases), numpy.array(shifts)


def edge_jitter(times, voltages, slew, drive, white, flicker, band=BAND):
    """Time jitter of one edge: the noise charge gathered from the edge's start to its crossing, over
    the node capacitance, divided by the slew at the crossing.

    times, voltages: bias points along the edge, the last at the crossing
    slew: |dV/dt| at the crossing (V/s); drive: current into the node at each point (A)
    white: white noise at each point (A^2/Hz, one-sided); flicker: K of each device at each point (A^2)
    The capacitance is the charge the drive moves over the points divided by their voltage step. The
    flicker of a device is slow beside an edge, so its charge adds up in amplitude. Returns the white
    and the flicker jitter (s rms, flicker over band) and the capacitance (F)."""
    times = numpy.asarray(times, dtype=float)
    voltages = numpy.asarray(voltages, dtype=float)
    drive = numpy.asarray(drive, dtype=float)
    white = numpy.asarray(white, dtype=float)
    flicker = numpy.atleast_2d(numpy.asarray(flicker, dtype=float))
    if len(times) < 2 or numpy.any(numpy.diff(times) <= 0):
        raise NoiseError("an edge needs two or more bias points in time order")
    for name, values in (("voltages", voltages), ("drive", drive), ("white", white)):
        if values.shape != times.shape:
            raise NoiseError(f"{name} needs one value a bias point")
    if flicker.shape[1] != len(times):
        raise NoiseError(f"flicker has {flicker.shape[1]} points for {len(times)} bias points")
    for name, values in (("times", times), ("voltages", voltages), ("drive", drive), ("white", white),
                         ("flicker", flicker)):
        if not numpy.all(numpy.isfinite(values)):
            raise NoiseError(f"{name} holds a value that is not a number")
    if numpy.any(white < 0) or numpy.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    if not (numpy.isfinite(slew) and slew > 0):
        raise NoiseError("the slew must be positive")

    step = voltages[-1] - voltages[0]
    charge = numpy.trapezoid(drive, times)
    if step == 0 or charge / step <= 0:
        raise NoiseError(f"the drive moved {charge:.3g} C against a step of {step:.3g} V, so it does not "
                         "drive the edge")
    capacitance = charge / step
    white_charge = math.sqrt(numpy.trapezoid(white / 2, times))
    flicker_charge = math.sqrt(sum(numpy.trapezoid(numpy.sqrt(row), times) ** 2 for row in flicker)
                               * math.log(band[1] / band[0]))
    scale = 1 / (capacitance * slew)
    return white_charge * scale, flicker_charge * scale, capacitance


def worst_branch(branches):
    """The branch with the largest jitter, and that jitter, from {name: s rms}."""
    if not branches:
        raise NoiseError("no branch to choose from")
    for name, value in branches.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise NoiseError(f"branch {name} has jitter {value!r}")
    name = max(branches, key=branches.get)
    return name, branches[name]


# ngspice .noise runs

def fit_device(frequencies, density, total=None):
    """White level and K (S = white + K/f) of one device from its densities (A^2/Hz).

    A device under a thousandth of the total at every frequency is not held to the fit, because the
    leakage noise of a device that is off does not follow 1/f. Its top density is taken as white."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if numpy.all(density == 0):
        return 0.0, 0.0
    if total is not None and numpy.all(density < 1e-3 * numpy.asarray(total, dtype=float)):
        return float(density[-1]), float(max(0.0, (density[0] - density[-1]) * frequencies[0]))
    weights = 1 / density
    matrix = numpy.column_stack((numpy.ones_like(frequencies), 1 / frequencies)) * weights[:, None]
    white, flicker = numpy.linalg.lstsq(matrix, density * weights, rcond=None)[0]
    largest = float(numpy.max(density))
    white = 0.0 if abs(white) < 1e-9 * largest else white
    flicker = 0.0 if abs(flicker) < 1e-9 * largest * frequencies[0] else flicker
    if white < 0 or flicker < 0:
        raise NoiseError(f"a device's noise does not fit white plus 1/f (white {white:.3g}, K {flicker:.3g})")
    miss = numpy.max(numpy.abs(white + flicker / frequencies - density) / density)
    if miss > FIT_TOLERANCE:
        raise NoiseError(f"a device's noise misses white plus 1/f by {100 * miss:.0f} %")
    return float(white), float(flicker)


def read_point(path):
    """Frequencies and one-sided density (A^2/Hz) of every device from one wrdata file of a noise plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise table at {path}")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    body = [line for line in lines[1:] if line.strip()]
    if not body:
        raise NoiseError(f"{path} is not a noise table (no values)")
    try:
        rows = numpy.loadtxt(body, ndmin=2)
    except ValueError as problem:
        raise NoiseError(f"{path} holds a line that is not numbers: {problem}") from None
    if len(names) < 3 or rows.size == 0 or rows.shape[1] != len(names) or names[0] != "frequency":
        raise NoiseError(f"{path} is not a noise table ({len(names)} names, {rows.shape} values)")
    if not numpy.all(numpy.isfinite(rows)):
        raise NoiseError(f"{path} holds a value that is not a number")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), index)
    if "onoise_spectrum" not in columns:
        raise NoiseError(f"{path} has no onoise_spectrum")
    devices = {}
    for name, index in columns.items():
        if name.startswith("onoise_") and f"{name}_id" in columns and f"{name}_1overf" in columns:
            devices[name[len("onoise_"):]] = rows[:, index] ** 2
    if not devices:
        raise NoiseError(f"{path} names no device")
    total = rows[:, columns["onoise_spectrum"]] ** 2
    if numpy.any(total > DENSITY_LIMIT):
        raise NoiseError(f"{path} holds a density of {numpy.sqrt(total.max()):.3g} A/rtHz, which no device here makes")
    if numpy.any(numpy.abs(sum(devices.values()) - total) > 0.02 * total + 1e-60):
        raise NoiseError(f"the devices in {path} do not add up to its total")
    return rows[:, 0], devices


def point_noise(path):
    """White (A^2/Hz) and K (A^2) of every device at one bias point, noiseless devices left out."""
    frequencies, devices = read_point(path)
    if len(frequencies) < 3 or numpy.any(frequencies <= 0):
        raise NoiseError(f"{path} holds {len(frequencies)} frequencies, three or more positive ones needed")
    total = sum(devices.values())
    fits = {name: fit_device(frequencies, density, total) for name, density in devices.items()}
    return {name: fit for name, fit in fits.items() if fit != (0.0, 0.0)}


CONTROL = """
.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=12
{lines}
let noise_point_done = 1
print noise_point_done
rusage totiter
quit
.endc
.end
"""

# ngspice once reported a converged operating point with a node at 1e16 V, so every operating point
# is written out and checked. At ff and -40 C some DCO points found none at the default tolerances,
# so each point runs in its own process and, if it fails, again with the next settings.
SETTINGS = (".option abstol=1e-15 vntol=1e-7", ".option abstol=1e-15 vntol=1e-7 gmin=1e-10",
            ".option rshunt=1e12")


def run_noise(deck, points, folder, limits):
    """Run .noise at every bias point of a deck, one ngspice process a point.

    points: one dict a point, with 'set' ({source: volts}), 'sense' (the source that holds the node)
    and 'input' (a source with an ac value); limits: the lowest and highest node voltage an operating
    point may hold. Returns, for each point, the drive current into the node, the fitted noise of
    every device and the settings used (an index into SETTINGS), and the CPU seconds of every run."""
    folder = Path(folder).resolve()
    results, cpu = [], 0.0
    for index, point in enumerate(points):
        failures = []
        for attempt, settings in enumerate(SETTINGS):
            try:
                result, used = noise_point(deck, point, folder / f"point{index}_{attempt}", limits, settings)
            except NoiseError as failure:
                cpu += getattr(failure, "cpu_s", 0.0)
                failures.append(str(failure))
                continue
            cpu += used
            results.append(result | {"settings": attempt})
            break
        else:
            raise NoiseError(f"bias point {index} has no sound operating point with any of {len(SETTINGS)} "
                             f"settings; the first: {failures[0]}")
    return results, cpu


def noise_point(deck, point, folder, limits, settings):
    """Operating point and .noise at one bias point, in a process of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngrun.SPICEINIT.format(pdk=ngrun.PDK))
    for old in (folder / "op.txt", folder / "point.txt"):
        old.unlink(missing_ok=True)
    sense = point["sense"].lower()
    lines = [f"alter {source.lower()} dc={value:.9g}" for source, value in point["set"].items()]
    lines += ["op", f"let drive = i({sense})", "print drive", f"wrdata {folder / 'op.txt'} all",
              f"noise v(sense_{sense}) {point['input'].lower()} {NOISE_SWEEP} 1", "setplot noise1",
              f"wrdata {folder / 'point.txt'} all"]
    (folder / "deck.sp").write_text(deck.rstrip() + "\n" + settings + "\n" + CONTROL.format(lines="\n".join(lines)))
    with ngrun.slot(), open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
                                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    log = (folder / "run.log").read_text(errors="replace")
    try:
        return point_result(log, os.waitstatus_to_exitcode(status), folder, limits), cpu
    except NoiseError as failure:
        failure.cpu_s = cpu
        raise


def check_operating_point(path, limits):
    """Every node voltage of one written operating point lies within limits."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no operating point at {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    try:
        values = numpy.array([float(word) for word in lines[1].split()]) if len(lines) == 2 else None
    except ValueError:
        values = None
    names = lines[0].split() if lines else []
    if values is None or len(values) != len(names):
        raise NoiseError(f"{path} is not an operating point")
    nodes = numpy.array(["#branch" not in name for name in names])
    if not numpy.all(numpy.isfinite(values)):
        raise NoiseError(f"{path} holds a value that is not a number")
    outside = nodes & ((values < limits[0]) | (values > limits[1]))
    if numpy.any(outside):
        name = names[int(numpy.argmax(outside))]
        raise NoiseError(f"the operating point in {path} puts {name} at {values[int(numpy.argmax(outside))]:.4g} V, "
                         f"outside {limits[0]:.3g} to {limits[1]:.3g} V")


def point_result(log, returncode, folder, limits):
    """Drive current and fitted device noise of one finished point, from its log and tables."""
    if returncode != 0:
        raise NoiseError(f"ngspice exited with {returncode} in {folder}")
    # The MOS capacitors of the DCO leave the matrix singular until gmin stepping, which is harmless;
    # an operating point that source stepping cannot reach either is not.
    fatal = ngrun.FATAL.search(log) or re.search(r"(?im)^.*(no such vector|source stepping failed|"
                                                 r"iteration limit reached).*$", log)
    if fatal:
        line = log[fatal.start():].split("\n", 1)[0].strip()
        raise NoiseError(f"ngspice reported '{line[:160]}' in {folder}/run.log")
    values = {name.lower(): float(number) for name, number in ngrun.VALUE.findall(log)}
    if values.get("noise_point_done") != 1:
        raise NoiseError(f"the noise run in {folder} did not reach its end")
    drive = values.get("drive")
    if drive is None or not math.isfinite(drive):
        raise NoiseError(f"no drive current in {folder}/run.log")
    check_operating_point(Path(folder) / "op.txt", limits)
    return {"drive": drive, "devices": point_noise(Path(folder) / "point.txt")}


def node_limits(vdd):
    return -0.1 * vdd, 1.1 * vdd


def _checked_run(text, folder, stop, vectors):
    try:
        return ngrun.run(text, folder, stop, vectors)
    except ngrun.SimulationError as failure:
        raise NoiseError(str(failure)) from None


def _crossings(t, v, level, edge, start=0.0):
    try:
        return measure.crossings(t, v, level, edge, start)
    except measure.MeasureError as failure:
        raise NoiseError(str(failure)) from None


def _pins(code, width, high, low):
    if not 0 <= code < 2 ** width:
        raise NoiseError(f"code {code} does not fit in {width} bits")
    return " ".join(high if code >> bit & 1 else low for bit in reversed(range(width)))


# Stages taken out of a cell for .noise

def cell_body(text, cell):
    """Port names, parameter text and lines (continuations joined) of one subcircuit."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends\b", joined)
    if not match:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    words = match.group(1).split("$")[0].split()
    ports = [word for word in words if "=" not in word]
    parameters = " ".join(word for word in words if "=" in word)
    return ports, parameters, match.group(2).splitlines()


def instance_parameters(text, parent, instance):
    """The parameter text on one X line of a subcircuit."""
    for line in cell_body(text, parent)[2]:
        words = line.split("$")[0].split()
        if words and words[0].lower() == instance.lower():
            return " ".join(word for word in words if "=" in word)
    raise NoiseError(f"no instance {instance} in {parent}")


def stage_cell(text, cell, node, held, name):
    """A subcircuit of the FinFETs of cell that drive node, with the nodes they share behind them.

    Its ports are node, the held nodes and the rails. A device whose drain or source is on node, or on
    an inner node that such a device reaches, is kept; every gate must be on a port or a kept node."""
    ports, parameters, lines = cell_body(text, cell)
    rails = sorted((port for port in ports if port.lower() in RAILS), key=lambda port: port.lower() != "vdd")
    if len(rails) != 2 or rails[0].lower() != "vdd":
        raise NoiseError(f"{cell} has rails {rails}, two expected")
    fixed = {port.lower() for port in (node, *held, *rails)}
    devices = []
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0][0].lower() in "nm":
            devices.append((line.split("$")[0].strip(), [word.lower() for word in words[1:5]]))
    kept, inner, reached = [], set(), {node.lower()}
    while reached:
        current = reached.pop()
        for line, (drain, gate, source, bulk) in devices:
            if line in kept or current not in (drain, source):
                continue
            kept.append(line)
            for other in (drain, source):
                if other not in fixed and other not in inner:
                    inner.add(other)
                    reached.add(other)
    if not kept:
        raise NoiseError(f"no FinFET in {cell} drives {node}")
    for line in kept:
        gate = line.split()[2].lower()
        if gate not in fixed and gate not in inner:
            raise NoiseError(f"the gate of '{line.split()[0]}' in {cell} is on {gate}, "
                             "which is neither held nor driven")
    names = [node, *held, *rails]
    return f".subckt {name} {' '.join(names)} {parameters}\n" + "\n".join(kept) + f"\n.ends {name}\n"


def stage_deck(title, header, text, stages, vdd):
    """A deck with one instance a stage, every port held by its own source.

    stages: {key: (cell, node, held, parameters)}. The held node of a stage is read through a 1-ohm
    current-controlled source, so the voltage noise of sense_<source> is the node's current noise."""
    parts = [f"* {title}", f".include {header}", f"Vrail vdd_noise 0 {vdd}"]
    sources = {}
    for index, (key, (cell, node, held, parameters)) in enumerate(stages.items()):
        if not held:
            raise NoiseError(f"stage {key} holds no input")
        name = f"noise_stage{index}"
        parts.append(stage_cell(text, cell, node, held, name))
        nets = [f"s{index}_{port.lower()}" for port in (node, *held)]
        parts.append(f"X{name} {' '.join(nets)} vdd_noise 0 {name} {parameters}".rstrip())
        for port, net in zip((node, *held), nets):
            source = f"V{net}"
            ac = " ac 1" if port == held[0] else ""
            parts.append(f"{source} {net} 0 dc 0{ac}")
        sense = f"V{nets[0]}"
        parts.append(f"H{nets[0]} sense_{sense.lower()} 0 {sense} 1")
        sources[key] = {"sense": sense, "held": {port: f"V{net}" for port, net in zip(held, nets[1:])},
                        "input": f"V{nets[1]}"}
    return "\n".join(parts) + "\n", sources


# DCO

def kick_times(start, period, kicks=KICKS, spacing=KICK_SPACING):
    """Kick centres, each spacing periods and a kicks-th of a period after the last."""
    return start + period * numpy.arange(kicks) * (spacing + 1.0 / kicks)


def kick_source(node, times, charge):
    """A current source putting charge into node at each time, as a trapezoid of KICK_EDGE and KICK_FLAT."""
    level = charge / (KICK_EDGE + KICK_FLAT)
    points = ["0 0"]
    for when in times:
        begin = when - KICK_FLAT / 2 - KICK_EDGE
        for moment, value in ((begin, 0), (begin + KICK_EDGE, level), (begin + KICK_EDGE + KICK_FLAT, level),
                              (begin + 2 * KICK_EDGE + KICK_FLAT, 0)):
            points.append(f"{moment:.6e} {value:.6e}")
    return f"Ikick 0 {node} PWL({' '.join(points)})\n"


def ring_run(header, netlist, folder, band, fine, times, charge, stop):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = ngrun.kit_cells(dco.KIT, folder)
    text = dco.deck(header, netlist, kit, band, fine, stop, ISF_STEP)
    marker = "\n.option method=trap"
    if text.count(marker) != 1:
        raise NoiseError("the DCO deck has no single .option line to put the kicks before")
    text = text.replace(marker, "\n" + kick_source(f"xdco.{KICK_NODE}", times, charge) + marker.lstrip("\n"))
    return _checked_run(text, folder, stop, [f"v(xdco.{node})" for node in RING])


def ring_crossings(data, vdd, start):
    every = []
    for node in RING:
        for edge in ("rise", "fall"):
            every.append(_crossings(data["time"], data[f"v(xdco.{node})"], vdd / 2, edge, start))
    return numpy.sort(numpy.concatenate(every))


def ring_noise_deck(header, netlist, band, fine, vdd):
    # The codes and EN come from sources here, because at ff and -40 C the tie cells' inner nodes
    # stopped the operating point. The tap outputs carry the DCO bench's loads; left open, CKO's
    # operating point went to 1e16 V.
    bench = dco.deck(header, netlist, "kit.spice", band, fine, 1e-9, ISF_STEP).splitlines()
    loads = [line for line in bench if line.startswith(("Nload", "Cfanout"))]
    if len(loads) != 12:
        raise NoiseError(f"the DCO bench deck has {len(loads)} load lines, 12 expected")
    rings = "".join(f"Vring_{node} xdco.{node} 0 dc 0{' ac 1' if node == RING[0] else ''}\n" for node in RING)
    return f"""* DCO at band {band}, FINE {fine}, ring held at each node for .noise
.include {header}
.include {netlist}
Vdco vdd_dco 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vcode_hi code_hi 0 {vdd}
Vcode_lo code_lo 0 0
Ven en 0 {vdd}
Xdco en {_pins(band, 5, "code_hi", "code_lo")} {_pins(fine, 9, "code_hi", "code_lo")} ckl cko vdd_dco 0 dco
""" + "\n".join(loads) + "\n" + rings + f"Hring sense_vring_{KICK_NODE} 0 Vring_{KICK_NODE} 1\n"


def dco_noise(header, netlist, folder, band, fine, f_guess, workers=2):
    """Phase noise of the DCO at one band and FINE code, an estimate from the impulse sensitivity of
    one transient with charge kicks and from .noise at bias points across the cycle.

    header, netlist: the corner's header and a netlist holding the dco subcircuit
    folder: a folder of the caller's own
    band, fine: the codes, f_guess: the expected frequency in Hz (sets the kick times)
    workers: ngspice runs at once (the reference and the kicked run)
    Returns dco_pn_1mhz_dbc, dco_flicker_corner_hz, the ISF and its rms and dc (over q_max from the
    node's capacitance and VDD), and cpu_s."""
    folder = Path(folder)
    vdd = ngrun.corner_vdd()
    if not (numpy.isfinite(f_guess) and f_guess > 0):
        raise NoiseError(f"the expected frequency {f_guess!r} is not a positive number")
    period = 1 / f_guess
    start = dco.EN_DELAY + WARM_UP * period
    times = kick_times(start, period)
    stop = times[-1] + KICK_SPACING * period
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        runs = list(pool.map(lambda job: ring_run(header, netlist, folder / job[0], band, fine, times, job[1], stop),
                             (("reference", 0.0), ("kicked", KICK_CHARGE))))
    figures = ring_figures(header, netlist, folder, band, fine, f_guess, runs[0].data, runs[1].data)
    figures["cpu_s"] += sum(run.cpu_s for run in runs)
    return figures


def ring_figures(header, netlist, folder, band, fine, f_guess, reference, kicked):
    """The DCO's figures from the vectors of its reference and kicked runs, with .noise run here."""
    vdd = ngrun.corner_vdd()
    period = 1 / f_guess
    start = dco.EN_DELAY + WARM_UP * period
    times = kick_times(start, period)

    # period and one settled cycle of the reference
    node = f"v(xdco.{KICK_NODE})"
    rises = _crossings(reference["time"], reference[node], vdd / 2, "rise", start)
    if len(rises) < 8:
        raise NoiseError(f"the ring made {len(rises)} cycles after its warm-up")
    measured = float(numpy.polyfit(numpy.arange(len(rises)), rises, 1)[0])
    if abs(measured * f_guess - 1) > 0.05:
        raise NoiseError(f"the ring runs at {1e-9 / measured:.4f} GHz, over 5 % from {f_guess / 1e9:.4f} GHz")

    # impulse sensitivity
    kicked_rises = _crossings(kicked["time"], kicked[node], vdd / 2, "rise", start - 4 * period)
    phases, shifts = kick_shifts(ring_crossings(reference, vdd, start - 3 * period),
                                 ring_crossings(kicked, vdd, start - 3 * period), times, kicked_rises, measured)
    sensitivity = shifts / KICK_CHARGE

    # bias points across one cycle, every ring node held
    cycle = rises[-3]
    instants = cycle + measured * numpy.arange(RING_POINTS) / RING_POINTS
    levels = {ring: numpy.interp(instants, reference["time"], reference[f"v(xdco.{ring})"]) for ring in RING}
    points = [{"set": {f"Vring_{ring}": levels[ring][index] for ring in RING}, "sense": f"Vring_{KICK_NODE}",
               "input": f"Vring_{RING[0]}"} for index in range(RING_POINTS)]
    results, cpu = run_noise(ring_noise_deck(header, netlist, band, fine, vdd), points, folder / "noise",
                             node_limits(vdd))
    devices = sorted({name for result in results for name in result["devices"]})
    white = numpy.array([sum(fit[0] for fit in result["devices"].values()) for result in results])
    flicker = numpy.array([[result["devices"].get(name, (0.0, 0.0))[1] for result in results] for name in devices])
    noise_phases = numpy.arange(RING_POINTS) / RING_POINTS

    # q_max from the capacitance the drive current and slew give at the rising crossing
    slope = numpy.gradient(reference[node], reference["time"])
    slew = float(numpy.interp(cycle, reference["time"], slope))
    capacitance = results[0]["drive"] / slew
    if not capacitance > 0:
        raise NoiseError(f"the node's drive {results[0]['drive']:.3g} A and slew {slew:.3g} V/s give no capacitance")
    q_max = capacitance * vdd
    isf = sensitivity * q_max
    if numpy.max(numpy.abs(isf)) > 5:
        raise NoiseError(f"the ISF reaches {numpy.max(numpy.abs(isf)):.2f}, far beyond a ring's")

    combined = phase_noise(phases, sensitivity, noise_phases, white, flicker)
    if not -250 < combined["l_dbc_hz"] < 0 or not math.isfinite(combined["corner_hz"]):
        raise NoiseError(f"the phase noise {combined['l_dbc_hz']:.1f} dBc/Hz is not physical")

    # the share of flicker from each kind of device
    kinds = {"nmos": 0.0, "pmos": 0.0}
    model = _device_models(netlist)
    x = (numpy.arange(720) + 0.5) / 720
    h = _on_grid(x, phases, sensitivity)
    for name, row in zip(devices, flicker):
        kind = model.get(name.split(".")[-1], "")
        if kind in kinds:
            kinds[kind] += STAGES * float(numpy.mean(h * _on_grid(x, noise_phases, numpy.sqrt(row)))) ** 2
    return {"dco_pn_1mhz_dbc": combined["l_dbc_hz"], "dco_flicker_corner_hz": combined["corner_hz"],
            "isf_rms": float(numpy.sqrt(numpy.mean(_on_grid(x, phases, isf) ** 2))),
            "isf_dc": float(numpy.mean(_on_grid(x, phases, isf))), "isf_phases": phases, "isf": isf,
            "q_max_fc": q_max * 1e15, "node_ff": capacitance * 1e15, "f_hz": 1 / measured,
            "white_term": combined["white_term"], "flicker_term": combined["flicker_term"],
            "flicker_nmos": kinds["nmos"], "flicker_pmos": kinds["pmos"],
            "white_node": white, "noise_phases": noise_phases, "devices": len(devices),
            "retried_points": sum(1 for result in results if result["settings"]), "cpu_s": cpu}


def _device_models(netlist):
    """FinFET instance name (lower case) to nmos or pmos over the DCO's cells, a name that is both left out."""
    text = Path(netlist).read_text(errors="replace")
    kinds = {}
    for cell in dco.MISMATCH_CELLS:
        for line in cell_body(text, cell)[2]:
            words = line.split("$")[0].split()
            models = [word[:4].lower() for word in words[5:] if re.fullmatch(r"(?i)[np]mos\w*", word)]
            if len(words) >= 6 and words[0][0].lower() == "n" and models:
                kinds.setdefault(words[0].lower(), set()).add(models[0])
    return {name: found.pop() for name, found in kinds.items() if len(found) == 1}


# Edges of driven paths

def edge_points(data, vector, edge, trigger, vdd, points=EDGE_POINTS, departure=DEPARTURE):
    """Bias instants from where the edge has left its start by departure x VDD to its crossing, the
    slew there and the crossing time."""
    t, v = data["time"], data[f"v({vector})"]
    level = float(numpy.interp(trigger, t, v))
    sign = 1 if edge == "rise" else -1
    # a dynamic node may have drooped from its rail, so the edge is taken from where it sits
    if sign * (vdd / 2 - level) < 0.2 * vdd:
        raise NoiseError(f"{vector} sits at {level:.3f} V when its {edge} edge should start")
    leave = _crossings(t, v, level + sign * departure * vdd, edge, trigger)
    cross = _crossings(t, v, vdd / 2, edge, trigger)
    if len(leave) == 0 or len(cross) == 0 or not leave[0] < cross[0]:
        raise NoiseError(f"{vector} makes no whole {edge} edge after {trigger:.4g} s")
    instants = numpy.linspace(leave[0], cross[0], points)
    slope = numpy.gradient(v, t)
    slew = abs(float(numpy.interp(cross[0], t, slope)))
    return instants, slew, cross[0]


def path_noise(title, header, text, stages, data, triggers, vdd, folder):
    """Jitter of every stage of a driven path from .noise along its edge.

    stages: {key: (cell, node, held, parameters, vectors, edge)}, vectors mapping the cell's node and
    held nodes to the transient's; triggers: {key: a time after which the stage's edge is taken, or an
    earlier stage whose edge drives it, when the stage's edge is taken from where that one starts}."""
    deck, sources = stage_deck(title, header, text, {key: stage[:4] for key, stage in stages.items()}, vdd)
    points, owners, edges = [], [], {}
    for key, (cell, node, held, parameters, vectors, edge) in stages.items():
        trigger = triggers[key]
        if isinstance(trigger, str):
            if trigger not in edges:
                raise NoiseError(f"stage {key} follows {trigger}, which is not an earlier stage")
            trigger = edges[trigger]["instants"][0]
        instants, slew, cross = edge_points(data, vectors[node], edge, trigger, vdd)
        edges[key] = {"instants": instants, "slew": slew, "cross": cross,
                      "voltages": numpy.interp(instants, data["time"], data[f"v({vectors[node]})"])}
        for instant in instants:
            setting = {sources[key]["sense"]: numpy.interp(instant, data["time"], data[f"v({vectors[node]})"])}
            for port in held:
                setting[sources[key]["held"][port]] = numpy.interp(instant, data["time"], data[f"v({vectors[port]})"])
            points.append({"set": setting, "sense": sources[key]["sense"], "input": sources[key]["input"]})
            owners.append(key)
    results, cpu = run_noise(deck, points, folder, node_limits(vdd))

    figures = {}
    for key, found in edges.items():
        mine = [result for result, owner in zip(results, owners) if owner == key]
        devices = sorted({name for result in mine for name in result["devices"]})
        white = numpy.array([sum(fit[0] for fit in result["devices"].values()) for result in mine])
        flicker = numpy.array([[result["devices"].get(name, (0.0, 0.0))[1] for result in mine] for name in devices])
        drive = numpy.array([result["drive"] for result in mine])
        white_s, flicker_s, capacitance = edge_jitter(found["instants"], found["voltages"], found["slew"], drive,
                                                      white, flicker if len(devices) else numpy.zeros((1, len(mine))))
        figures[key] = {"white": white_s, "flicker": flicker_s, "capacitance": capacitance, "slew": found["slew"],
                        "cross": found["cross"], "crossing_drive": drive[-1],
                        "retried_points": sum(1 for result in mine if result["settings"])}
    return figures, cpu


def path_total(figures, keys, part):
    missing = [key for key in keys if key not in figures]
    if missing:
        raise NoiseError(f"no jitter for {', '.join(missing)}")
    return math.sqrt(sum(figures[key][part] ** 2 for key in keys))


# TDC window

def window_deck(header, netlist, kit, vdd, shift, stop):
    pins = " ".join(f"q{k}" for k in range(tdc.STAGES - 1, -1, -1))
    loads = "".join(f"Cq{k} q{k} 0 {tdc.Q_LOAD:.3e}\n" for k in range(tdc.STAGES))
    return f"""* TDC sampling window with its supply {1e3 * shift:+g} mV from the corner's
.include {header}
.include {netlist}
.include {kit}
* REF's driver keeps the corner's supply, so only the TDC's own supply moves
Vdd VDD 0 PWL(0 0 50p {vdd + shift:.6g})
Vref_supply vdd_ref 0 PWL(0 0 50p {vdd:.6g})
Vref ref_src 0 PULSE(0 {vdd:.6g} {WINDOW_FIRST:.6e} 10p 10p 2n 4n)
Xref1 0 vdd_ref ref_src ref_mid INVx2_ASAP7_75t_L
Xref2 0 vdd_ref ref_mid ref INVx4_ASAP7_75t_L
Xtie_fb 0 VDD fb TIELOx1_ASAP7_75t_L
Xtie_ckl 0 VDD ckl TIELOx1_ASAP7_75t_L
Xtie_sel 0 VDD sel TIELOx1_ASAP7_75t_L
Xtdc fb ckl sel ref {pins} VDD 0 tdc
{loads}.option method=trap
.tran 0.5p {stop:.6e} 0 {WINDOW_STEP:.3e} uic
"""


WINDOW_VECTORS = ["v(ref)"] + [f"v(xtdc.{node[0].lower()})" for node in WINDOW_PATH]


def window_run(header, netlist, folder, shift, stop):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = ngrun.kit_cells(tdc.KIT, folder)
    vdd = ngrun.corner_vdd()
    result = _checked_run(window_deck(header, netlist, kit, vdd, shift, stop), folder, stop, WINDOW_VECTORS)
    data = result.data
    ref = _crossings(data["time"], data["v(ref)"], vdd / 2, "rise", WINDOW_FIRST / 2)
    close = _crossings(data["time"], data["v(xtdc.track)"], (vdd + shift) / 2, "fall", ref[0] if len(ref) else 0)
    if len(ref) == 0 or len(close) == 0:
        raise NoiseError(f"the window at {1e3 * shift:+g} mV did not open and close in {folder}")
    return result, ref[0], close[0] - ref[0]


def window_noise(header, netlist, folder, workers=1):
    """White and flicker jitter of the TDC's sampling instant against REF, a sample, and its supply
    sensitivity, estimated from .noise at bias points along the window's edges and two runs at
    VDD +-10 mV.

    header, netlist: the corner's header and a netlist holding the tdc subcircuit
    folder: a folder of the caller's own; workers: ngspice runs at once
    Returns window_white_ps, window_flicker_ps (10 kHz to 100 MHz), supply_ps_per_mv (its size) and
    supply_slope_ps_per_mv (its sign: negative when more supply closes the window earlier), cpu_s."""
    folder = Path(folder)
    vdd = ngrun.corner_vdd()
    stop = WINDOW_FIRST + WINDOW_TAIL
    shifts = {"nominal": 0.0, "high": SUPPLY_STEP, "low": -SUPPLY_STEP}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        runs = dict(zip(shifts, pool.map(lambda item: window_run(header, netlist, folder / item[0], item[1], stop),
                                         shifts.items())))
    cpu = sum(run[0].cpu_s for run in runs.values())
    slope = (runs["high"][2] - runs["low"][2]) / (2 * SUPPLY_STEP * 1e3)

    text = Path(netlist).read_text(errors="replace")
    result, _, close = runs["nominal"]
    stages = {node: ("tdc", node, held, "", {name: f"xtdc.{name.lower()}" if name != "REF" else "ref"
                                              for name in (node, *held)}, edge)
              for node, edge, held, _ in WINDOW_PATH}
    leaves = _crossings(result.data["time"], result.data["v(ref)"], DEPARTURE * vdd, "rise", WINDOW_FIRST / 2)
    if len(leaves) == 0:
        raise NoiseError("REF never rose in the nominal window run")
    triggers = {node: driver or leaves[0] for node, _, _, driver in WINDOW_PATH}
    figures, noise_cpu = path_noise("TDC window stages held for .noise", header, text, stages, result.data,
                                    triggers, vdd, folder / "noise")
    cpu += noise_cpu
    white = {name: path_total(figures, keys, "white") for name, keys in WINDOW_BRANCHES.items()}
    flicker = {name: path_total(figures, keys, "flicker") for name, keys in WINDOW_BRANCHES.items()}
    branch, worst = worst_branch(white)
    if not worst > 0:
        raise NoiseError("the window's white jitter is zero")
    return {"window_white_ps": worst * 1e12, "window_flicker_ps": flicker[branch] * 1e12,
            "supply_ps_per_mv": abs(slope) * 1e12, "supply_slope_ps_per_mv": slope * 1e12,
            "window_close_ps": close * 1e12, "branch": branch, "stages": figures,
            "retried_points": sum(stage["retried_points"] for stage in figures.values()), "cpu_s": cpu}


# FDCC retiming

def retiming_deck(header, netlist, kit, vdd):
    ichg, idis = fdcc.probe_codes(RETIMING_CK, 10, 10)
    text = fdcc.deck(header, netlist, kit, RETIMING_CK, ichg, idis, RETIMING_STOP, RETIMING_RELEASE, count=False)
    text = re.sub(r"(?m)^\.tran .*$", f".tran {RETIMING_STEP / 2:.3e} {RETIMING_STOP:.6e} 0 {RETIMING_STEP:.3e} uic",
                  text)
    high, low = RETIMING_HIGH
    force = (f"* the trigger's output held by the bench, so FB follows on chosen CK edges\n"
             f"Vtrig xdut.trig 0 PWL(0 0 {high:.6e} 0 {high + 20e-12:.6e} {vdd:.6g} {low:.6e} {vdd:.6g} "
             f"{low + 20e-12:.6e} 0)\n")
    marker = "\n.option method=trap"
    if text.count(marker) != 1:
        raise NoiseError("the FDCC deck has no single .option line to put the trigger source before")
    return text.replace(marker, "\n" + force + marker.lstrip("\n"))


def retiming_noise(header, netlist, folder):
    """Jitter that the FDCC's retiming (CK through the resynchroniser and the FB inverter) adds to FB,
    estimated from .noise at bias points along each stage's edge.

    header, netlist: the corner's header and a netlist holding the fdcc subcircuit
    folder: a folder of the caller's own
    Returns fdcc_jitter_ps (FB rising, the edge the TDC measures), fdcc_fall_jitter_ps, the flicker of
    both over 10 kHz to 100 MHz and cpu_s."""
    folder = Path(folder)
    vdd = ngrun.corner_vdd()
    run_folder = folder / "run"
    run_folder.mkdir(parents=True, exist_ok=True)
    kit = ngrun.kit_cells(fdcc.KIT, run_folder)
    vectors = sorted({f"v({name})" for name in RETIMING_VECTORS.values()})
    result = _checked_run(retiming_deck(header, netlist, kit, vdd), run_folder, RETIMING_STOP, vectors)
    data = result.data
    ck = _crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    rises = _crossings(data["time"], data["v(fb)"], vdd / 2, "rise", RETIMING_HIGH[0])
    falls = _crossings(data["time"], data["v(fb)"], vdd / 2, "fall", RETIMING_HIGH[1])
    if len(rises) != 1 or len(falls) != 1:
        raise NoiseError(f"FB rose {len(rises)} and fell {len(falls)} times after the trigger moved, "
                         "once each expected")
    leaves = _crossings(data["time"], data["v(ck)"], DEPARTURE * vdd, "rise")
    launch = {"rise": leaves[leaves < rises[0]], "fall": leaves[leaves < falls[0]]}
    if len(launch["rise"]) == 0 or len(launch["fall"]) == 0:
        raise NoiseError("no CK rising edge launched FB")

    text = Path(netlist).read_text(errors="replace")
    stages, triggers = {}, {}
    for key, (cell, instance, node, held, edge, driver) in RETIMING_STAGES.items():
        parameters = instance_parameters(text, "fdcc", instance)
        vectors = {name: RETIMING_VECTORS[(instance, name)] for name in (node, *held)}
        stages[key] = (cell, node, held, parameters, vectors, edge)
        direction = "rise" if key in RETIMING_PATHS["rise"] else "fall"
        triggers[key] = driver or launch[direction][-1]
    figures, noise_cpu = path_noise("FDCC retiming stages held for .noise", header, text, stages, data, triggers,
                                    vdd, folder / "noise")
    totals = {edge: {part: path_total(figures, keys, part) for part in ("white", "flicker")}
              for edge, keys in RETIMING_PATHS.items()}
    if not totals["rise"]["white"] > 0:
        raise NoiseError("the retiming's white jitter is zero")
    return {"fdcc_jitter_ps": totals["rise"]["white"] * 1e12, "fdcc_fall_jitter_ps": totals["fall"]["white"] * 1e12,
            "fdcc_flicker_ps": totals["rise"]["flicker"] * 1e12,
            "fdcc_fall_flicker_ps": totals["fall"]["flicker"] * 1e12,
            "ck_to_fb_rise_ps": (rises[0] - ck[ck < rises[0]][-1]) * 1e12,
            "stages": figures, "retried_points": sum(stage["retried_points"] for stage in figures.values()),
            "cpu_s": result.cpu_s + noise_cpu}


# Bench

def main():
    corner = ngrun.corner_name()
    folder = ngrun.work_folder("noise")
    header, netlist = ngrun.corner_files(corner, folder)

    dco.cpu_seconds = 0.0
    band, fine, f_preset, _ = dco.preset(header, netlist, folder / "preset", 5e9)
    preset_cpu = dco.cpu_seconds

    # the DCO's two transients beside the window and retiming runs, three ngspice runs at most
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ring = pool.submit(dco_noise, header, netlist, folder / "dco", band, fine, f_preset)
        window = window_noise(header, netlist, folder / "window")
        retiming = retiming_noise(header, netlist, folder / "retiming")
        ring = ring.result()

    noise_cpu = ring["cpu_s"] + window["cpu_s"] + retiming["cpu_s"]
    print(f"# noise bench, schematic at {corner}: estimates from simulated sensitivities and .noise, "
          f"not from a noisy transient (ngspice's devices are silent in transient)")
    print(f"# DCO: band {band}, FINE {fine} (the DCO preset for 5 GHz), {ring['f_hz'] / 1e9:.4f} GHz; ISF from "
          f"{KICKS} kicks of {KICK_CHARGE * 1e15:g} fC into {KICK_NODE} in one transient against an unkicked run, "
          f"noise from .noise at {RING_POINTS} bias points of the ring held open, {STAGES} stages taken as alike")
    shares = {kind: 100 * ring[f"flicker_{kind}"] / ring["flicker_term"] for kind in ("nmos", "pmos")}
    print(f"# DCO: ISF rms {ring['isf_rms']:.3f}, dc {ring['isf_dc']:+.4f} over q_max {ring['q_max_fc']:.1f} fC "
          f"(node {ring['node_ff']:.1f} fF from drive over slew, x VDD); flicker {shares['nmos']:.0f} % from NMOS, "
          f"{shares['pmos']:.0f} % from PMOS devices")
    print(f"# window: REF to the latches' close at {window['window_close_ps']:.1f} ps, worst branch "
          f"{window['branch']}, {EDGE_POINTS} bias points an edge; supply slope "
          f"{window['supply_slope_ps_per_mv']:+.3f} ps/mV from runs at VDD +-{SUPPLY_STEP * 1e3:g} mV")
    print(f"# FDCC retiming: CK to FB rising {retiming['ck_to_fb_rise_ps']:.1f} ps; FB falling "
          f"{retiming['fdcc_fall_jitter_ps']:.4f} ps white")
    retried = ring["retried_points"] + window["retried_points"] + retiming["retried_points"]
    print(f"# .noise bias points run again with other settings after a failed operating point: {retried}")
    print(f"# CPU: DCO preset {preset_cpu:.1f} s, DCO noise {ring['cpu_s']:.1f} s, window {window['cpu_s']:.1f} s, "
          f"retiming {retiming['cpu_s']:.1f} s; runs in {folder}")
    figures = {"dco_pn_1mhz_dbc": ring["dco_pn_1mhz_dbc"], "dco_flicker_corner_hz": ring["dco_flicker_corner_hz"],
               "dco_isf_rms": ring["isf_rms"], "dco_isf_dc": ring["isf_dc"],
               "window_white_ps": window["window_white_ps"], "window_flicker_ps": window["window_flicker_ps"],
               "supply_ps_per_mv": window["supply_ps_per_mv"], "fdcc_jitter_ps": retiming["fdcc_jitter_ps"],
               "fdcc_flicker_ps": retiming["fdcc_flicker_ps"], "noise_cpu_s": noise_cpu,
               "cpu_s": noise_cpu + preset_cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, dco.DcoError, ngrun.SimulationError, measure.MeasureError) as problem:
        print(f"noise bench stopped: {problem}", file=sys.stderr)
        sys.exit(1)
