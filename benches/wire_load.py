"""Margins of every row with the wire load cw doubled, written as doc/wire-load-doubling.md."""

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import hashlib
import io
import json
import math
import pathlib
import re
import shlex
import subprocess
import sys
import threading
import tomllib

import cpu_sum

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = "benches/wire_load.py"
CONFIG = "signoff/arkclockdiv.toml"
OUT = "build/wire-load"
DOC = "doc/wire-load-doubling.md"
HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NETLISTS = {"schematic": "schematic", "layout": "extracted layout"}


class WireLoadError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    quantity: str
    corners: tuple
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False

    def margin(self, value):
        sides = [value - self.minimum] if self.minimum is not None else []
        sides += [self.maximum - value] if self.maximum is not None else []
        return min(sides)

    @property
    def limit(self):
        if self.minimum is not None and self.minimum == self.maximum:
            return f"= {self.minimum:g}"
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        return f"≥ {self.minimum:g}" if self.minimum is not None else f"≤ {self.maximum:g}"


@dataclasses.dataclass
class Plan:
    rows: list
    loads: dict
    runs: list
    quiet: list
    unbenched: list
    unread: list
    minutes: dict
    netlist: str


# configuration

def read_config(path, root=ROOT):
    """The configuration with its included files added in."""
    merged = {}
    pending = [pathlib.Path(path)]
    while pending:
        file = pending.pop(0)
        table = tomllib.loads((root / file).read_text())
        included = table.pop("include", [])
        pending += [pathlib.Path(name) for name in ([included] if isinstance(included, str) else included)]
        for key, value in table.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            else:
                merged.setdefault(key, value)
    return merged


def plan(config):
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise WireLoadError("the configuration has no [[corner]]")
    loads = {}
    for corner in config["corner"]:
        cw = corner.get("params", {}).get("cw")
        if not isinstance(cw, (int, float)) or cw <= 0:
            raise WireLoadError(f"corner {corner['name']} sets no wire load cw")
        loads[corner["name"]] = float(cw)

    rows = []
    for entry in config.get("spec", []):
        bench, _, quantity = entry.get("figure", "").rpartition(".")
        if not bench or entry.get("min") is None and entry.get("max") is None:
            raise WireLoadError(f"row {entry.get('name')} has no figure BENCH.NAME or no limit")
        if unknown := set(entry.get("corners", [])) - set(corners):
            raise WireLoadError(f"row {entry['name']} names unknown corners {sorted(unknown)}")
        rows.append(Row(entry["name"], bench, quantity.lower(), tuple(entry.get("corners") or corners),
                        entry.get("min"), entry.get("max"), entry.get("unit", ""), entry.get("stretch", False)))

    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    quiet = [(name, entry["no_corners"]) for name, entry in benches.items() if entry.get("no_corners")]
    used = [row for row in rows if row.bench in benches and not benches[row.bench].get("no_corners")]
    runs = [(name, corner) for name in benches for corner in corners
            if any(row.bench == name and corner in row.corners for row in used)]
    unbenched = [row.name for row in rows if row.bench not in benches]
    unread = [name for name, entry in benches.items() if not entry.get("no_corners") and name not in {bench for bench, _ in runs}]
    minutes = {name: entry.get("minutes", 0) for name, entry in benches.items()}
    plain = all(set(cell) <= {"name", "schematic"} for cell in config.get("cell", []))
    return Plan(used, loads, runs, quiet, unbenched, unread, minutes, "schematic" if plain else "configured netlist")


# values.csv

def read_values(text, source, loads, doubled):
    """{(row, corner, conditions): [values]}, {row: unit} and the netlists named, from a values.csv of signoff."""
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != HEADER:
        raise WireLoadError(f"{source}: the header is not {','.join(HEADER)}")
    values, units, netlists = {}, {}, set()
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER) or not line[0] or not line[1]:
            raise WireLoadError(f"{source} line {number}: cannot read {','.join(line)!r}")
        name, where, value, unit, netlist = line
        if not NUMBER.fullmatch(value.strip()) or not math.isfinite(float(value)):
            raise WireLoadError(f"{source} line {number}: {name} has no number ({value!r})")
        corner, conditions = _where(where, f"{source} line {number}")
        if corner not in loads:
            raise WireLoadError(f"{source} line {number}: no corner {corner}")
        cw = conditions.pop("cw", None)
        wanted = 2 * loads[corner] if doubled else None
        if (cw is None) != (wanted is None) or cw is not None and not math.isclose(cw, wanted, rel_tol=1e-9):
            raise WireLoadError(f"{source} line {number}: {name} ran at {where}, not at "
                                + (f"cw={wanted:g}" if doubled else "the corner's own cw"))
        key = (name, corner, " ".join(f"{key}={value}" for key, value in sorted(conditions.items())))
        values.setdefault(key, []).append(float(value))
        units[name] = unit
        netlists.add(netlist)
    return values, units, netlists


