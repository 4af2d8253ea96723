"""Cycle-by-cycle charge account of the first integrator in a whole-circuit run."""
import argparse
import sys

import numpy as np

FULL_SCALE = 0.6
REFERENCE = 0.6
A1 = 0.25
SIGNALS = ["xdut.ph2", "xdut.dp", "xdut.dn", "xdut.out1p", "xdut.out1n", "xdut.xint1.topp", "xdut.xint1.topn",
           "xdut.xint1.botp", "xdut.xint1.botn", "inp", "inn"]
GATES = ["xdut.xint1.gatep", "xdut.xint1.gaten"]


def load(path):
    """The wrdata columns as {name: array}, with the time under 'time' and v() stripped."""
    with open(path) as stream:
        header = stream.readline().split()
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    missing = [name for name in ["time"] + SIGNALS if name not in names]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 100:
        raise ValueError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, expected {len(names)}")
    return {name: table[:, index] for index, name in enumerate(names)}


def account(waves, fraction, vdd):
    """One row a cycle: DAC sign and the terms of the integrator's step, all in V."""
    ph2 = waves["xdut.ph2"]
    out = waves["xdut.out1p"] - waves["xdut.out1n"]
    held = (waves["xdut.xint1.topp"] - waves["xdut.xint1.botp"]) - (waves["xdut.xint1.topn"] - waves["xdut.xint1.botn"])
    applied = waves["inp"] - waves["inn"]

    # solved time points just before ph2 rises and just before it falls
    low, high = 0.1 * vdd, 0.9 * vdd
    starts = np.flatnonzero((ph2[:-1] < low) & (ph2[1:] >= low))
    ends = np.flatnonzero((ph2[:-1] >= high) & (ph2[1:] < high))
    ends = ends[ends > starts[0]]

    rows = []
    for start, end, following in zip(starts, ends, starts[1:]):
        middle = (start + end) // 2
        sign = 1 if waves["xdut.dp"][middle] > waves["xdut.dn"][middle] else -1
        sampling = held[start] - applied[start]
        transfer = out[end] - out[start] - A1 * (held[start] - held[end])
        hold = out[following] - out[end]
        dac = held[end] - sign * REFERENCE
        total = out[following] - out[start] - A1 * (fraction - sign) * FULL_SCALE
        rows.append((sign, sampling, transfer, hold, dac, total))
    return np.array(rows)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file with the time and the signals listed in this script")
    parser.add_argument("fraction", type=float, help="DC input as a fraction of full scale")
    parser.add_argument("--skip", type=int, default=4, help="settling cycles left out of the means")
    parser.add_argument("--cycles", action="store_true", help="print every cycle")
    args = parser.parse_args(argv)

    waves = load(args.waves)
    vdd = float(np.max(waves["xdut.ph2"]))
    rows = account(waves, args.fraction, vdd)
    if len(rows) <= args.skip:
        raise ValueError(f"{len(rows)} cycles found, more than {args.skip} needed")

    labels = ["sampling", "transfer", "hold", "dac", "total"]
    if args.cycles:
        print("cycle  d " + " ".join(f"{label:>9}" for label in labels) + "   (mV)")
        for index, row in enumerate(rows):
            print(f"{index:5d} {int(row[0]):+d} " + " ".join(f"{1e3 * value:9.2f}" for value in row[1:]))

    # Cs1 terms are at the capacitor, the rest at the integrator output
    counted = rows[args.skip:]
    for index, label in enumerate(labels, start=1):
        print(f"{label}_mv = {1e3 * counted[:, index].mean():.3f}")
        print(f"{label}_spread_mv = {1e3 * counted[:, index].std():.3f}")
    print(f"input_gain = {1 + counted[:, 1].mean() / (args.fraction * FULL_SCALE):.4f}")

    # S1 falls taken in a single step, from above 0.9 vdd to below 0.3 V
    if all(gate in waves for gate in GATES):
        gate = np.maximum(waves[GATES[0]], waves[GATES[1]])
        time = waves["time"]
        window = (gate < 0.9 * vdd) & (gate > 0.3)
        print(f"s1_fall_points = {np.count_nonzero(window) / len(rows):.1f}")
        print(f"s1_fall_largest_step_ns = {1e9 * np.max(np.diff(time)[window[1:] | window[:-1]]):.2f}")
        print(f"s1_falls_in_one_step = {np.count_nonzero((gate[:-1] > 0.9 * vdd) & (gate[1:] < 0.3))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
