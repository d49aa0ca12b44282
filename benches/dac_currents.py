"""FDCC current DACs alone: output current at every code the trim can visit, nominal and with mismatch."""

import concurrent.futures
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fdcc  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from fdcc_dac import COARSE_CODES, FINE_TOP, code, units  # noqa: E402

DACS = {"chg": "ICHG", "dis": "IDIS"}
# the fine tap each DAC's amplifier follows and the level node it holds there
LEVEL_NODES = ("tap", "level")
BITS = 13
# The sign-off tool's netlist keeps no comments, so the DAC section is found by its devices: from the
# first reference device to the trigger's instance, the discharge DAC from its first coarse device.
FIRST_LINE = "Cref "
LAST_LINE = "Xst "
DISCHARGE_LINE = "Ndip0 "
# coarse codes whose whole fine sweep is read, spread over the table
SWEPT = [COARSE_CODES[index] for index in (0, len(COARSE_CODES) // 4, len(COARSE_CODES) // 2,
                                           3 * len(COARSE_CODES) // 4, len(COARSE_CODES) - 1)]
# the widest window (k = 7) with 3 % spare on both sides
WIDEST_WINDOW = 6 / 5
SPARE = 1.03
# Crossing where the degeneration and the headroom are least: slow devices and supply at -40 C. Read with
# both seeds over the whole fine sweep of the bottom and the top coarse code, as figures no row gates yet.
CROSSING = ("ss", -40)
# three samples a corner; FDCC_DAC_WORKERS=2 shares the machine
WORKERS = int(os.environ.get("FDCC_DAC_WORKERS", "3"))


class DacError(RuntimeError):
    pass


def dac_lines(netlist):
    """The DAC lines of the fdcc subcircuit and the wire loads of their nets, as a subcircuit of their own.

    The discharge output gets a ramp node of its own, so both DACs are read in one run."""
    match = re.search(r"(?ims)^\.subckt\s+fdcc\s.*?^\.ends\b", netlist)
    if not match:
        raise DacError("no fdcc subcircuit in the netlist")
    body = match.group(0).split("\n")
    first = next((index for index, line in enumerate(body) if line.startswith(FIRST_LINE)), None)
    last = next((index for index, line in enumerate(body) if line.startswith(LAST_LINE)), None)
    if first is None or last is None or last <= first:
        raise DacError(f"fdcc has lost the line '{FIRST_LINE.strip()}' or '{LAST_LINE.strip()}' that bound its DAC section")
    lines = [line for line in body[first:last] if line.strip() and not line.startswith("*")]
    split = next((index for index, line in enumerate(lines) if line.startswith(DISCHARGE_LINE)), None)
    if split is None:
        raise DacError(f"no line starting '{DISCHARGE_LINE}' in the DAC section of fdcc")
    lines[split:] = [re.sub(r"(?<=\s)ramp(?=\s)", "ramp_dis", line) if not line.startswith("*") else line
                     for line in lines[split:]]
    devices = [line for line in lines if not line.startswith("*")]
    if not any(line.startswith("N") for line in devices) or any(line.startswith("X") for line in devices):
        raise DacError("the DAC section of fdcc holds no FinFET or holds a subcircuit instance")
    nets = {word for line in devices for word in line.split("$")[0].split()[1:5]}
    loads = [line for line in body if line.startswith("Cw_") and line.split()[1] in nets]
    ports = " ".join(["IREF", *pin_names(), "ramp", "ramp_dis", "chg_off", "dis_on", "VDD", "VSS"])
    return "\n".join([f".subckt fdcc_dac {ports}", *lines, *loads, ".ends fdcc_dac", ""])


def pin_names():
    return [f"{prefix}{bit}" for prefix in DACS.values() for bit in range(BITS - 1, -1, -1)]


def visits():
    """Codes the trim can visit, in rising order: the coarse table at both ends of the fine sweep and whole
    sweeps at a few coarse codes."""
    codes = {code(coarse, fine) for coarse in COARSE_CODES for fine in (0, FINE_TOP)}
    codes |= {code(coarse, fine) for coarse in SWEPT for fine in range(FINE_TOP + 1)}
    return sorted(codes)


def deck(header, dac_file, codes, vdd, ramp_charge, ramp_discharge, levels=False):
    """Both DACs at every code in turn, one operating point a code, their ramps held by sources, and with
    levels each DAC's fine tap and level node too.

    Operating points rather than one stepped transient: a transient through the codes stops on a time step
    too small at -40 C and with some seeds, even at a 10 ps step. The short transient at the end only gives
    the runner an end time to check."""
    bits = {pin: int(re.sub(r"\D", "", pin)) for pin in pin_names()}
    state = {pin: codes[0] >> bit & 1 for pin, bit in bits.items()}
    sources = [f"V{pin.lower()} {pin.lower()} 0 {vdd if state[pin] else 0:g}" for pin in bits]
    control = [".control"]
    for value in codes:
        for pin, bit in bits.items():
            if value >> bit & 1 != state[pin]:
                state[pin] = value >> bit & 1
                control.append(f"alter v{pin.lower()} dc = {vdd if state[pin] else 0:g}")
        control += ["op", f"let chg_{value} = i(vramp)", f"let dis_{value} = i(vramp_dis)"]
        if levels:
            control += [f"let {name}_{node}_{value} = v(xdac.{name}_{node})" for name in DACS for node in LEVEL_NODES]
    # Printed once every operating point is done, because the solver's notes go to stderr unbuffered and
    # can land inside a printed value.
    for index, value in enumerate(codes, start=1):
        control += [f"setplot op{index}", f"print chg_{value}", f"print dis_{value}"]
        if levels:
            control += [f"print {name}_{node}_{value}" for name in DACS for node in LEVEL_NODES]
    control.append(".endc")
    stop = 2e-12
    netlist = "\n".join([
        "fdcc DACs alone, ramps held by sources",
        f".include {header}",
        f".include {dac_file}",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref {10u/rscale}",
        f"Vramp ramp 0 {ramp_charge:.4f}",
        f"Vramp_dis ramp_dis 0 {ramp_discharge:.4f}",
        "Vchg_off chg_off 0 0",
        "Vdis_on dis_on 0 {vdd}",
        *sources,
        "Xdac iref " + " ".join(pin.lower() for pin in pin_names()) + " ramp ramp_dis chg_off dis_on vdd 0 fdcc_dac",
        *control,
        f".tran {stop / 2:g} {stop:g} uic",
        ""])
    return netlist, stop


def currents(header, netlist, folder, codes, ramps, seed=None, vdd=None, levels=False):
    """Output current of each DAC at every code, in amperes, from one ngspice run, and its CPU seconds.

    With levels the table also holds each DAC's fine tap voltage and its level node's offset above the
    tap (chg_tap, chg_offset, dis_tap, dis_offset), in volts by code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    if seed is not None:
        # 20 mV sigma of threshold on every FinFET of the FDCC, drawn from the seed and each device's name,
        # so the divider bench's sample of the same seed carries the same offsets on these devices
        text = ngrun.seeded_netlist(text, seed, ["fdcc"], ngrun.MISMATCH_SIGMA)
        header = ngrun.seeded_header(header, seed, folder)
    text = dac_lines(text)
    if "delvtrand" not in text:
        text = ngrun.merged(text)[0]
    dac_file = folder / "dac.spice"
    dac_file.write_text(text)
    netlist_text, stop = deck(header, dac_file, codes, vdd or ngrun.corner_vdd(), *ramps, levels=levels)
    result = ngrun.run(netlist_text, folder, stop)
    return parse(result.measures, codes, levels), result.cpu_s


def parse(measures, codes, levels=False):
    """Currents by DAC and code, and with levels the tap and the level node's offset; every code of both
    DACs must have each."""
    table = {}
    if levels:
        for name in DACS:
            wanted = [f"{name}_{node}_{value}" for node in LEVEL_NODES for value in codes]
            missing = [key for key in wanted if key not in measures]
            if missing:
                raise DacError(f"{len(missing)} {name} tap or level voltages are missing, the first {missing[0]}")
            table[f"{name}_tap"] = {value: measures[f"{name}_tap_{value}"] for value in codes}
            table[f"{name}_offset"] = {value: measures[f"{name}_level_{value}"] - measures[f"{name}_tap_{value}"]
                                       for value in codes}
    for name in DACS:
        missing = [value for value in codes if f"{name}_{value}" not in measures]
        if missing:
            raise DacError(f"{len(missing)} {name} codes have no current, the first {missing[0]}")
        # the charge DAC sources into its ramp source, the discharge DAC sinks from it
        sign = 1 if name == "chg" else -1
        table[name] = {value: sign * measures[f"{name}_{value}"] for value in codes}
    return table


def figures(table):
    """Step, gap and range figures of one DAC from its currents by code."""
    for value, current in table.items():
        if not current > 0:
            raise DacError(f"code {value} gives {current} A, no output current")
    steps = []
    for coarse in SWEPT:
        sweep = [table[code(coarse, fine)] for fine in range(FINE_TOP + 1)]
        steps += [100 * (high - low) / low for low, high in zip(sweep, sweep[1:])]
    bottom = [table[code(coarse, 0)] for coarse in COARSE_CODES]
    top = [table[code(coarse, FINE_TOP)] for coarse in COARSE_CODES]
    gaps = [100 * (high / low - 1) for low, high in zip(bottom, bottom[1:])]
    # the sweep of every level must reach past the next level by the widest window and its spare
    reach = [sweep_top / next_bottom for sweep_top, next_bottom in zip(top, bottom[1:])]
    return {
        "fine_step_min_pct": min(steps),
        "fine_step_max_pct": max(steps),
        "fine_reversals": sum(1 for value in steps if value <= 0),
        "coarse_step_max_pct": max(gaps),
        "coarse_reversals": sum(1 for value in gaps if value <= 0),
        "sweep_min_pct": min(100 * (high / low - 1) for low, high in zip(bottom, top)),
        "reach_min": min(reach) / (WIDEST_WINDOW * SPARE),
        "range_ratio": top[-1] / bottom[0],
        "bottom_ua": 1e6 * bottom[0],
        "top_ua": 1e6 * top[-1],
    }


WORST = {"fine_step_min_pct": min, "fine_step_max_pct": max, "fine_reversals": max, "coarse_step_max_pct": max,
         "coarse_reversals": max, "sweep_min_pct": min, "reach_min": min, "range_ratio": min}


def sweep_figures(table, coarse, iref):
    """Fine steps over one coarse code and its current at fine 16 over the code map's (IREF / 16 a unit)."""
    sweep = [table[code(coarse, fine)] for fine in range(FINE_TOP + 1)]
    if not all(current > 0 for current in sweep):
        raise DacError(f"coarse {coarse} has a code without output current")
    steps = [100 * (high - low) / low for low, high in zip(sweep, sweep[1:])]
    return {"step_min_pct": min(steps), "step_max_pct": max(steps),
            "reversals": sum(1 for value in steps if value <= 0),
            "gain": sweep[16] / (iref / 16 * units(code(coarse, 16)))}


def crossing_header(folder, corner=CROSSING[0], temperature=CROSSING[1]):
    """The corner's header at another temperature."""
    text = re.sub(r"(?m)^\.temp\s+\S+", f".temp {temperature}", ngrun.header_text(corner))
    path = Path(folder) / f"header_{corner}_{temperature}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def crossing(netlist, folder, ramps, pool):
    """Bottom and top coarse codes over their fine sweeps at the crossing, with each seed."""
    corner, temperature = CROSSING
    header = crossing_header(folder)
    iref = 10e-6 / ngrun.corner(corner)["params"].get("rscale", 1.0)
    ends = (COARSE_CODES[0], COARSE_CODES[-1])
    codes = sorted(code(coarse, fine) for coarse in ends for fine in range(FINE_TOP + 1))
    vdd = ngrun.corner_vdd(corner)
    jobs = {name: pool.submit(currents, header, netlist, Path(folder) / f"cross_{name}", codes, ramps, seed, vdd)
            for name, seed in ngrun.SEEDS.items()}
    printed, cpu = {}, 0.0
    for name, job in jobs.items():
        table, seconds = job.result()
        cpu += seconds
        for dac in DACS:
            for end, coarse in zip(("bottom", "top"), ends):
                values = sweep_figures(table[dac], coarse, iref)
                printed |= {f"cross_{name}_{dac}_{end}_{key}": value for key, value in values.items()}
    return printed, cpu


def worst(per_run):
    """The worst of each figure over every run and both DACs."""
    if not per_run:
        raise DacError("no run to take the worst of")
    return {name: pick(run[name] for run in per_run) for name, pick in WORST.items()}


def main():
    corner = ngrun.corner_name()
    folder = ngrun.work_folder("fdcc_dac")
    header, netlist = ngrun.corner_files(corner, folder)

    # each DAC is read at the trip level that ends its phase, where its output has least headroom
    trip_high, trip_low, swept = fdcc.trips(header, netlist, folder)
    codes = visits()
    runs = {"nominal": None} | ngrun.SEEDS
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(currents, header, netlist, folder / name, codes, (trip_high, trip_low), seed)
                for name, seed in runs.items()}
        results = {name: job.result() for name, job in jobs.items()}
        # The crossing holds its own devices, temperature and supply whatever the bench's corner, so the
        # run at that corner's devices alone reads it rather than each corner the same.
        if corner == CROSSING[0]:
            crossed, crossed_cpu = crossing(netlist, folder, (trip_high, trip_low), pool)
        else:
            crossed, crossed_cpu = {}, 0.0
            print(f"# crossing ({CROSSING[0]} devices at {CROSSING[1]} C): read by this bench's {CROSSING[0]} run")

    printed = {}
    per_run = []
    for name, (table, _) in results.items():
        for dac in DACS:
            values = figures(table[dac])
            per_run.append(values)
            printed |= {f"{name}_{dac}_{key}": value for key, value in values.items()}
    printed |= worst(per_run)
    printed["mismatch_sigma_mv"] = 1e3 * ngrun.MISMATCH_SIGMA
    printed["trip_high_mv"] = 1e3 * trip_high
    printed["trip_low_mv"] = 1e3 * trip_low
    printed |= crossed
    printed["cpu_s"] = swept.cpu_s + sum(cpu for _, cpu in results.values()) + crossed_cpu
    for name, value in printed.items():
        print(f"{name} = {round(value, 3) if isinstance(value, float) else value}")


if __name__ == "__main__":
    ngrun.log_cpu()
    try:
        main()
    except (DacError, ngrun.SimulationError, measure.MeasureError) as error:
        sys.exit(f"fdcc_dac: {error}")
