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
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARIES = FLOW_HOME / "platforms/asap7/lib/NLDM"
# the stock flow's default carry lookahead for adders
ADDER_MAP = FLOW_HOME / "platforms/common/lcu_kogge_stone.v"
GROUPS = ("AO", "INVBUF", "OA", "SIMPLE", "SEQ")
DERATE = 0.05
# periods in ps, the libraries' time unit
CLOCKS = {"ref_clk": 4000, "prescaled": 800, "fb": 4000}
# The TDC word settles this long after REF rises, from the TDC bench's window close rounded up, so the
# ones count ahead of the falling-edge register is timed against it.
WORD_DELAY = {"SS": 700, "FF": 400}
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


def synthesise(libs, folder, threshold):
    if not ADDER_MAP.is_file():
        raise TrialError(f"no adder map at {ADDER_MAP}")
    netlist = folder / "pll_logic.v"
    liberty = " ".join(f"-liberty {path}" for path in libs)
    suffix = {"RVT": "R", "LVT": "L", "SLVT": "SL"}[threshold]
    script = "\n".join([
        f"read_slang -I {ROOT / 'rtl'} {' '.join(map(str, sources()))} --top pll_logic",
        f"synth -top pll_logic -flatten -extra-map {ADDER_MAP}",
        # flops named after their registers, for the path summary
        "autoname t:$_*FF*_",
        f"dfflibmap {liberty}",
        f"abc {liberty} -D 4000",
        "opt_clean",
        f"hilomap -singleton -hicell TIEHIx1_ASAP7_75t_{suffix} H -locell TIELOx1_ASAP7_75t_{suffix} L",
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


def timing(libs, netlist, folder, corner):
    clocks = "\n".join(f"create_clock -name {name} -period {period} [get_ports {name}]"
                       for name, period in CLOCKS.items())
    script = "\n".join([
        *(f"read_liberty {path}" for path in libs),
        f"read_verilog {netlist}",
        "link_design pll_logic",
        clocks,
        "set_clock_groups -asynchronous " + " ".join(f"-group {name}" for name in CLOCKS),
        f"set_input_delay {WORD_DELAY[corner]} -clock ref_clk [get_ports q*]",
        # The reset tree is built by the flow, so its recovery and removal checks are left to it here.
        "set sta_recovery_removal_checks_enabled 0",
        f"set_timing_derate -late {1 + DERATE}",
        f"set_timing_derate -early {1 - DERATE}",
        "report_checks -path_delay max -group_path_count 3 -digits 1",
        "report_checks -path_delay min -group_path_count 1 -digits 1",
        "puts \"setup_wns [sta::format_time [sta::worst_slack_cmd max] 1]\"",
        "puts \"hold_wns [sta::format_time [sta::worst_slack_cmd min] 1]\"",
        "puts \"setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 1]\"",
        "set failing [find_timing_paths -path_delay max -slack_max 0 -group_path_count 10000 -endpoint_path_count 1]",
        "puts \"setup_failing [llength $failing]\"",
        "foreach end $failing { puts \"failing_path [get_full_name [get_property $end startpoint]] "
        "[get_full_name [get_property $end endpoint]] [get_property $end slack]\" }",
        "foreach end [find_timing_paths -path_delay max -group_path_count 1 -endpoint_path_count 1] { "
        "puts \"worst_path [get_name [get_property $end endpoint_clock]] [get_full_name [get_property $end startpoint]] "
        "[get_full_name [get_property $end endpoint]] [get_property $end slack]\" }",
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


def register(pin):
    """Register of a flop pin or the port itself: filter.fine from filter.fine_$_DFF_PN0__Q_3/D."""
    return re.sub(r"_\$_.*$", "", pin.split("/")[0]) if "/" in pin else pin


def worst_paths(text):
    """The worst setup path of each clock, as (clock, start, end, slack in ns)."""
    return [(clock, register(start), register(end), float(slack) / 1000)
            for clock, start, end, slack in re.findall(r"^worst_path (\S+) (\S+) (\S+) (\S+)$", text, re.M)]


def failing_paths(text):
    """Failing endpoints grouped by start and end register, worst first, as (start, end, count, slack in ns)."""
    groups = {}
    for start, end, slack in re.findall(r"^failing_path (\S+) (\S+) (\S+)$", text, re.M):
        key = (register(start), register(end))
        count, worst = groups.get(key, (0, 0.0))
        groups[key] = (count + 1, min(worst, float(slack) / 1000))
    return sorted(((*key, count, worst) for key, (count, worst) in groups.items()), key=lambda row: row[3])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/timing-trial")
    parser.add_argument("--threshold", default="RVT", choices=("RVT", "LVT", "SLVT"))
    arguments = parser.parse_args()
    for corner in ("SS", "FF"):
        folder = arguments.folder / f"{corner}_{arguments.threshold}"
        folder.mkdir(parents=True, exist_ok=True)
        libs = libraries(corner, arguments.threshold, folder)
        netlist = synthesise(libs, folder, arguments.threshold)
        figures, report = timing(libs, netlist, folder, corner)
        area = re.search(r"Chip area for (?:top )?module.*?:\s*(\S+)", (folder / "area.txt").read_text())
        print(f"# {corner} {arguments.threshold}, {DERATE:.0%} derate, ideal clocks, no wires")
        print(f"{corner.lower()}_setup_slack_ns = {figures['setup_wns']:.3f}")
        print(f"{corner.lower()}_hold_slack_ns = {figures['hold_wns']:.3f}")
        print(f"{corner.lower()}_setup_tns_ns = {figures['setup_tns']:.3f}")
        print(f"{corner.lower()}_failing_endpoints = {figures['setup_failing']:.0f}")
        if area:
            print(f"{corner.lower()}_area_um2 = {float(area.group(1)):.1f}")
        for clock, start, end, slack in worst_paths(report):
            print(f"#   worst {clock} path from {start} to {end}, {slack:.3f} ns")
        for start, end, count, worst in failing_paths(report):
            print(f"#   {count} failing from {start} to {end}, worst {worst:.3f} ns")


if __name__ == "__main__":
    try:
        main()
    except TrialError as problem:
        print(f"timing trial stopped: {problem}", file=sys.stderr)
        sys.exit(1)
