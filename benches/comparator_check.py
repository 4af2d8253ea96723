"""Decisions and latch hold of the comparator bench, and the trip point of one latch gate."""
import os
import sys
from pathlib import Path

import numpy as np

from latch import RAIL_SHARE, crossings, disturbances, hold_windows
from waves import read_waves

SIGNALS = ["vdd", "strobe", "ph2", "inp", "inn", "q", "qb", "xcomp.ql", "xcomp.qbl"]
# the first two decisions follow the start-up of the clock generator
SKIP = 2


def trip_point(sweep, out):
    """Input of the latch gate at which its output equals it, on the falling output."""
    difference = out - sweep
    index = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    if len(index) != 1:
        raise ValueError(f"the latch gate's output crosses its input {len(index)} times, once needed")
    k = index[0]
    share = difference[k] / (difference[k] - difference[k + 1])
    return float(sweep[k] + share * (sweep[k + 1] - sweep[k]))


def figures(waves, trip):
    time = waves["t"]
    vdd = float(np.median(waves["vdd"]))
    if not vdd > 0.5:
        raise ValueError(f"supply of {vdd:.3g} V")
    rises = crossings(time, waves["strobe"], vdd / 2)
    if len(rises) < SKIP + 4:
        raise ValueError(f"the strobe rises {len(rises)} times, at least {SKIP + 4} needed")

    # each decision is judged just before the next strobe, where the DAC has applied it
    decisions = rises[SKIP:-1]
    samples = rises[SKIP + 1:] - 1e-9
    latch = (waves["xcomp.ql"], waves["xcomp.qbl"])
    output = (waves["q"], waves["qb"])
    windows = hold_windows(time, waves["strobe"], *latch, vdd, samples)
    difference = np.interp(decisions, time, waves["inp"] - waves["inn"])
    wrong = sum(1 for (_, _, q_high), sign in zip(windows, difference) if q_high is None or q_high != (sign > 0))
    disturbed, latch_worst = disturbances(time, waves["strobe"], *latch, vdd, samples)
    _, output_worst = disturbances(time, waves["strobe"], *output, vdd, samples)
    margin = min(trip, vdd - trip) / vdd
    return {
        "decisions": len(samples),
        "wrong_decisions": wrong,
        "latch_disturbed": disturbed,
        "latch_excursion_pct": 100 * latch_worst,
        "output_excursion_pct": 100 * output_worst,
        "trip_v": trip,
        "trip_margin_pct": 100 * margin,
        "excursion_over_margin": latch_worst / margin,
        "rail_share_pct": 100 * RAIL_SHARE,
    }


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sweep = read_waves(folder / "trip.txt", ["tripin", "tripout"], scale="v-sweep")
        trip = trip_point(sweep["tripin"], sweep["tripout"])
        result = figures(read_waves(folder / "comparator.txt", SIGNALS), trip)
    except ValueError as error:
        print(f"comparator check failed: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
