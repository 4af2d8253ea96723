"""Charge gains of the first integrator, a1 for the input and b1 for the DAC, from its gain deck.

The fit is the second integrator's. Each cycle's differential output step is fitted to the
input at its source when ph1d fell, the DAC's decision in that ph2 and a constant,
step = a1 * input - b1 * sign * reference + c, so the loop's own values are a1 = b1 = 0.25
and a1 carries the sampling network's gain.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injection  # noqa: E402
import integrator2_gain  # noqa: E402

SIGNALS = ["outp", "outn", "inpsrc", "innsrc", "dp", "dn", "ph1d", "ph2"]


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "integrator1_gain.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        waves = injection.load(path, SIGNALS)
        waves["inp"], waves["inn"] = waves["inpsrc"], waves["innsrc"]
        if not np.isfinite(vdd):
            vdd = float(np.max(waves["ph2"]))
        a1, b1, constant, residual = integrator2_gain.gains(integrator2_gain.steps(waves, vdd))
    except ValueError as error:
        print(f"integrator1_gain.py: {error}", file=sys.stderr)
        return 1
    print(f"a1 = {a1:.5f}")
    print(f"b1 = {b1:.5f}")
    print(f"step_constant_mv = {constant * 1e3:.4f}")
    print(f"fit_residual_mv = {residual * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
