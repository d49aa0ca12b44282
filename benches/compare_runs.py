#!/usr/bin/env python3
"""Every row's figure at every corner in two sign-off runs, side by side, from the benches' logs."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "arkclockdiv.toml"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class CompareError(RuntimeError):
    pass


def rows(config=CONFIG):
    """(row, bench, figure name) of every [[spec]] row of the configuration and its locked limits."""
    config = Path(config)
    table = tomllib.loads(config.read_text())
    limits = tomllib.loads((config.parent.parent / table["include"]).read_text())
    found = []
    for entry in limits.get("spec", []) + table.get("spec", []):
        bench, _, figure = entry["figure"].partition(".")
        if not figure:
            raise CompareError(f"row {entry['name']} has figure {entry['figure']!r}, not BENCH.NAME")
        found.append((entry["name"], bench, figure))
    corners = [entry["name"] for entry in limits.get("corner", [])]
    once = {bench["name"] for bench in table.get("bench", []) if "no_corners" in bench}
    return [(name, bench, figure, bench in once) for name, bench, figure in found], corners


def figures(log):
    """{name: text of the last value printed under it}; a value that is no number stays as text."""
    values = {}
    for name, value in VALUE.findall(log):
        values[name] = value
    return values


def read(folder, bench, corner, once=False):
    """A bench run's figures, or None when it left no log; a bench with no corners has one run."""
    if once:
        logs = sorted((Path(folder) / bench).glob("*/command.log"))
        log = logs[0] if len(logs) == 1 else Path(folder) / bench / "missing"
    else:
        log = Path(folder) / bench / corner / "command.log"
    if not log.is_file():
        return None
    return figures(log.read_text(errors="replace"))


def cell(values, figure):
    if values is None:
        return "no log"
    if figure not in values:
        return "not printed"
    return values[figure]


def table(before, after, config=CONFIG):
    """Markdown table: a line a row, before and after at each corner."""
    found, corners = rows(config)
    if not Path(before).is_dir() or not Path(after).is_dir():
        raise CompareError(f"{before} or {after} is not a sign-off spec folder")
    head = "| row | " + " | ".join(f"{corner} before | {corner} after" for corner in corners) + " |"
    lines = [head, "|---|" + "---|---|" * len(corners)]
    logs = {}
    for name, bench, figure, once in found:
        cells = []
        for corner in corners:
            for folder in (before, after):
                key = (folder, bench, corner)
                if key not in logs:
                    logs[key] = read(folder, bench, corner, once)
                cells.append(cell(logs[key], figure))
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", help="spec folder of the first sign-off run")
    parser.add_argument("after", help="spec folder of the second sign-off run")
    options = parser.parse_args(argv)
    try:
        print(table(options.before, options.after))
    except (CompareError, OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"compare: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
