"""Charge gains of the second integrator, a2 of Cs2 and b2 of Cd2 over Cint2, from its gain deck.

Each cycle's differential output step, from the end of one ph2 to the end of the next, is
fitted to the input that Cs2 sampled in that cycle's ph1d, the DAC's decision in its ph2 and
a constant: step = a2 * input + b2 * sign * reference + c. a2 is positive when the output
follows the input, and b2 when a dp decision (the bit high) takes the output down, the
loop's negative feedback, so the loop's own values are a2 = 0.5 and b2 = 0.25.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injection  # noqa: E402

SIGNALS = ["outp", "outn", "inp", "inn", "dp", "dn", "ph1d", "ph2"]
REFERENCE = 0.6
# cycles left to the common-mode loop and the start before the fit
SETTLING = 4
FITTED = 8


def steps(waves, vdd):
    """One row a cycle: sampled differential input, DAC sign and the differential output step."""
    time = waves["t"]
    out = waves["outp"] - waves["outn"]
    applied = waves["inp"] - waves["inn"]
    ph2_ends = injection.falling_edges(time, waves["ph2"], 0.5 * vdd)
    ph1d_ends = injection.falling_edges(time, waves["ph1d"], 0.5 * vdd)
    if len(ph2_ends) < 2 or len(ph1d_ends) < 1:
        raise ValueError("the clock phases did not run")
    rows = []
    for before, after in zip(ph2_ends, ph2_ends[1:]):
        sampled = ph1d_ends[(ph1d_ends > before) & (ph1d_ends < after)]
        if len(sampled) != 1:
            raise ValueError(f"{len(sampled)} ph1d ends between two ph2 ends at {before * 1e9:.1f} ns")
        # the input just before Cs2 opens, the output 2 ns before ph2 ends, the decision
        # in the middle of ph2
        level = np.interp(sampled[0] - 2e-9, time, applied)
        step = np.interp(after - 2e-9, time, out) - np.interp(before - 2e-9, time, out)
        middle = 0.5 * (sampled[0] + after)
        sign = 1.0 if np.interp(middle, time, waves["dp"]) > np.interp(middle, time, waves["dn"]) else -1.0
        rows.append((level, sign, step))
    return np.array(rows)


def gains(rows, settling=SETTLING, fitted=FITTED):
    """a2, b2, constant and rms residual (V) of the fit over the cycles after settling."""
    if len(rows) < settling + fitted:
        raise ValueError(f"{len(rows)} cycles found, {settling + fitted} needed")
    used = rows[settling:settling + fitted]
    if len(set(np.sign(used[:, 0]))) < 2 or len(set(used[:, 1])) < 2:
        raise ValueError("the fitted cycles do not take both input signs and both decisions")
    matrix = np.column_stack([used[:, 0], -used[:, 1] * REFERENCE, np.ones(len(used))])
    solution, _, rank, _ = np.linalg.lstsq(matrix, used[:, 2], rcond=None)
    if rank < 3:
        raise ValueError("the input and the decisions cannot be told apart")
    residual = used[:, 2] - matrix @ solution
    return float(solution[0]), float(solution[1]), float(solution[2]), float(np.sqrt(np.mean(residual ** 2)))


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "integrator2_gain.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        waves = injection.load(path, SIGNALS)
        if not np.isfinite(vdd):
            vdd = float(np.max(waves["ph2"]))
        a2, b2, constant, residual = gains(steps(waves, vdd))
    except ValueError as error:
        print(f"integrator2_gain.py: {error}", file=sys.stderr)
        return 1
    print(f"a2 = {a2:.5f}")
    print(f"b2 = {b2:.5f}")
    print(f"step_constant_mv = {constant * 1e3:.4f}")
    print(f"fit_residual_mv = {residual * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
