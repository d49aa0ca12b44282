#!/usr/bin/env python3
"""Logic bench: pll_logic in Icarus closed around the plant model through cocotb, and the reset test.

The plant is the Python model in model/plant.py, the same one the phase-domain loop model builds on,
so the logic and the loop are checked against one set of fitted blocks. cocotb lets that model drive
the RTL's pins directly. Every case of tests/cases/logic_cases.toml runs in one simulation, and a
case that hangs, crashes or leaves no result stops the bench with an error rather than a count."""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngrun  # noqa: E402
TESTS = ROOT / "tb" / "logic"
CASES = ROOT / "tests" / "cases" / "logic_cases.toml"
TOP = "pll_logic"


class BenchError(RuntimeError):
    pass


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "logic"


def expected_cases(path):
    """Case names in run order, with the band-gap sweep expanded as the test module does."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise BenchError(f"cannot read {path}: {problem}") from None
    names = []
    for case in table.get("case", []):
        if "name" not in case or "kind" not in case:
            raise BenchError(f"a case in {path} has no name or kind")
        if case["kind"] == "band_gap":
            names += [f"{case['name']}_{step + 1:02d}" for step in range(case["steps"])]
        else:
            names.append(case["name"])
    if not names:
        raise BenchError(f"{path} holds no cases")
    return names


def simulate(work, rtl, cases, results):
    from cocotb_tools.runner import get_runner

    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(path.stem == TOP for path in sources):
        raise BenchError(f"{TOP}.sv is missing from {rtl}")

    # the runner hands its own sys.path to the simulator's Python
    for path in (str(TESTS), str(ROOT / "model")):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    build = work / "sim_build"
    runner.build(sources=sources, includes=[Path(rtl)], hdl_toplevel=TOP, build_dir=build, always=True,
                 timescale=("1ps", "1fs"), log_file=work / "build.log")
    runner.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=build, test_dir=work,
                extra_env={"LOGIC_CASES": str(Path(cases).resolve()), "LOGIC_RESULTS": str(Path(results).resolve())},
                log_file=work / "sim.log", seed=1)


def read_results(path, names):
    """One result a case, in the order of the cases; anything missing or unreadable is an error."""
    if not Path(path).is_file():
        raise BenchError("the simulation wrote no results")
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            name, status, checks = entry["case"], entry["status"], entry["checks"]
            if status not in ("done", "hang", "error") or not isinstance(checks, list):
                raise ValueError(status)
            for check in checks:
                if not isinstance(check["name"], str) or not isinstance(check["passed"], bool):
                    raise ValueError(check)
        except (ValueError, KeyError, TypeError) as problem:
            raise BenchError(f"result line {number} is unreadable: {problem}") from None
        found[name] = entry
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no result for {len(missing)} cases, from {missing[0]} on")
    return [found[name] for name in names]


def summary(entries):
    """A line for every case, the failed checks under it, and the counts."""
    lines, failures, broken = [], 0, []
    for entry in entries:
        misses = [check for check in entry["checks"] if not check["passed"]]
        failures += len(misses)
        figures = ", ".join(f"{name} {value}" for name, value in entry["figures"].items())
        if entry["status"] != "done":
            broken.append(entry["case"])
            failures += 1
            outcome = f"{entry['status'].upper()}: {entry['message'][:300]}"
        elif misses or not entry["checks"]:
            outcome = "MISS"
            failures += 0 if entry["checks"] else 1
        else:
            outcome = "pass"
        lines.append(f"# case {entry['case']}: {outcome} ({len(entry['checks'])} checks{', ' + figures if figures else ''})")
        lines += [f"#   missed: {check['name']}: {check['detail']}" for check in misses]
    return lines, failures, broken


def reset_unknown(text):
    found = re.findall(r"^reset_unknown = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} reset_unknown lines, one expected: {text.strip()[-300:]}")
    return int(found[0])


def reset_test():
    try:
        done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "reset"], capture_output=True, text=True)
    except OSError as problem:
        raise BenchError(f"the reset test could not run: {problem}") from None
    return reset_unknown(done.stdout + "\n" + done.stderr), done.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cases", default=str(CASES), help="case file")
    arguments = parser.parse_args()

    work = folder()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    names = expected_cases(arguments.cases)

    try:
        simulate(work, ROOT / "rtl", arguments.cases, results)
    except BenchError:
        raise
    except SystemExit as stop:
        raise BenchError(f"the cocotb runner stopped with {stop.code}; see {work}") from None
    except (RuntimeError, OSError, subprocess.CalledProcessError) as problem:
        raise BenchError(f"the simulation could not run ({problem}); see {work}") from None
    lines, failures, broken = summary(read_results(results, names))
    print("\n".join(lines))
    if broken:
        raise BenchError(f"{len(broken)} cases could not finish: {', '.join(broken)}")
    unknown, reset_code = reset_test()
    if reset_code != 0 and unknown == 0:
        raise BenchError(f"the reset test exited with {reset_code} and no unknown output")

    print(f"cases = {len(names)}")
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    ngrun.log_cpu()
    try:
        main()
    except BenchError as problem:
        print(f"logic bench stopped: {problem}", file=sys.stderr)
        sys.exit(1)
