"""Table of the loop bench's runs at every corner, modulus and split, from the logs of make loop-splits.

Prints a Markdown table, a row a log, for doc/loop-splits.md. A log named CORNER-N-I-K.log holds the
bench's `name = value` lines; a bench that stopped gives a row with its stop message, and a log with
neither figures nor a stop message is an error.
"""

import argparse
import pathlib
import re
import sys

CORNERS = ("tt", "ss", "ff")
CASES = ("14-7-7", "15-8-7", "16-8-8", "17-7-10", "17-10-7", "18-9-9", "19-10-9", "20-10-10")
COLUMNS = (
    ("locked", "locked"),
    ("lock_cycle", "lock cycle"),
    ("lock_asserted_cycle", "lock asserted"),
    ("start_error_codes", "start error (codes)"),
    ("start_fine_offset_codes", "FINE from lock code"),
    ("last_error_codes", "last error (codes)"),
    ("settle_count_errors", "settling count errors"),
    ("count_errors", "transistor count errors"),
    ("split_errors", "split errors"),
    ("first_period_cycles", "first period"),
    ("correction_sign_ok", "sign ok"),
    ("power_mw", "power (mW)"),
    ("total_cpu_min", "CPU (min)"),
)
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
NAME = re.compile(r"^(tt|ss|ff)-(\d+)-(\d+)-(\d+)$")


class TableError(ValueError):
    pass


def read_log(text):
    """The figures of one log, or the line that says why the bench stopped."""
    figures = {}
    stop = None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
        elif "stopped" in line or line.startswith("loop bench exit"):
            stop = stop or line.strip()
    missing = [name for name, _ in COLUMNS if name not in figures]
    if missing and stop is None:
        raise TableError(f"log has no stop message and lacks {', '.join(missing)}")
    return figures, stop


def row(name, text):
    match = NAME.match(name)
    if not match:
        raise TableError(f"log name {name!r} is not CORNER-N-I-K")
    corner, modulus, low, high = match.groups()
    if int(low) + int(high) != int(modulus):
        raise TableError(f"log name {name!r}: {low} + {high} is not {modulus}")
    figures, stop = read_log(text)
    cells = [corner, f"{modulus} = {low} + {high}"]
    cells += [figures.get(key, "") for key, _ in COLUMNS]
    if stop is not None and figures.get("locked") != "1":
        cells[2] = f"0 ({stop})"
    return "| " + " | ".join(cells) + " |"


def table(directory, not_run=False):
    """The table of every corner and case; a missing log fails, or with not_run gives a row that says
    the case was not run."""
    directory = pathlib.Path(directory)
    lines = ["| Corner | N = i + k | " + " | ".join(title for _, title in COLUMNS) + " |",
             "|" + "---|" * (len(COLUMNS) + 2)]
    for corner in CORNERS:
        for case in CASES:
            name = f"{corner}-{case}"
            path = directory / f"{name}.log"
            if not path.is_file():
                if not not_run:
                    raise TableError(f"missing log {path}")
                modulus, low, high = case.split("-")
                lines.append("| " + " | ".join([corner, f"{modulus} = {low} + {high}", "not run"]
                                               + [""] * (len(COLUMNS) - 1)) + " |")
                continue
            lines.append(row(name, path.read_text()))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("directory", help="SPLITS_DIR of make loop-splits")
    parser.add_argument("--not-run", action="store_true",
                        help="a missing log gives a row that says 'not run' instead of an error")
    args = parser.parse_args(argv)
    try:
        print(table(args.directory, args.not_run))
    except TableError as error:
        sys.exit(f"splits table: {error}")


if __name__ == "__main__":
    main()
