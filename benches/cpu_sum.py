#!/usr/bin/env python3
"""CPU and wall time of every bench run of a sign-off, from the lines the benches print."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "arkclockdiv.toml"
FOLDER = ROOT / "build" / "signoff" / "arkclockdiv" / "spec"
CPU_LINE = re.compile(r"^bench_cpu_s = (\S+)\s*$", re.M)
# the whole sign-off's budget, CPU minutes
BUDGET_MIN = 400


class SumError(RuntimeError):
    pass


def bench_runs(config=CONFIG):
    """(bench, corner or None) for every bench run the sign-off makes."""
    table = tomllib.loads(Path(config).read_text())
    limits = tomllib.loads((Path(config).parent.parent / table["include"]).read_text())
    corners = [entry["name"] for entry in limits.get("corner", [])]
    if not corners:
        raise SumError(f"no corners in {table['include']}")
    runs = []
    for bench in table.get("bench", []):
        runs += [(bench["name"], None)] if "no_corners" in bench else [(bench["name"], corner) for corner in corners]
    if not runs:
        raise SumError(f"no benches in {Path(config).name}")
    return runs


def cpu_s(log):
    """The bench's whole CPU from its log: the last bench_cpu_s line, which it prints at exit."""
    found = CPU_LINE.findall(log)
    if not found:
        raise SumError("no bench_cpu_s line")
    try:
        value = float(found[-1])
    except ValueError:
        raise SumError(f"bench_cpu_s {found[-1]!r} is not a number") from None
    if not value >= 0:
        raise SumError(f"bench_cpu_s {found[-1]!r} is not a CPU time")
    return value


def read(folder, runs):
    """{(bench, corner): (cpu_s, wall_s)}; every run must have left its log."""
    times = {}
    for bench, corner in runs:
        place = Path(folder) / bench / (corner or "")
        if corner is None:
            # a bench with no corners runs once, in a corner's folder of the sign-off's choosing
            logs = sorted(place.glob("*/command.log"))
            if len(logs) != 1:
                raise SumError(f"{place} holds {len(logs)} runs of a bench with no corners, one expected")
            place = logs[0].parent
        log, command = place / "command.log", place / "command.log.cmd"
        if not log.is_file() or not command.is_file():
            raise SumError(f"{place} holds no command.log and command.log.cmd")
        try:
            cpu = cpu_s(log.read_text(errors="replace"))
        except SumError as problem:
            raise SumError(f"{log}: {problem}") from None
        times[(bench, corner)] = (cpu, log.stat().st_mtime - command.stat().st_mtime)
    return times


def table(times):
    corners = list(dict.fromkeys(corner for _, corner in times))
    benches = list(dict.fromkeys(bench for bench, _ in times))
    lines = ["| bench | " + " | ".join(corner or "no corner" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for bench in benches:
        cells = []
        for corner in corners:
            cpu, wall = times.get((bench, corner), (None, None))
            cells.append("" if cpu is None else f"{cpu / 60:.1f} ({wall / 60:.1f})")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    total = sum(cpu for cpu, _ in times.values()) / 60
    lines.append(f"bench CPU in all: {total:.1f} CPU minutes against a budget of {BUDGET_MIN} "
                 f"({'within' if total <= BUDGET_MIN else 'over'}); each cell is CPU minutes (wall minutes)")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(FOLDER), help="the sign-off's spec folder")
    options = parser.parse_args(argv)
    try:
        text, _ = table(read(options.folder, bench_runs()))
    except (SumError, OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"bench CPU: {problem}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