def _where(where, place):
    words = where.split()
    conditions = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise WireLoadError(f"{place}: cannot read the conditions {where!r}")
        conditions[key] = float(value) if key == "cw" and NUMBER.fullmatch(value) else value
    if "cw" in conditions and not isinstance(conditions["cw"], float):
        raise WireLoadError(f"{place}: cw is not a number in {where!r}")
    return words[0], conditions


# the table

def pairs(rows, one, two, unmeasured=None):
    """(row, place, worst at 1x, worst at 2x or None, why not) for every row at every corner where it is
    judged. A row that a 2x run could not measure (unmeasured, {(row, corner): reason}) has no 2x figure."""
    unmeasured = unmeasured or {}
    found = []
    for row in rows:
        for corner in row.corners:
            places = {key[2] for key in one if key[:2] == (row.name, corner)}
            doubled = {key[2] for key in two if key[:2] == (row.name, corner)}
            if not places:
                raise WireLoadError(f"row {row.name} at {corner} is missing at 1x")
            if not doubled and (row.name, corner) in unmeasured:
                found += [(row, f"{corner} {conditions}".strip(), min(one[(row.name, corner, conditions)], key=row.margin),
                           None, unmeasured[row.name, corner]) for conditions in sorted(places)]
                continue
            if not doubled:
                raise WireLoadError(f"row {row.name} at {corner} is missing at 2x")
            if places != doubled:
                raise WireLoadError(f"row {row.name} at {corner} ran under other conditions at 1x and 2x")
            for conditions in sorted(places):
                key = (row.name, corner, conditions)
                found.append((row, f"{corner} {conditions}".strip(), min(one[key], key=row.margin),
                              min(two[key], key=row.margin), None))
    return found


def status(row, single, double, reason=None):
    unit = f" {row.unit}" if row.unit else ""
    if double is None:
        return f"not measured at 2x ({reason})"
    words = {
        (True, True): "met",
        (True, False): f"fails at 2x ({double:.5g}{unit})",
        (False, True): "fails at 1x, met at 2x",
        (False, False): f"fails at 1x and 2x ({double:.5g}{unit})",
    }[row.margin(single) >= 0, row.margin(double) >= 0]
    return f"{words}, stretch" if row.stretch else words


