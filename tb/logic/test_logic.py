"""Cases of pll_logic closed around the plant model, one cocotb test a case."""

import json
import os
import sys
import tomllib
import traceback
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import plant  # noqa: E402
from harness import STATE, BenchError, Hang, Harness, ones  # noqa: E402
from registers import REGISTERS  # noqa: E402

CASES = Path(os.environ.get("LOGIC_CASES", ROOT / "tests/cases/logic_cases.toml"))
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))

F_REF = 1 / plant.REF_PERIOD
LOCK_LIMIT_US = 10.0
# Every path of the sequencer ends in LOCKED or FAIL well inside this, so a case that runs
# past it is a hang and the bench stops with an error.
HANG_CYCLES = 12_500
SETTLED_CYCLES = 24
MIDDLE_HALF = (128, 383)
# The band search decides between neighbours with counts at divide by 4 over 128 REF cycles,
# 7.8125 MHz of DCO a count and each up to a count off, so the two distances it compares can be
# two counts out.
BAND_COUNT_HZ = 4 * F_REF / 128
NEARER_TOLERANCE_HZ = 2 * BAND_COUNT_HZ
LOSS_CYCLES = 3
# ALIGN hands over with the FB edge on the set point, the edge between codes 24 and 25, to within
# the TDC's own rounding and the error of G. Both are in half codes, e = 2 p - 49.
SET_POINT_EDGE = 49
ALIGN_TOLERANCE = 5
# The register block takes writes from the third REF edge after rst_n rises, and a write
# started one cycle after the release lands on it.
RESET_SYNC_CYCLES = 1


class Outcome:
    def __init__(self, case):
        self.case = case
        self.checks = []
        self.figures = {}
        self.status = "done"
        self.message = ""

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        return passed

    def save(self):
        entry = {"case": self.case["name"], "status": self.status, "message": self.message,
                 "checks": self.checks, "figures": self.figures}
        with RESULTS.open("a") as stream:
            stream.write(json.dumps(entry) + "\n")


def split_word(split):
    i, k = split
    return (i + k) | i << 5 | k << 9


def parameters(case):
    changes = {key: case[key] for key in ("iref", "c1", "dco_scale") if key in case}
    path = Path(case["plant"]) if "plant" in case else ROOT / f"tests/cases/plant_{case['corner']}.toml"
    return plant.load(path, **changes)


# monitors

def gate_monitor():
    """Counts REF edges where out_en is high outside LOCKED or without lock."""
    seen = {"bad": 0, "first": None}

    def hook(harness, record):
        if record["out_en"] and not (record["state"] == STATE["LOCKED"] and record["locked"]):
            seen["bad"] += 1
            if seen["first"] is None:
                seen["first"] = (record["cycle"], record["state"], record["locked"])
    return hook, seen


def finish_gate(outcome, seen):
    detail = "" if seen["first"] is None else f"first at cycle {seen['first'][0]}, state {seen['first'][1]}"
    outcome.check("out_en low outside LOCKED", seen["bad"] == 0, f"{seen['bad']} REF edges {detail}".strip())


def check_known(outcome, harness):
    first = harness.unknown[0] if harness.unknown else None
    outcome.check("no unknown output after reset", not harness.unknown,
                  "" if first is None else f"{len(harness.unknown)} reads, first {first[1]}")


# steps shared by the cases

async def cold_start(harness, split, outcome):
    """Reset, the split written when it is not the reset value, then run to LOCKED or FAIL."""
    await harness.start()
    await harness.reset()
    if tuple(split) != (10, 10):
        await harness.cycles(RESET_SYNC_CYCLES)
        await harness.write(REGISTERS["modulus"], split_word(split))
        written = await harness.read(REGISTERS["modulus"], REGISTERS["read_latency"])
        outcome.check("split written", written == split_word(split), f"reads {written:#06x}")
    return await harness.until(lambda r: r["state"] in (STATE["LOCKED"], STATE["FAIL"]), HANG_CYCLES)


async def locked_start(harness, split, outcome, label="lock"):
    """Cold start that must end in LOCKED, and is then left to settle."""
    record = await cold_start(harness, split, outcome)
    if not check_locked(outcome, harness, record, label=label):
        return False
    await harness.cycles(SETTLED_CYCLES)
    return True


def check_locked(outcome, harness, record, since=None, label="lock"):
    """LOCKED reached, within the limit from since or from the reset release."""
    if not outcome.check("reaches LOCKED", record["state"] == STATE["LOCKED"],
                         f"ended in state {record['state']} with cause {record['cause']}"):
        return False
    start = harness.reset_release if since is None else since
    lock_us = (record["time"] - start) * 1e6
    outcome.figures[f"{label}_us"] = round(lock_us, 3)
    outcome.check(f"{label} time under {LOCK_LIMIT_US:g} us", lock_us < LOCK_LIMIT_US, f"{lock_us:.3f} us")
    return True


