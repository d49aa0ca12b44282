#!/usr/bin/env python3
"""Trial synthesis and timing of the logic at the asap7 slow and fast corners, ideal clocks and no wires."""

import argparse
import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIBRARIES = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/lib/NLDM"
GROUPS = ("AO", "INVBUF", "OA", "SIMPLE", "SEQ")
DERATE = 0.05
# periods in ps, the libraries' time unit
CLOCKS = {"ref_clk": 4000, "prescaled": 800, "fb": 4000}
SOURCES = ["gains.sv", "states.svh"]


class TrialError(RuntimeError):
    pass


def libraries(corner, threshold, folder):
    """The corner's cell libraries, unpacked into folder."""
    paths = []
    for group in GROUPS:
        found = sorted(LIBRARIES.glob(f"asap7sc7p5t_{group}_{threshold}_{corner}_nldm_2*.lib*"))
        if not found:
            raise TrialError(f"no {group} library for {threshold} at {corner} under {LIBRARIES}")
        source = found[0]
        target = folder / source.name.removesuffix(".gz")
        if source.suffix == ".gz":
            with gzip.open(source, "rb") as packed, open(target, "wb") as plain:
                shutil.copyfileobj(packed, plain)
        else:
            shutil.copy(source, target)
        paths.append(target)
    return paths


def sources():
    rtl = ROOT / "rtl"
    first = [rtl / name for name in ("gains.sv",)]
    rest = sorted(path for path in rtl.glob("*.sv") if path not in first)
    return first + rest


def synthesise(libs, folder):
    netlist = folder / "pll_logic.v"
    liberty = " ".join(f"-liberty {path}" for path in libs)
    script = "\n".join([
        f"read_slang -I {ROOT / 'rtl'} {' '.join(map(str, sources()))} --top pll_logic",
        "synth -top pll_logic -flatten",
        f"dfflibmap {liberty}",
        f"abc {liberty} -D 4000",
        "opt_clean",
        "hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L",
        "setundef -zero",
        f"write_verilog -noattr -noexpr {netlist}",
        f"tee -o {folder / 'area.txt'} stat {liberty}",
    ]) + "\n"
    (folder / "synth.ys").write_text(script)
    run = subprocess.run(["yosys", "-q", "-s", str(folder / "synth.ys")], capture_output=True, text=True)
    (folder / "yosys.log").write_text(run.stdout + run.stderr)
    if run.returncode or not netlist.exists():
        raise TrialError(f"synthesis failed, see {folder / 'yosys.log'}")
    return netlist


def timing(libs, netlist, folder):
    clocks = "\n".join(f"create_clock -name {name} -period {period} [get_ports {name}]"
                       for name, period in CLOCKS.items())
    script = "\n".join([
        *(f"read_liberty {path}" for path in libs),
        f"read_verilog {netlist}",
        "link_design pll_logic",
        clocks,
        "set_clock_groups -asynchronous " + " ".join(f"-group {name}" for name in CLOCKS),
        # The reset tree is built by the flow, so its recovery and removal checks are left to it here.
        "set sta_recovery_removal_checks_enabled 0",
        f"set_timing_derate -late {1 + DERATE}",
        f"set_timing_derate -early {1 - DERATE}",
        "report_checks -path_delay max -group_path_count 3 -digits 1",
        "report_checks -path_delay min -group_path_count 1 -digits 1",
        "puts \"setup_wns [sta::format_time [sta::worst_slack_cmd max] 1]\"",
        "puts \"hold_wns [sta::format_time [sta::worst_slack_cmd min] 1]\"",
        "puts \"setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 1]\"",
        "puts \"setup_failing [llength [find_timing_paths -path_delay max -slack_max 0 -group_path_count 10000 -endpoint_path_count 1]]\"",
        "exit",
    ]) + "\n"
    (folder / "sta.tcl").write_text(script)
    run = subprocess.run(["sta", "-no_splash", "-exit", str(folder / "sta.tcl")], capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / "sta.log").write_text(text)
    figures = {}
    for name in ("setup_wns", "hold_wns", "setup_tns", "setup_failing"):
        match = re.search(rf"^{name} (\S+)$", text, re.M)
        if not match:
            raise TrialError(f"no {name} in the timing report, see {folder / 'sta.log'}")
        figures[name] = float(match.group(1)) / (1 if name == "setup_failing" else 1000)
    return figures, text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/timing-trial")
    parser.add_argument("--threshold", default="RVT")
    arguments = parser.parse_args()
    for corner in ("SS", "FF"):
        folder = arguments.folder / f"{corner}_{arguments.threshold}"
        folder.mkdir(parents=True, exist_ok=True)
        libs = libraries(corner, arguments.threshold, folder)
        netlist = synthesise(libs, folder)
        figures, report = timing(libs, netlist, folder)
        area = re.search(r"Chip area for (?:top )?module.*?:\s*(\S+)", (folder / "area.txt").read_text())
        print(f"# {corner} {arguments.threshold}, {DERATE:.0%} derate, ideal clocks, no wires")
        print(f"{corner.lower()}_setup_slack_ns = {figures['setup_wns']:.3f}")
        print(f"{corner.lower()}_hold_slack_ns = {figures['hold_wns']:.3f}")
        print(f"{corner.lower()}_setup_tns_ns = {figures['setup_tns']:.3f}")
        print(f"{corner.lower()}_failing_endpoints = {figures['setup_failing']:.0f}")
        if area:
            print(f"{corner.lower()}_area_um2 = {float(area.group(1)):.1f}")


if __name__ == "__main__":
    try:
        main()
    except TrialError as problem:
        print(f"timing trial stopped: {problem}", file=sys.stderr)
        sys.exit(1)
