#!/usr/bin/env python3
"""FDCC figures for the plant files that the FDCC bench's trim computes but does not print."""

import argparse
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fdcc  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402


class FigureError(RuntimeError):
    pass


def edge_delays(ck_rises, edges):
    """Delay of each edge after the last CK rising edge before it, in seconds."""
    ck_rises, edges = numpy.asarray(ck_rises, float), numpy.asarray(edges, float)
    if len(edges) == 0:
        raise FigureError("no edges to time")
    launch = numpy.searchsorted(ck_rises, edges) - 1
    if numpy.any(launch < 0):
        raise FigureError("an edge comes before the first CK rising edge")
    delays = edges - ck_rises[launch]
    # A delay that wanders by more than a quarter CK period means an edge was paired with the wrong CK edge
    period = numpy.median(numpy.diff(ck_rises))
    if numpy.ptp(delays) > 0.25 * period:
        raise FigureError(f"delays spread over {numpy.ptp(delays) * 1e12:.1f} ps, so the pairing is unsure")
    return delays


def trip_low(log_text):
    found = re.findall(r"^\s*trip_low\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise FigureError("the trip run's log gives no single trip_low")
    return float(found[0])


def deck_codes(title):
    """Clock and codes from the title line of a check deck."""
    found = re.fullmatch(r"fdcc bench at ([0-9.]+) GHz, ICHG (\d+) IDIS (\d+)\s*", title)
    if not found:
        raise FigureError(f"unreadable deck title {title!r}")
    return float(found.group(1)), int(found.group(2)), int(found.group(3))


def fdcc_figures(folder, i, k, vdd):
    """Codes, charge and discharge margins (%) and the CK-to-FB delays (ps) of a trim run's check."""
    folder = Path(folder)
    vectors = folder / "trim_check" / "vectors.txt"
    log = folder / "trips" / "run.log"
    deck = folder / "trim_check" / "deck.sp"
    for path in (vectors, log, deck):
        if not path.is_file():
            raise FigureError(f"{path} is missing")
    f_ghz, ichg, idis = deck_codes(deck.read_text().split("\n", 1)[0])
    result = ngrun.Result(data=ngrun.read_vectors(vectors))
    result.supply_up = fdcc.supply_up(1 / (f_ghz * 1e9))
    charge, discharge = fdcc.windows(fdcc.staircase(result, vdd), trip_low(log.read_text()), i, k)
    counted = fdcc._periods(result, vdd)
    if counted["charge"][:4] != [i] * 4 or counted["discharge"][:4] != [k] * 4:
        raise FigureError(f"the check run counted {counted['charge'][:4]} and {counted['discharge'][:4]}")
    if counted["held_moves"]:
        raise FigureError(f"FB moved {counted['held_moves']} times while RST was held in the check run")
    data = result.data
    ck = measure.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    rises, falls = measure.edges_after(data["time"], data["v(fb)"], vdd / 2, result.supply_up)
    return {"f_ghz": f_ghz, "ichg": ichg, "idis": idis, "charge_pct": fdcc.margins(charge), "discharge_pct": fdcc.margins(discharge),
            "rise_delay_ps": 1e12 * float(numpy.mean(edge_delays(ck, rises))),
            "fall_delay_ps": 1e12 * float(numpy.mean(edge_delays(ck, falls)))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the FDCC bench's run folder (with trim_check/ and trips/)")
    parser.add_argument("i", type=int)
    parser.add_argument("k", type=int)
    arguments = parser.parse_args()
    figures = fdcc_figures(arguments.folder, arguments.i, arguments.k, ngrun.corner_vdd())
    for name, value in figures.items():
        if isinstance(value, tuple):
            text = " ".join(f"{part:.2f}" for part in value)
        else:
            text = str(value) if isinstance(value, int) else f"{value:.2f}"
        print(f"{name} = {text}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, ngrun.SimulationError, measure.MeasureError) as problem:
        print(f"bench_figures stopped: {problem}", file=sys.stderr)
        sys.exit(1)