async def check_settled(outcome, harness, split):
    """Every FDCC phase of the next REF cycles counts i or k, with FINE in the middle half and lock held."""
    start = harness.time()
    await harness.cycles(SETTLED_CYCLES)
    expected = {"charge": split[0], "discharge": split[1]}
    phases = [(kind, cycles) for kind, cycles, time in harness.plant.phases if time > start]
    wrong = [(kind, cycles) for kind, cycles in phases if cycles != expected[kind]]
    outcome.check("FDCC phases equal i and k", phases and not wrong,
                  f"{len(wrong)} of {len(phases)} phases wrong, first {wrong[0]}" if wrong else f"{len(phases)} phases")
    fine = harness.outputs["fine"]
    outcome.figures["fine"] = fine
    outcome.check("FINE in the middle half", MIDDLE_HALF[0] <= fine <= MIDDLE_HALF[1], f"FINE {fine}")
    outcome.check("still LOCKED", harness.outputs["state"] == STATE["LOCKED"] and harness.outputs["locked"] == 1,
                  f"state {harness.outputs['state']}")


def align_monitor():
    """The first TDC word in TRACK, and the first FB period after ALIGN releases the FDCC."""
    seen = {"word": None, "release": None, "first": None}

    def hook(harness, record):
        if seen["word"] is None and record["state"] == STATE["TRACK"]:
            seen["word"] = record["word"]
        if record["state"] == STATE["ALIGN"] and record["fdcc_rst"]:
            seen["release"], seen["first"] = record["time"], None
        if seen["release"] is not None and seen["first"] is None:
            after = [(kind, cycles) for kind, cycles, time in harness.plant.phases if time > seen["release"]]
            if len(after) >= 2:
                seen["first"] = after[:2]
    return hook, seen


def check_align(outcome, seen, split):
    word = seen["word"]
    name = f"first TDC word in TRACK within {ALIGN_TOLERANCE} half codes of the set point"
    if word is None:
        outcome.check(name, False, "TRACK never seen")
    else:
        count = ones(word)
        outcome.figures["track_first_code"] = count
        rising = word == sorted(word, reverse=True)
        outcome.check(name, abs(2 * count - SET_POINT_EDGE) <= ALIGN_TOLERANCE and rising,
                      f"{count} ones, {'rising' if rising else 'not a rising edge'}")
    first = seen["first"]
    outcome.check("first FB period after ALIGN counts i and k", first == [("charge", split[0]), ("discharge", split[1])],
                  f"{first}")


# cases

async def case_cold_start(harness, case, outcome):
    align, align_seen = align_monitor()
    harness.hooks.append(align)
    record = await cold_start(harness, case["split"], outcome)
    if check_locked(outcome, harness, record):
        await check_settled(outcome, harness, case["split"])
        check_align(outcome, align_seen, case["split"])
        outcome.figures["gain"] = await harness.read(REGISTERS["gain"], REGISTERS["read_latency"])


async def case_fail(harness, case, outcome):
    record = await cold_start(harness, case["split"], outcome)
    outcome.figures["fail_us"] = round(harness.microseconds_since_reset(record["time"]), 3)
    outcome.check("ends in FAIL", record["state"] == STATE["FAIL"], f"state {record['state']}")
    outcome.check(f"cause {case['cause']}", record["cause"] == case["cause"], f"cause {record['cause']}")
    await harness.cycles(4)
    outputs = harness.outputs
    outcome.check("fail asserted, lock and out_en low", outputs["fail"] == 1 and outputs["locked"] == 0
                  and outputs["out_en"] == 0, f"fail {outputs['fail']}, locked {outputs['locked']}")


async def case_wrong_window(harness, case, outcome):
    """Locked at the first split, then the same N written with the wanted split."""
    if not await locked_start(harness, case["first"], outcome, label="first_lock"):
        return
    outcome.check("first split counted", harness.plant.last_phases() == tuple(case["first"]),
                  f"{harness.plant.last_phases()}")
    written = harness.time()
    await harness.write(REGISTERS["modulus"], split_word(case["split"]))
    await harness.cycles(2)
    record = await harness.until(lambda r: r["state"] in (STATE["LOCKED"], STATE["FAIL"]), HANG_CYCLES)
    if check_locked(outcome, harness, record, since=written, label="relock"):
        await check_settled(outcome, harness, case["split"])


