"""Run ngspice decks for the benches, by hand or under the sign-off tool."""

import atexit
import contextlib
import fcntl
import hashlib
import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
KIT_NETLIST = PDK / "netlist" / "asap7sc7p5t_28_L.sp"
LIMITS = ROOT / "signoff" / "arkclockdiv.limits.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/models/osdi/bsimcmg.osdi
"""

# Lines of a log that void a run. A failed measure is caught separately.
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line|^undefined parameter|unable to open input file|"
                   r"too (few|many) parameters for subcircuit|could not find|unknown subckt|unknown model", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Result:
    measures: dict = field(default_factory=dict)
    data: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    steps: int = 0
    log: str = ""

    @property
    def ms_per_step(self):
        return 1e3 * self.cpu_s / self.steps if self.steps else float("nan")


def corner(name):
    """The corner's supply, temperature and parameters from the locked limits."""
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner named {name} in {LIMITS.name}")


def header_text(name):
    entry = corner(name)
    lines = [f".include {PDK}/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_files(name, folder):
    """Header and netlist: the sign-off tool's when it runs us, else our own for a hand run."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* hand run at {name}\n" + header_text(name))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in sorted((ROOT / "circuits").glob("*.sp"))))
    return header, netlist


# Mismatch: a threshold offset drawn for every FinFET instance, at the specification's sigma
MISMATCH_SIGMA = 0.02
SEEDS = {"seed11": 11, "seed29": 29}
FINFET = re.compile(r"(?im)^(N\S*\s[^$\n]*?\b[np]mos_\w+\b[^$\n]*?)(\s*(?:\$.*)?)$")


def _subcircuit_spans(text, names):
    """Character spans of the named subcircuits in a netlist."""
    spans = []
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.S):
        if match.group(1).lower() in {name.lower() for name in names}:
            spans.append(match.span())
    return spans


def mismatch(text, subcircuits, sigma=MISMATCH_SIGMA):
    """The netlist with a random threshold offset on every FinFET line of the named subcircuits.

    A line inside a subcircuit is drawn afresh for every instance, from the seed of .option seed."""
    spans = _subcircuit_spans(text, subcircuits)
    found = {name.lower() for name in subcircuits} - {
        re.match(r"(?i)\.subckt\s+(\S+)", text[start:end]).group(1).lower() for start, end in spans}
    if found:
        raise SimulationError(f"no subcircuit {', '.join(sorted(found))} in the netlist")
    pieces, last, count = [], 0, 0
    for start, end in spans:
        body, added = FINFET.subn(lambda m: f"{m.group(1)} delvtrand={{agauss(0,{sigma:g},1)}}{m.group(2)}",
                                  text[start:end])
        if "delvtrand" in text[start:end]:
            raise SimulationError("the netlist already carries threshold offsets")
        pieces += [text[last:start], body]
        last, count = end, count + added
    if count == 0:
        raise SimulationError("no FinFET line found to carry a threshold offset")
    return "".join(pieces) + text[last:]


def offsets(text, subcircuit, shifts):
    """The netlist with fixed threshold offsets (V) on named FinFET lines of one subcircuit."""
    spans = _subcircuit_spans(text, [subcircuit])
    if len(spans) != 1:
        raise SimulationError(f"subcircuit {subcircuit} found {len(spans)} times, once expected")
    start, end = spans[0]
    body = text[start:end]
    for device, shift in shifts.items():
        pattern = re.compile(rf"(?im)^({re.escape(device)}\s[^$\n]*?)(\s*(?:\$.*)?)$")
        body, added = pattern.subn(lambda m: f"{m.group(1)} delvtrand={shift:.6g}{m.group(2)}", body, count=1)
        if added != 1:
            raise SimulationError(f"no device {device} in subcircuit {subcircuit}")
    return text[:start] + body + text[end:]


# FinFET line split into its name, four terminals, model and parameters
FINFET_WORDS = re.compile(r"(?i)^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s*(.*?)\s*(\$.*)?$")


def _fins(value):
    value = value.strip()
    return value[1:-1] if value.startswith("{") and value.endswith("}") else value


def merged(text):
    """The netlist with the parallel copies of each FinFET (same scope, terminals, model and parameters but
    nfin) joined into the first copy's line with their fins added, and the number of lines removed.

    Only for runs without mismatch: each drawn copy would carry an offset of its own."""
    if "delvtrand" in text:
        raise SimulationError("a netlist with threshold offsets keeps its copies as drawn")
    lines = text.split("\n")
    groups, scope = {}, 0
    for number, line in enumerate(lines):
        if re.match(r"(?i)\s*\.(subckt|ends)\b", line):
            scope += 1
            continue
        match = FINFET_WORDS.match(line)
        if not match:
            continue
        name, drain, gate, source, bulk, model, rest, comment = match.groups()
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", rest))
        if "nfin" not in {key.lower() for key in parameters} or re.sub(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", "", rest).strip():
            continue
        fins = next(value for key, value in parameters.items() if key.lower() == "nfin")
        others = tuple(sorted((key.lower(), value.lower()) for key, value in parameters.items() if key.lower() != "nfin"))
        key = (scope, drain.lower(), gate.lower(), source.lower(), bulk.lower(), model.lower(), others)
        groups.setdefault(key, []).append((number, name, fins, comment))
    removed = 0
    for key, copies in groups.items():
        if len(copies) < 2:
            continue
        values = [_fins(fins) for _, _, fins, _ in copies]
        if all(re.fullmatch(r"\d+", value) for value in values):
            total = str(sum(int(value) for value in values))
        else:
            total = "{" + "+".join(f"({value})" for value in values) + "}"
        first = copies[0][0]
        lines[first] = re.sub(r"(?i)\bnfin\s*=\s*(\{[^}]*\}|\S+)", lambda _: f"nfin={total}", lines[first], count=1)
        for number, name, _, _ in copies[1:]:
            lines[number] = f"* {name} merged into {copies[0][1]}"
            removed += 1
    return "\n".join(lines), removed


def _instanced(body, names):
    """Subcircuits that the X lines of a subcircuit body instance, by lower-case name."""
    found = set()
    for line in body.replace("\n+", " ").splitlines():
        if re.match(r"(?i)x", line.strip()):
            words = [word for word in line.split("$")[0].split() if "=" not in word]
            if words and words[-1].lower() in names:
                found.add(words[-1].lower())
    return found


def device_offset(seed, cell, device, sigma=MISMATCH_SIGMA):
    """Threshold offset (V) of one FinFET, the same for a seed, cell and device name in any deck."""
    if not isinstance(seed, int) or seed < 1:
        raise SimulationError(f"seed {seed!r} is not a positive whole number")
    key = hashlib.sha256(f"{seed}:{cell.lower()}:{device.lower()}".encode()).digest()
    return sigma * float(numpy.random.default_rng(int.from_bytes(key[:8], "big")).standard_normal())


def seeded_netlist(text, seed, once, sigma=MISMATCH_SIGMA):
    """The netlist with a fixed threshold offset on every FinFET line directly inside the subcircuits
    in once, and ngspice draws (as mismatch) on the cells those subcircuits instance.

    An offset written on a line is the same in every deck that holds the cell, so the DAC bench and the
    divider bench see one sample. The nested cells are small and repeated, so they keep a draw an
    instance, which follows .option seed."""
    spans = _subcircuit_spans(text, once)
    named = {re.match(r"(?i)\.subckt\s+(\S+)", text[start:end]).group(1).lower(): (start, end)
             for start, end in spans}
    missing = {name.lower() for name in once} - set(named)
    if missing:
        raise SimulationError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")
    if "delvtrand" in text:
        raise SimulationError("the netlist already carries threshold offsets")
    every = {match.group(1).lower() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)", text)}
    nested, queue = set(), list(named)
    while queue:
        for start, end in _subcircuit_spans(text, [queue.pop()]):
            for name in _instanced(text[start:end], every) - nested - set(named):
                nested.add(name)
                queue.append(name)

    def offset(match, cell):
        device = match.group(1).split()[0]
        return f"{match.group(1)} delvtrand={device_offset(seed, cell, device, sigma):.6g}{match.group(2)}"

    pieces, last, count = [], 0, 0
    for cell, (start, end) in sorted(named.items(), key=lambda item: item[1]):
        body, added = FINFET.subn(lambda match: offset(match, cell), text[start:end])
        pieces += [text[last:start], body]
        last, count = end, count + added
    if count == 0:
        raise SimulationError("no FinFET line found to carry a threshold offset")
    seeded = "".join(pieces) + text[last:]
    return mismatch(seeded, sorted(nested), sigma) if nested else seeded


def seeded_header(header, seed, folder):
    """A copy of the corner header whose last line sets the random seed."""
    if not isinstance(seed, int) or seed < 1:
        raise SimulationError(f"seed {seed!r} is not a positive whole number")
    # ngspice keeps the first seed it reads, so the header's own is taken out
    lines = []
    for line in Path(header).read_text().splitlines():
        if re.match(r"(?i)\s*\.options?\b", line):
            line = re.sub(r"(?i)\s+seed\s*=\s*\S+", "", line)
            if re.fullmatch(r"(?i)\s*\.options?\s*", line):
                continue
        lines.append(line)
    path = Path(folder) / f"header_seed{seed}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines + [f".option seed={seed}", ""]))
    return path


def corner_vdd(name=None):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(corner(name or corner_name())["vdd"])


def work_folder(block):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return Path("/tmp") / block / corner_name()


def _kit_subcircuits():
    text = KIT_NETLIST.read_text(errors="replace")
    parts = re.split(r"(?im)^\.subckt\s+", text)[1:]
    return {part.split(None, 1)[0]: ".subckt " + part.split("\n.ends", 1)[0] + "\n.ends\n" for part in parts}


def kit_cells(names, folder):
    """A file with the named kit cells and their parasitic subcircuits, FinFETs renamed for ngspice."""
    every = _kit_subcircuits()
    wanted, out = list(names), []
    for name in wanted:
        if name not in every:
            raise SimulationError(f"kit cell {name} is not in {KIT_NETLIST.name}")
        body = every[name]
        for inner in re.findall(r"(?m)^x\S+\s.*?(PM_\S+)\s*$", body.replace("\n+", " ")):
            if inner not in wanted:
                wanted.append(inner)
        body = re.sub(r"(?m)^M(\S+)(.*?)\s+W=\S+", r"NM\1\2", body)
        out.append(body)
    path = Path(folder) / "kit_cells.spice"
    path.write_text("".join(out))
    return path


# Run slots shared by every bench of a sign-off run, set as COUNT:FOLDER (make signoff sets one a core).
# A bench on the longest path sets urgent: while one of its runs waits, no other bench takes a free slot.
SLOTS = "ARKCLOCKDIV_RUN_SLOTS"
POLL_S = 0.1
urgent = False


def slot_setting():
    setting = os.environ.get(SLOTS, "")
    if not setting:
        return None
    count, _, folder = setting.partition(":")
    if not count.isdigit() or int(count) < 1 or not folder:
        raise SimulationError(f"{SLOTS}={setting!r} is not COUNT:FOLDER")
    return int(count), Path(folder)


def _urgent_waiting(folder):
    """True while an urgent run waits: its marker file stays locked until it has a slot or has died."""
    for marker in folder.glob("waiting-*"):
        try:
            handle = open(marker, "a")
        except FileNotFoundError:
            continue
        with handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            fcntl.flock(handle, fcntl.LOCK_UN)
    return False


def _take(folder, count):
    for number in range(count):
        handle = open(folder / f"slot{number}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextlib.contextmanager
def slot(first=None):
    """Holds one of the shared run slots while a simulation runs; no limit when none is set.

    first (default: the module's urgent) puts this run ahead of every run that is not urgent."""
    setting = slot_setting()
    if setting is None:
        yield
        return
    count, folder = setting
    folder.mkdir(parents=True, exist_ok=True)
    marker = None
    if urgent if first is None else first:
        marker = open(folder / f"waiting-{os.getpid()}-{threading.get_ident()}", "a")
        fcntl.flock(marker, fcntl.LOCK_EX)
    try:
        while True:
            handle = None if (marker is None and _urgent_waiting(folder)) else _take(folder, count)
            if handle:
                break
            time.sleep(POLL_S)
    finally:
        if marker is not None:
            Path(marker.name).unlink(missing_ok=True)
            marker.close()
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def bench_cpu_s():
    """CPU seconds of this process, its threads and every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def log_cpu():
    """Print the bench's whole CPU as its last line, also when it stops on an error."""
    atexit.register(lambda: print(f"bench_cpu_s = {bench_cpu_s():.1f}", flush=True, file=sys.stdout))


CONTROL = """
.control
set noaskquit
run
let run_end = time[length(time)-1]
print run_end
let run_steps = length(time)
print run_steps
{write}
rusage totiter
quit
.endc
.end
"""


def run(deck, folder, stop, vectors=(), timeout_steps=None):
    """Run a deck in batch mode and return its measures and the vectors asked for."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=PDK))
    write = ""
    if vectors:
        write = "set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata " + str(folder / "vectors.txt") + " " + " ".join(vectors)
    (folder / "deck.sp").write_text(deck.rstrip() + "\n" + CONTROL.format(write=write))
    # The CPU time is this run's own, from wait4, so that runs in parallel threads keep theirs apart.
    with slot(), open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
                                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text(errors="replace")
    result = Result(log=log, cpu_s=usage.ru_utime + usage.ru_stime)
    # each run folder keeps its own CPU, so a bench's CPU can be read run by run afterwards
    (folder / "cpu_s.txt").write_text(f"{result.cpu_s:.2f}\n")
    try:
        return _finished(result, folder, stop, vectors, process.returncode)
    except SimulationError as failure:
        # a failed run's CPU stays counted by the caller that runs it again
        failure.cpu_s = result.cpu_s
        raise


def _finished(result, folder, stop, vectors, returncode):
    """The run's measures and vectors, or SimulationError when it did not finish or a measure failed."""
    log = result.log

    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode} in {folder}")
    failed = [a or b for a, b in FAILED_MEASURE.findall(log)]
    if failed:
        raise SimulationError(f"measure {', '.join(dict.fromkeys(failed))} failed in {folder}")
    fatal = FATAL.search(log)
    if fatal:
        line = log[fatal.start():].split("\n", 1)[0].strip()
        raise SimulationError(f"ngspice reported '{line[:160]}' in {folder}/run.log")
    values = {name.lower(): float(number) for name, number in VALUE.findall(log)}
    if "run_end" not in values:
        raise SimulationError(f"the run in {folder} printed no end time, so it did not finish")
    if values["run_end"] < stop * (1 - 1e-6):
        raise SimulationError(f"the run in {folder} stopped at {values['run_end']:.4g} s, short of {stop:.4g} s")
    result.steps = int(values.pop("run_steps"))
    values.pop("run_end")
    result.measures = values
    if vectors:
        result.data = read_vectors(folder / "vectors.txt")
    return result


def read_vectors(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = numpy.loadtxt(lines[1:], ndmin=2)
    if rows.shape[1] != len(names):
        raise SimulationError(f"{path} has {rows.shape[1]} columns for {len(names)} names")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}