def table(found):
    lines = ["| Row | Corner | Limit | Unit | 1x | Margin 1x | 2x | Margin 2x | Move | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row, place, single, double, reason in found:
        first = row.margin(single)
        if double is None:
            cells = [row.name, place, row.limit, row.unit, f"{single:.5g}", f"{first:+.4g}", "", "", "",
                     status(row, single, None, reason)]
            lines.append("| " + " | ".join(cells) + " |")
            continue
        second = row.margin(double)
        cells = [row.name, place, row.limit, row.unit, f"{single:.5g}", f"{first:+.4g}", f"{double:.5g}",
                 f"{second:+.4g}", f"{second - first:+.4g}", status(row, single, double)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def cpu_table(cpu):
    """CPU minutes of each bench at each corner and load, and the sum of each load."""
    benches = sorted({bench for bench, _, _ in cpu})
    corners = sorted({corner for _, corner, _ in cpu})
    loads = sorted({load for _, _, load in cpu})
    columns = [(corner, load) for load in loads for corner in corners]
    lines = ["| Bench | " + " | ".join(f"{corner} {load}" for corner, load in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for bench in benches:
        cells = [f"{cpu[bench, corner, load] / 60:.1f}" if (bench, corner, load) in cpu else "" for corner, load in columns]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    totals = [sum(seconds for (_, _, each), seconds in cpu.items() if each == load) / 60 for load in loads]
    lines += ["", "In all: " + ", ".join(f"{total:.1f} CPU minutes at {load}" for load, total in zip(loads, totals)) + "."]
    return lines


def document(plan, found, runs, command, netlist, cpu):
    cw = sorted(set(plan.loads.values()))
    loads = " and ".join(f"{value * 1e15:g} fF" for value in cw)
    failing = [f"{row.name} at {place}" for row, place, single, double, _ in found
               if double is not None and row.margin(double) < 0 and not row.stretch]
    unmeasured = [f"{row.name} at {place}" for row, place, _, double, _ in found if double is None]
    lines = [f"<!-- Generated by {GENERATOR} with `{command}`. Rerun it rather than editing this file. -->",
             "", "# Margins with doubled wire loads", "",
             f"Until the blocks have a layout, every local net of the schematics carries an estimated wire load "
             f"`cw` of {loads} at each corner. This page reruns every bench with `cw` doubled and compares each "
             f"row's margin with the margin of the same revision at the normal load. Every figure is simulated "
             f"on the {netlist}.", "",
             "A margin is the distance from the figure to its nearer limit, in the row's unit, and is negative "
             "when the row fails. The move is the margin at 2x less the margin at 1x, so a negative move "
             "means the wiring eats into the row. Where a bench prints a figure more than once, the worst "
             "value is shown.", ""]
    lines += (["Every row that is met at 1x is met at 2x."] if not failing and not unmeasured
              else [f"With doubled wire loads these rows fail: {', '.join(failing)}."] if failing else [])
    lines += ([f"With doubled wire loads the bench stopped before these rows were measured, which counts as a "
               f"failure: {', '.join(unmeasured)}."] if unmeasured else [])
    lines += ["", "## Runs", "", "| Load | Command | Date | Revision |", "|---|---|---|---|"]
    lines += [f"| {load} | {text} | {date} | {revision} |" for load, text, date, revision in runs]
    lines += ["", "The model bench fits its phase-domain model from its own runs of the block decks at the bench's "
              "load (the DCO's fine table, tuning curves, noise and drift, the FDCC trim and retiming noise, the "
              "TDC window's noise), so its rows at 2x come from blocks refitted with doubled wire loads.",
              "", "## Rows", ""] + table(found)
    lines += ["", "## CPU", "", "Each bench's CPU minutes, from the bench_cpu_s line of its log, for the runs made "
              "here (a 1x column appears only when the 1x runs were made here too).", ""] + cpu_table(cpu)
    if plan.quiet:
        lines += ["", "## Not affected", "",
                  "These benches simulate no transistor corner, so they carry no wire load and are not rerun.", "",
                  "| Bench | Reason |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in plan.quiet]
    if plan.unbenched or plan.unread:
        lines += ["", "## Not yet measured", ""]
        lines += [f"These rows name a bench that the configuration does not hold yet: {', '.join(plan.unbenched)}."] * bool(plan.unbenched)
        lines += [f"No row reads these benches, so they are not rerun: {', '.join(plan.unread)}."] * bool(plan.unread)
    return "\n".join(lines) + "\n"


# runs

def judge_run(returncode, text, place, doubled=False):
    """The rows a sim run could not measure. A run is usable when it exited 0, or 1 only because some row
    missed its limit or, at 2x, could not be measured; at 1x every row must be measured."""
    unmeasured = re.findall(r"^row (\S+), not measured", text, re.M)
    if unmeasured and not doubled:
        raise WireLoadError(f"{place}: a row was not measured")
    if returncode == 1 and (unmeasured or re.search(r"^row \S+, missed", text, re.M)):
        return unmeasured
    if returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise WireLoadError(f"{place}: signoff sim exited {returncode}: {tail}")
    return unmeasured


def stop_reason(folder, place):
    """The last line a bench printed before its CPU line, which says why it stopped."""
    logs = sorted(pathlib.Path(folder).glob("spec/*/*/command.log"))
    if len(logs) != 1:
        raise WireLoadError(f"{place}: {len(logs)} bench logs in {folder}, one expected")
    words = [line.strip() for line in logs[0].read_text().splitlines()
             if line.strip() and not line.startswith("bench_cpu_s")]
    if not words:
        raise WireLoadError(f"{place}: the bench log {logs[0]} says nothing")
    return words[-1]


def sim_command(config, bench, corner, cw, folder):
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    return command + (["--at", f"cw={cw:g}"] if cw is not None else [])


def run_cpu_s(folder, place):
    """The bench's CPU seconds from the one bench log of a sim run's folder."""
    logs = sorted(pathlib.Path(folder).glob("spec/*/*/command.log"))
    if len(logs) != 1:
        raise WireLoadError(f"{place}: {len(logs)} bench logs in {folder}, one expected")
    try:
        return cpu_sum.cpu_s(logs[0].read_text())
    except cpu_sum.SumError as error:
        raise WireLoadError(f"{place}: {error} in {logs[0]}") from None


def exit_status(text):
    """A sim run's exit status as its log shows it, for a run reused from an earlier call."""
    if re.search(r"^SIGNOFF ERROR", text, re.M):
        return 2
    return 1 if re.search(r"^row \S+, (missed|not measured)", text, re.M) else 0


def run_all(plan, config, out, jobs, doubled_only, reuse=False):
    """Run every bench at every corner, longest first, at most jobs at once. With reuse, a run whose log
    and values are already in out is read again rather than made again.

    Returns {load: path of each values.csv}, {(bench, corner, load): CPU seconds} and the rows a 2x run
    could not measure, {(row, corner): the bench's last words}."""
    work = [(bench, corner, load) for bench, corner in plan.runs
            for load in (("2x",) if doubled_only else ("1x", "2x"))]
    work.sort(key=lambda item: -plan.minutes.get(item[0], 0))
    stop = threading.Event()

    def one(bench, corner, load):
        if stop.is_set():
            raise WireLoadError("stopped after an earlier failure")
        folder = out / f"{bench}-{corner}-{load}"
        log = out / f"{bench}-{corner}-{load}.log"
        values = folder / "spec" / "values.csv"
        if reuse and log.is_file() and values.is_file():
            text = log.read_text()
            returncode = exit_status(text)
            print(f"reuse {folder}", flush=True)
        else:
            cw = 2 * plan.loads[corner] if load == "2x" else None
            command = sim_command(config, bench, corner, cw, folder)
            print(f"run {shlex.join(command)}", flush=True)
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            text, returncode = done.stdout + done.stderr, done.returncode
            log.write_text(text)
        place = f"{bench} at {corner}, {load}"
        rows = judge_run(returncode, text, f"{place} ({log})", load == "2x")
        if not values.is_file():
            raise WireLoadError(f"{place}: {values} is missing")
        reason = stop_reason(folder, place) if rows else None
        return (bench, corner, load), values, run_cpu_s(folder, place), {(row, corner): reason for row in rows}

    found, cpu, unmeasured = {"1x": [], "2x": []}, {}, {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(one, *item) for item in work]
        try:
            for future in concurrent.futures.as_completed(futures):
                key, values, seconds, missing = future.result()
                found[key[2]].append(values)
                cpu[key] = seconds
                unmeasured |= missing
        except BaseException:
            stop.set()
            for future in futures:
                future.cancel()
            raise
    return found, cpu, unmeasured


def merge(paths, loads, doubled):
    values, units, netlists = {}, {}, set()
    for path in paths:
        more, named, kinds = read_values(path.read_text(), path, loads, doubled)
        for key, numbers in more.items():
            values.setdefault(key, []).extend(numbers)
        units |= named
        netlists |= kinds
    return values, units, netlists


def check_units(rows, units, source):
    for row in rows:
        if row.name in units and units[row.name] != row.unit:
            raise WireLoadError(f"{source}: {row.name} is in {units[row.name]!r}, the row in {row.unit!r}")


def netlist_of(kinds, plan):
    if len(kinds) != 1:
        raise WireLoadError(f"the runs used different netlists: {sorted(kinds)}")
    kind = next(iter(kinds))
    return NETLISTS.get(kind, plan.netlist if kind == "configured" else kind)


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{DOC}"], cwd=ROOT,
                             capture_output=True, text=True, check=True)
    return head.stdout.strip() + " with uncommitted changes" * bool(changes.stdout.strip())


def signoff_run(values_path, root=ROOT):
    """(command, date, revision) of the sign-off run that wrote values_path, whose inputs must match this tree."""
    report = values_path.parent.parent / "report.json"
    if not report.is_file():
        raise WireLoadError(f"{report} is missing, so the sign-off run behind {values_path} did not finish")
    facts = json.loads(report.read_text())
    inputs = {name: digest for name, digest in facts.get("inputs", {}).items() if not name.startswith("build/")}
    changed = [name for name, digest in inputs.items()
               if not (root / name).is_file() or hashlib.sha256((root / name).read_bytes()).hexdigest() != digest]
    if changed:
        raise WireLoadError(f"the sign-off run in {report.parent} used other versions of {', '.join(changed[:6])}")
    date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    command = (f"`signoff run {CONFIG}` (signoff {facts.get('version', '?')}, verdict {facts.get('verdict', '?')}, "
               f"values in {values_path})")
    return command, f"{date:%Y-%m-%d %H:%M} UTC", f"{revision()} (its {len(inputs)} hashed inputs match)"


def trial(work, benches, corners):
    """Keep only some benches and corners."""
    benches = benches or [name for name, _ in work.runs]
    corners = corners or [corner for _, corner in work.runs]
    work.runs = [(bench, corner) for bench, corner in work.runs if bench in benches and corner in corners]
    kept = [dataclasses.replace(row, corners=tuple(corner for corner in row.corners if corner in corners))
            for row in work.rows if row.bench in benches]
    work.rows = [row for row in kept if row.corners]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", type=pathlib.Path, help="spec/values.csv of the sign-off run of this revision, for 1x")
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / OUT, help="a run folder for each bench, corner and load")
    parser.add_argument("--bench", action="append", help="only these benches (a trial; the page then covers only them)")
    parser.add_argument("--corner", action="append", help="only these corners (a trial)")
    parser.add_argument("--doc", type=pathlib.Path, default=ROOT / DOC)
    parser.add_argument("--reuse", action="store_true",
                        help="read runs already in the out folder again instead of making them again")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", GENERATOR, *(argv if argv is not None else sys.argv[1:])])
    try:
        if args.jobs < 1:
            raise WireLoadError("--jobs takes 1 or more")
        work = plan(read_config(args.config))
        if args.bench or args.corner:
            trial(work, args.bench, args.corner)
        if not work.runs:
            raise WireLoadError("no bench and corner to run")

        # The sign-off run is checked first, so that a stale one fails before hours of simulation.
        if args.values:
            single, units, _ = merge([args.values], work.loads, False)
            check_units(work.rows, units, "1x values")
            first = ("1x", *signoff_run(args.values))

        args.out.mkdir(parents=True, exist_ok=True)
        started = datetime.datetime.now(datetime.timezone.utc)
        paths, cpu, unmeasured = run_all(work, args.config, args.out, args.jobs, args.values is not None, args.reuse)
        date = f"{started:%Y-%m-%d %H:%M} UTC"
        sim = f"`signoff sim {args.config} BENCH --corner C{{}}` for every bench and corner, each in its own folder"
        if not args.values:
            single, units, _ = merge(paths["1x"], work.loads, False)
            check_units(work.rows, units, "1x runs")
            first = ("1x", sim.format(""), date, revision())
        doubled, units, netlists = merge(paths["2x"], work.loads, True)
        check_units(work.rows, units, "2x runs")
        cw = {f"{2 * value:g}" for value in work.loads.values()}
        second = ("2x", sim.format(f" --at cw={cw.pop() if len(cw) == 1 else 'TWICE_CW'}"), date, revision())

        found = pairs(work.rows, single, doubled, unmeasured)
        args.doc.parent.mkdir(parents=True, exist_ok=True)
        args.doc.write_text(document(work, found, [first, second], command, netlist_of(netlists, work), cpu))
    except (WireLoadError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"wire load: {error}")
    print(f"wrote {args.doc}")
    if unmeasured:
        sys.exit("wire load: rows not measured at 2x: " + ", ".join(f"{row} at {corner}" for row, corner in sorted(unmeasured)))


if __name__ == "__main__":
    main()