def band_sweep(case):
    """dco_scale for each step, moving the target from the middle of one band to the middle of the next."""
    base = parameters(case).dco
    target = sum(case["split"]) * F_REF
    middles = [base.frequency(band, 256) for band in range(plant.BANDS)]
    lower = max(band for band in range(plant.BANDS - 1) if middles[band] <= target)
    steps = case["steps"]
    return [target / (middles[lower] + (middles[lower + 1] - middles[lower]) * (step + 0.5) / steps)
                   for step in range(steps)]


async def case_band_step(harness, case, outcome):
    record = await cold_start(harness, case["split"], outcome)
    if check_locked(outcome, harness, record):
        target = sum(case["split"]) * F_REF
        dco = harness.plant.oscillator.dco
        distance = {band: abs(dco.frequency(band, 256) - target) for band in range(plant.BANDS)}
        band = harness.outputs["band"]
        nearest = min(distance, key=distance.get)
        outcome.figures["band"] = band
        outcome.check("nearer band kept", distance[band] <= distance[nearest] + NEARER_TOLERANCE_HZ,
                      f"band {band} is {distance[band] / 1e6:.0f} MHz off at mid FINE, band {nearest} "
                      f"{distance[nearest] / 1e6:.0f} MHz")
        await check_settled(outcome, harness, case["split"])


async def case_zero_residual(harness, case, outcome):
    """The DCO band is retuned on entry to TDCNORM so that the FLL code runs at exactly N x REF."""
    target = sum(case["split"]) * F_REF
    seen = {"retuned": None}

    def retune(harness, record):
        if seen["retuned"] is None and record["state"] == STATE["TDCNORM"]:
            band, fine = record["band"], seen.get("fll_fine", record["fine"])
            dco = harness.plant.oscillator.dco.retuned(band, fine, target)
            harness.plant.retune(harness.time(), dco)
            seen["retuned"] = (band, fine)
        if record["state"] == STATE["FLL"]:
            seen["fll_fine"] = record["fine"]
    harness.hooks.append(retune)
    record = await cold_start(harness, case["split"], outcome)
    if seen["retuned"] is None:
        outcome.check("TDCNORM reached", False, f"ended in state {record['state']}")
        return
    band, fine = seen["retuned"]
    truth_gain = harness.plant.loop_gain(band, fine)
    truth_ratio = 1 / (target * harness.plant.parameters.stage_delay)
    outcome.check("reaches LOCKED", record["state"] == STATE["LOCKED"],
                  f"ended in state {record['state']} with cause {record['cause']}")
    codes = await harness.read(REGISTERS["codes"], REGISTERS["read_latency"])
    fll_code = codes >> REGISTERS["fll_code_shift"] & 0x1FF
    outcome.check("retuned at the FLL code", fll_code == fine and codes & 0x1F == band,
                  f"retuned band {band} FINE {fine}, FLL code {fll_code}")
    gain = await harness.read(REGISTERS["gain"], REGISTERS["read_latency"]) / REGISTERS["gain_scale"]
    ratio = await harness.read(REGISTERS["period_ratio"], REGISTERS["read_latency"]) / REGISTERS["period_ratio_scale"]
    outcome.figures |= {"gain": round(gain, 4), "true_gain": round(truth_gain, 4), "period_ratio": round(ratio, 3),
                        "true_period_ratio": round(truth_ratio, 3)}
    gain_error = 100 * (gain / truth_gain - 1)
    ratio_error = 100 * (ratio / truth_ratio - 1)
    outcome.check("T_dco / t_inv from the snapshots", abs(ratio_error) <= case["period_tolerance_pct"],
                  f"{ratio:.3f} against {truth_ratio:.3f} ({ratio_error:+.2f} %)")
    outcome.check("G from TDCNORM", abs(gain_error) <= case["gain_tolerance_pct"],
                  f"{gain:.4f} against {truth_gain:.4f} ({gain_error:+.2f} %)")


async def case_refused(harness, case, outcome):
    if not await locked_start(harness, case["split"], outcome):
        return
    before = {name: harness.outputs[name] for name in ("band", "ichg", "idis", "div8", "tdc_sel")}
    word = case["word"] if "write_split" not in case else split_word(case["write_split"])
    changes = []

    def watch(harness, record):
        if record["state"] != STATE["LOCKED"] or not record["out_en"]:
            changes.append((record["cycle"], "state", record["state"]))
        for name, value in before.items():
            if record[name] != value:
                changes.append((record["cycle"], name, record[name]))
    harness.hooks.append(watch)
    await harness.write(REGISTERS["modulus"], word)
    await harness.cycles(32)
    outcome.check("state, codes and out_en unchanged", not changes,
                  "" if not changes else f"{len(changes)} changes, first {changes[0]}")
    kept = await harness.read(REGISTERS["modulus"], REGISTERS["read_latency"])
    outcome.check("modulus register kept", kept == split_word(case["split"]), f"reads {kept:#06x}")
    status = await harness.read(REGISTERS["status"], REGISTERS["read_latency"])
    outcome.check("refused bit set", status >> REGISTERS["refused_bit"] & 1, f"status {status:#06x}")
    outcome.check("FDCC phases unchanged", harness.plant.last_phases() == tuple(case["split"]),
                  f"{harness.plant.last_phases()}")


