#!/usr/bin/env python3
"""SNDR and SFDR of the behavioural model at -6 dBFS with the block parameters of the corner."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import spectrum  # noqa: E402

LEVEL_DBFS = -6.0
RECORD = 65536
SETTLE = 1024

# Bin 35 (1.37 kHz) is odd, so the record holds every phase of the sine, and its 3rd, 5th and 7th harmonics
# fall in the band. Over the bins 9 to 85 the undithered ideal loop, run as here, had an SFDR of 86.2 to
# 96.0 dB, limited by idle tones. Bin 35 gave 94.6 dB, among the best of the odd bins below 50.
SIGNAL_BIN = 35
MODEL_TIMEOUT = 600


def run_model(folder, name, source):
    """Run the model on the sine and return its bitstream file and the model's own run time."""
    out = folder / f"{name}.bits"
    command = [sys.executable, str(ROOT / "model" / "run_model.py"), "--build", str(folder / f"model_{name}"),
               *source, "--sine", f"{LEVEL_DBFS:g}", str(SIGNAL_BIN), str(RECORD), "--settle", str(SETTLE),
               "--timeout", str(MODEL_TIMEOUT), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=MODEL_TIMEOUT + 60)
    if result.returncode != 0:
        raise RuntimeError(f"model run {name} failed:\n{result.stdout}{result.stderr}")
    printed = characterise.read_printed(result.stdout, ["model_seconds"], f"model run {name}")
    return out, printed["model_seconds"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parameters, result = characterise.parameter_file(folder)

        # the corner's model, then the quantisation-only loop, one at a time within the bench's slot
        corner_bits, corner_seconds = run_model(folder, "corner", ["--params", str(parameters)])
        ideal_bits, ideal_seconds = run_model(folder, "ideal", ["--ideal"])

        figures = spectrum.measure_file(corner_bits, SIGNAL_BIN)
        floor = spectrum.measure_file(ideal_bits, SIGNAL_BIN)
    except (characterise.CharacterisationError, RuntimeError, ValueError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"model_sndr.py: {error}", file=sys.stderr)
        return 1

    print(f"parameters: {parameters}")
    characterise.print_result(result)
    print(f"signal_bin = {SIGNAL_BIN}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"quantisation_sndr_db = {floor['sndr_db']:.3f}")
    print(f"quantisation_sfdr_db = {floor['sfdr_db']:.3f}")
    print(f"model_seconds = {corner_seconds:.2f}")
    print(f"quantisation_model_seconds = {ideal_seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
