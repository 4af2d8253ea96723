"""Input-referred offset of the first integrator, from the offset deck's waveforms."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injection  # noqa: E402

MEASURED_CYCLES = 6
SIGNALS = ["outp", "outn", "inpsrc", "innsrc", "dp", "ph1", "ph2"]

# chopped run, two periods of the + + - - DAC pattern
CHOP_MEASURED_CYCLES = 8
CHOP_SIGNALS = SIGNALS + ["chop"]


def offset(waves, vdd, measured=MEASURED_CYCLES):
    """Sampled input at zero differential input, in volts, from the last measured cycles."""
    rows = injection.cycles(waves, vdd)
    if len(rows) < measured + 1:
        raise ValueError(f"{len(rows)} cycles found, {measured + 1} needed")
    if np.max(np.abs(rows[:, 1])) > 1e-6:
        raise ValueError("the differential input is not zero")
    signs = rows[-measured:, 2]
    if np.all(signs == signs[0]):
        raise ValueError("the DAC kept one sign, so the loop is not tracking the input")
    # With one input and alternating decisions the output level follows the DAC sign, so
    # leakage cannot be told apart from the offset. It is left out, which costs about
    # 0.1 mV per 1e-3 of leakage.
    sampled, _, _ = injection.solve([(0.0, rows[-measured:])], leakage=False)
    return float(sampled[0])


def chop_signs(waves, rows, vdd):
    """Chop sign of each cycle at its sampling instant, +1 straight and -1 crossed."""
    level = np.interp(rows[:, 0], waves["t"], waves["chop"])
    return np.where(level > vdd / 2, -1.0, 1.0)


def offset_chop(waves, vdd, measured=CHOP_MEASURED_CYCLES):
    """Residual offset and alternating part of the sampled input at zero differential input with ota1
    chopped, in volts, from the last measured cycles."""
    if measured % 4:
        raise ValueError(f"{measured} measured cycles do not make whole periods of the DAC and chop patterns")
    rows = injection.cycles(waves, vdd)
    if len(rows) < measured + 1:
        raise ValueError(f"{len(rows)} cycles found, {measured + 1} needed")
    if np.max(np.abs(rows[:, 1])) > 1e-6:
        raise ValueError("the differential input is not zero")
    last = rows[-measured:]
    signs = last[:, 2]
    chops = chop_signs(waves, rows, vdd)[-measured:]
    if np.any(chops[1:] == chops[:-1]):
        raise ValueError("the chop sign does not alternate every cycle, so ota1 is not chopped")

    # The residual is the constant of the fit only while the DAC pattern is balanced and
    # uncorrelated with the chop sign, so a DAC that follows the chop fails here.
    if np.sum(signs) != 0:
        raise ValueError("the DAC signs do not balance over the measured cycles")
    if np.dot(signs, chops) != 0:
        raise ValueError("the DAC sign is correlated with the chop sign over the measured cycles")

    matrix = np.column_stack([np.ones(measured), -signs, chops])
    solution, *_ = np.linalg.lstsq(matrix, last[:, 4] / injection.GAIN, rcond=None)
    return float(solution[0]), float(solution[2])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", help="waveform file (default: the deck's, in $SIGNOFF_DIR)")
    parser.add_argument("--chop", action="store_true", help="the chopped deck's waveforms")
    args = parser.parse_args(argv[1:])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(args.waves) if args.waves else folder / ("offset_chop.txt" if args.chop else "offset.txt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        waves = injection.load(path, CHOP_SIGNALS if args.chop else SIGNALS)
        if not np.isfinite(vdd):
            vdd = float(np.max(waves["ph2"]))
        if args.chop:
            residual, alternating = offset_chop(waves, vdd)
        else:
            value = offset(waves, vdd)
    except ValueError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    if args.chop:
        print(f"offset_chop_mv = {residual * 1e3:.4f}")
        print(f"offset_chop_alternating_mv = {alternating * 1e3:.4f}")
    else:
        print(f"offset_mv = {value * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