async def case_lock_after_step(harness, case, outcome):
    """LOCK_COUNT written small, and a phase step on entry to TRACK."""
    await harness.start()
    await harness.reset()
    await harness.cycles(RESET_SYNC_CYCLES)
    lock = await harness.read(REGISTERS["lock"], REGISTERS["read_latency"])
    await harness.write(REGISTERS["lock"], lock & ~REGISTERS["lock_count_mask"] | case["lock_count"])
    seen = {"step": None}

    def step(harness, record):
        if seen["step"] is None and record["state"] == STATE["TRACK"]:
            harness.plant.oscillator.shift(harness.time(), case["step_cycles"])
            seen["step"] = record["cycle"]
    harness.hooks.append(step)
    record = await harness.until(lambda r: r["state"] in (STATE["LOCKED"], STATE["FAIL"]), HANG_CYCLES)
    if not outcome.check("reaches LOCKED", record["state"] == STATE["LOCKED"] and seen["step"] is not None,
                         f"ended in state {record['state']} with cause {record['cause']}"):
        return
    cycles = record["cycle"] - seen["step"]
    outcome.figures["lock_cycles"] = cycles
    outcome.check(f"lock within {case['within_cycles']} REF cycles of the step", cycles <= case["within_cycles"],
                  f"{cycles} cycles")
    await check_settled(outcome, harness, case["split"])


async def case_lock_loss(harness, case, outcome):
    if not await locked_start(harness, case["split"], outcome):
        return

    # fault between two REF edges
    await harness.between_edges()
    fault_time = harness.time()
    if case["fault"] == "phase_step":
        harness.plant.oscillator.shift(fault_time, case["cycles"])
    else:
        harness.plant.miscount()
    fault_cycle = harness.cycle_count

    record = await harness.within(lambda r: not r["out_en"], 64)
    if record is None:
        outcome.check("out_en low after the fault", False, "out_en stayed high for 64 REF cycles")
        return
    delay = record["cycle"] - fault_cycle + 1
    outcome.figures["gate_cycles"] = delay
    outcome.check(f"out_en low within {LOSS_CYCLES} REF cycles", delay <= LOSS_CYCLES, f"{delay} cycles")
    outcome.check("lock lost", record["locked"] == 0 or record["state"] != STATE["LOCKED"],
                  f"locked {record['locked']}, state {record['state']}")
    record = await harness.until(lambda r: r["state"] == STATE["FAIL"] or (r["state"] == STATE["LOCKED"] and r["locked"]),
                                 HANG_CYCLES)
    if check_locked(outcome, harness, record, since=fault_time, label="relock"):
        await check_settled(outcome, harness, case["split"])


# one cocotb test a case

def cases():
    try:
        table = tomllib.loads(CASES.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise BenchError(f"cannot read the cases: {problem}") from None
    found = []
    for case in table.get("case", []):
        if case.get("kind") == "band_gap":
            scales = band_sweep(case)
            for step, scale in enumerate(scales):
                found.append(case | {"name": f"{case['name']}_{step + 1:02d}", "kind": "band_step",
                                     "dco_scale": scale})
        else:
            found.append(case)
    return found


RUNNERS = {"cold_start": case_cold_start, "fail": case_fail, "wrong_window": case_wrong_window,
           "band_step": case_band_step, "zero_residual": case_zero_residual, "refused": case_refused,
           "lock_after_step": case_lock_after_step, "lock_loss": case_lock_loss}


def make_test(case):
    async def run_case(dut):
        outcome = Outcome(case)
        try:
            harness = Harness(dut, parameters(case))
            gate, gate_seen = gate_monitor()
            harness.hooks.append(gate)
            await RUNNERS[case["kind"]](harness, case, outcome)
            finish_gate(outcome, gate_seen)
            check_known(outcome, harness)
        except Hang as problem:
            outcome.status, outcome.message = "hang", str(problem)
        except Exception as problem:  # the bench reports it and exits non-zero
            outcome.status = "error"
            outcome.message = f"{type(problem).__name__}: {problem} " + traceback.format_exc(limit=3).replace("\n", " | ")
        outcome.save()

    run_case.__name__ = run_case.__qualname__ = f"case_{case['name']}"
    return cocotb.test(run_case)


for _case in cases():
    globals()[f"case_{_case['name']}"] = make_test(_case)
