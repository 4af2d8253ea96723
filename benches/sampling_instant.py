"""Sampled Cs1 voltage of each cycle in the running loop, fitted to the input and the previous DAC sign."""
import os
import sys
from pathlib import Path

import numpy as np

SIGNALS = ["xdut.ph1", "xdut.ph2", "xdut.s1off", "xdut.dp", "xdut.dn", "inpsrc", "innsrc", "xdut.xint1.topp",
           "xdut.xint1.botp", "xdut.xint1.topn", "xdut.xint1.botn", "xdut.xint1.gatep", "xdut.xint1.gaten"]
CYCLES = 20
SKIP = 4
PLATE_BEFORE_PH2 = 1e-9
FALL_START_DROP = 0.05


def load(path):
    """The wrdata columns as {name: array}, with the time under 'time' and v() stripped."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file at {path}")
    with open(path) as stream:
        header = stream.readline().split()
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    missing = [name for name in ["time"] + SIGNALS if name not in names]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"unreadable waveform file {path}: {error}") from None
    if table.shape[1] != len(names) or table.shape[0] < 100:
        raise ValueError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, expected {len(names)}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path} has non-finite values or a time axis that goes back")

    # Steps of a few zeptoseconds at the clock edges print as equal times, so we keep the
    # first row of each time.
    table = table[np.concatenate([[True], np.diff(table[:, 0]) > 0])]
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, interpolated between samples."""
    signed = wave - level if rising else level - wave
    index = np.flatnonzero((signed[:-1] < 0) & (signed[1:] >= 0))
    share = -signed[index] / (signed[index + 1] - signed[index])
    return time[index] + share * (time[index + 1] - time[index])


def records(waves, vdd):
    """One row per ph2 rise: sampling instant, input there, previous DAC sign and the voltage on Cs1.

    The sampling instant is where s1off rises, once both S1 gates are down. The previous sign is
    the one that dp and dn applied in the middle of the ph2 before, +1 with dp high.
    """
    time = waves["time"]
    half = vdd / 2
    rises = crossings(time, waves["xdut.ph2"], half, rising=True)
    falls = crossings(time, waves["xdut.ph2"], half, rising=False)
    offs = crossings(time, waves["xdut.s1off"], half, rising=True)
    plates = ((waves["xdut.xint1.topp"] - waves["xdut.xint1.botp"])
              - (waves["xdut.xint1.topn"] - waves["xdut.xint1.botn"]))
    applied = waves["inpsrc"] - waves["innsrc"]
    decision = waves["xdut.dp"] - waves["xdut.dn"]

    rows = []
    for k, rise in enumerate(rises):
        ended = falls[falls < rise]
        if len(ended) == 0:
            raise ValueError(f"the ph2 rise at {rise:.4g} s follows no ph2 fall")
        began = rises[k - 1] if k > 0 else time[0]
        if ended[-1] < began:
            raise ValueError(f"the ph2 rise at {rise:.4g} s has no ph2 before it")
        sampled = offs[(offs > ended[-1]) & (offs < rise)]
        if len(sampled) != 1:
            raise ValueError(f"the cycle of the ph2 rise at {rise:.4g} s has {len(sampled)} s1off rises")
        middle = (began + ended[-1]) / 2
        sign = 1.0 if np.interp(middle, time, decision) > 0 else -1.0
        rows.append((sampled[0], np.interp(sampled[0], time, applied), sign,
                     np.interp(rise - PLATE_BEFORE_PH2, time, plates)))
    return np.array(rows).reshape(-1, 4)


def fit(rows):
    """Least-squares plate = gain x + sign_term d + constant. Returns (gain, sign_term, constant, rms residual)."""
    if len(rows) < 8:
        raise ValueError(f"{len(rows)} cycles are too few to fit")
    matrix = np.column_stack([rows[:, 1], rows[:, 2], np.ones(len(rows))])
    if np.linalg.matrix_rank(matrix) < 3:
        raise ValueError("the fit is degenerate: the inputs or the previous signs do not vary")
    solution, *_ = np.linalg.lstsq(matrix, rows[:, 3], rcond=None)
    residual = rows[:, 3] - matrix @ solution
    return float(solution[0]), float(solution[1]), float(solution[2]), float(np.sqrt(np.mean(residual ** 2)))


def fall_steps(waves, vdd, after):
    """Largest time step and time points per cycle from each S1 fall start to its s1off rise, after time after."""
    time = waves["time"]
    gate = np.maximum(waves["xdut.xint1.gatep"], waves["xdut.xint1.gaten"])
    starts = crossings(time, gate, vdd - FALL_START_DROP, rising=False)
    offs = crossings(time, waves["xdut.s1off"], vdd / 2, rising=True)
    largest, points, falls = 0.0, 0, 0
    for start in starts[starts > after]:
        later = offs[offs > start]
        if len(later) == 0:
            break
        inside = np.flatnonzero((time >= start) & (time <= later[0]))
        if len(inside) < 2:
            raise ValueError(f"the S1 fall at {start:.4g} s holds fewer than two time points")
        span = time[inside[0] - 1:inside[-1] + 2]
        largest = max(largest, float(np.max(np.diff(span))))
        points += len(inside)
        falls += 1
    if falls == 0:
        raise ValueError("no S1 fall in the fitted cycles")
    return largest, points / falls


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "sampling.txt"
    try:
        waves = load(path)
        vdd = float(os.environ.get("SIGNOFF_VDD", np.max(waves["xdut.ph2"])))
        rows = records(waves, vdd)
        if len(rows) != CYCLES:
            raise ValueError(f"{len(rows)} cycles found, the deck runs {CYCLES}")
        fitted = rows[SKIP:]
        gain, sign_term, constant, residual = fit(fitted)
        largest, points = fall_steps(waves, vdd, after=fitted[0, 0] - 300e-9)
    except ValueError as error:
        print(f"sampling_instant.py: {error}", file=sys.stderr)
        return 1
    print(f"cycles_fitted = {len(fitted)}")
    print(f"gain = {gain:.6f}")
    print(f"sign_term_uv = {sign_term * 1e6:.3f}")
    print(f"constant_mv = {constant * 1e3:.4f}")
    print(f"residual_uv = {residual * 1e6:.3f}")
    print(f"s1_fall_largest_step_ns = {largest * 1e9:.3f}")
    print(f"s1_fall_points = {points:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
