"""Start-up samples of one setting against those of a reference setting."""
import argparse
import math
import sys

PERIOD = 390.625e-9
SIGNALS = ["xdut.iota1", "xdut.out1p", "xdut.out1n", "xdut.out2p", "xdut.out2n"]
FIGURES = ["bias", "cm1", "cm2"]


def load(path):
    """Once-a-cycle samples of the start-up deck as rows of (time, bias, cm1, cm2)."""
    with open(path) as stream:
        lines = stream.read().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")

    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0].split()]
    if not names or names[0] != "time":
        raise ValueError(f"{path} does not start with a time column")
    missing = [name for name in SIGNALS if name not in names]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    columns = [names.index(name) for name in SIGNALS]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric") from None
        bias, out1p, out1n, out2p, out2n = (values[column] for column in columns)
        rows.append((values[0], bias, (out1p + out1n) / 2, (out2p + out2n) / 2))

    # linearize puts sample k at exactly k periods
    for index, row in enumerate(rows):
        if abs(row[0] - index * PERIOD) > 1e-3 * PERIOD:
            raise ValueError(f"{path} sample {index} is at {row[0]:.6g} s, off the clock period's grid")
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} samples")
    return rows


def compare(reference, candidate, start, until):
    """Largest signed difference (candidate minus reference) of each figure, and its time."""
    first = max(0, math.ceil(start / PERIOD - 1e-6))
    last = int(until / PERIOD + 1e-6)
    if last < first:
        raise ValueError(f"the window from {start:.6g} to {until:.6g} s holds no sample")
    for label, rows in (("reference", reference), ("candidate", candidate)):
        if len(rows) <= last:
            raise ValueError(f"the {label} ends at {rows[-1][0]:.6g} s, before the window's end at {until:.6g} s")

    largest = {}
    for index, figure in enumerate(FIGURES, start=1):
        worst = None
        for sample in range(first, last + 1):
            difference = candidate[sample][index] - reference[sample][index]
            if worst is None or abs(difference) > abs(worst[0]):
                worst = (difference, reference[sample][0])
        largest[figure] = worst
    return largest, first, last


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="wrdata samples of the reference run")
    parser.add_argument("candidate", help="wrdata samples of the run to judge")
    parser.add_argument("--start", type=float, default=0.0, help="window start in s")
    parser.add_argument("--until", type=float, default=20e-6, help="window end in s, the row's limit by default")
    args = parser.parse_args(argv)

    largest, first, last = compare(load(args.reference), load(args.candidate), args.start, args.until)
    print(f"window_us = {1e6 * first * PERIOD:.3f} to {1e6 * last * PERIOD:.3f}, {last - first + 1} samples")
    for figure in FIGURES:
        difference, time = largest[figure]
        print(f"{figure}_difference_mv = {1e3 * difference:.4f} at {1e6 * time:.3f} us")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
