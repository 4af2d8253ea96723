#!/usr/bin/env python3
"""SNDR and SFDR of the behavioural model at -6 dBFS with the block parameters of the corner, at three signal
bins, with chop_en low and high."""
import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import decimation  # noqa: E402
import spectrum  # noqa: E402

LEVEL_DBFS = -6.0
RECORD = 65536
RATE = 2.56e6
SETTLE = 1024

# The signal bins are the odd bins nearest these frequencies, fixed before any run at them.
# An odd bin makes the record hold every phase of the sine, and below 3.33 kHz the third
# harmonic stays in the 10 kHz band. The rows read the worst bin, because a single bin
# can sit on a good or a bad idle tone (the quantisation floor alone spans 83.5 to 86.3 dB
# over the odd bins 23 to 53).
SIGNAL_FREQUENCIES = (1e3, 2e3, 3.3e3)
MODEL_TIMEOUT = 600
# the words are measured at R = 64 (ratio code 1), 40 kS/s, over the same 10 kHz
DECIMATION_RATIO = 1
DROOP_FREQUENCY = 10e3
# kept from the bench's time for the nine model runs of about 5 s each
MODEL_RESERVE = 300


def odd_bin(frequency, record=RECORD, rate=RATE):
    """The odd bin of the record nearest a frequency."""
    position = frequency * record / rate
    low = 2 * math.floor((position - 1) / 2) + 1
    return low if position - low <= low + 2 - position else low + 2


SIGNAL_BINS = tuple(odd_bin(frequency) for frequency in SIGNAL_FREQUENCIES)


def worst(measured, name, bins=SIGNAL_BINS):
    """Lowest figure of one name over the signal bins. Every bin must have it, finite."""
    missing = [signal_bin for signal_bin in bins if name not in measured.get(signal_bin, {})]
    if missing:
        raise ValueError(f"no {name} at bin {', '.join(str(b) for b in missing)}")
    _, value = spectrum.worst({signal_bin: measured[signal_bin][name] for signal_bin in bins})
    return value


def chopped(name):
    """The name of a spectrum figure with chop_en high, sndr_db as sndr_chop_db."""
    head, unit = name.rsplit("_", 1)
    return f"{head}_chop_{unit}"


def remaining(deadline, what):
    timeout = min(MODEL_TIMEOUT, deadline - time.monotonic())
    if timeout <= 0:
        raise RuntimeError(f"{what}: the bench's time is used up")
    return timeout


def largest(measured, name, bins=SIGNAL_BINS):
    """Highest figure of one name over the signal bins, for a loss."""
    negated = {signal_bin: {name: -figures[name]} for signal_bin, figures in measured.items() if name in figures}
    return -worst(negated, name, bins)


def run_model(folder, name, source, signal_bin, deadline, all_out=None):
    """Run the model on the sine and return its bitstream file and the model's own run time. all_out also
    writes the bits with the settling cycles ahead of the record."""
    timeout = remaining(deadline, f"model run {name} at bin {signal_bin}")
    out = folder / f"{name}_bin{signal_bin}.bits"
    command = [sys.executable, str(ROOT / "model" / "run_model.py"), "--build", str(folder / f"model_{name}"),
               *source, "--sine", f"{LEVEL_DBFS:g}", str(signal_bin), str(RECORD), "--settle", str(SETTLE),
               "--timeout", f"{timeout:.0f}", "--out", str(out)]
    if all_out is not None:
        command += ["--all-out", str(all_out)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout + 60)
    if result.returncode != 0:
        raise RuntimeError(f"model run {name} at bin {signal_bin} failed:\n{result.stdout}{result.stderr}")
    printed = characterise.read_printed(result.stdout, ["model_seconds"], f"model run {name}")
    return out, printed["model_seconds"]


def measure(folder, parameters, end):
    """Each bin's corner model and its words, the same with ota1 chopped, then its quantisation-only loop, one at a
    time in the slot. Returns each bin's figures, the worst over the bins, the droops and the model's seconds."""
    measured = {}
    seconds = {"model": 0.0, "chop_model": 0.0, "quantisation_model": 0.0, "decimator": 0.0}
    decimator = decimation.build(folder / "decimator")
    for signal_bin in SIGNAL_BINS:
        all_bits = folder / f"corner_bin{signal_bin}_settled.bits"
        corner_bits, corner_seconds = run_model(folder, "corner", ["--params", str(parameters)], signal_bin, end,
                                                all_out=all_bits)
        chop_bits, chop_seconds = run_model(folder, "corner_chop", ["--params", str(parameters), "--chop"],
                                            signal_bin, end)
        ideal_bits, ideal_seconds = run_model(folder, "ideal", ["--ideal"], signal_bin, end)
        figures = spectrum.measure_file(corner_bits, signal_bin)
        figures.update({chopped(name): value for name, value in spectrum.measure_file(chop_bits, signal_bin).items()})
        floor = spectrum.measure_file(ideal_bits, signal_bin)
        started = time.monotonic()
        words, count = decimation.measure(all_bits, DECIMATION_RATIO, signal_bin, RECORD, folder, decimator,
                                          remaining(end, f"decimator at bin {signal_bin}"))
        seconds["decimator"] += time.monotonic() - started
        measured[signal_bin] = {**figures, "quantisation_sndr_db": floor["sndr_db"],
                                "quantisation_sfdr_db": floor["sfdr_db"],
                                "decimated_sndr_db": words["sndr_db"], "decimated_sfdr_db": words["sfdr_db"],
                                "decimated_signal_dbfs": words["signal_dbfs"],
                                "decimation_loss_db": figures["sndr_db"] - words["sndr_db"],
                                "words_checked": count}
        seconds["model"] += corner_seconds
        seconds["chop_model"] += chop_seconds
        seconds["quantisation_model"] += ideal_seconds
    figures = {name: worst(measured, name) for name in ("sndr_db", "sfdr_db", "sndr_chop_db", "sfdr_chop_db",
                                                        "quantisation_sndr_db", "decimated_sndr_db")}
    figures["decimation_loss_db"] = largest(measured, "decimation_loss_db")
    droops = {ratio: decimation.droop_db(ratio, DROOP_FREQUENCY) for ratio in decimation.RATIOS.values()}
    return measured, figures, droops, seconds


def print_measured(measured, figures, droops):
    for signal_bin in SIGNAL_BINS:
        print(f"bin {signal_bin}: {signal_bin * RATE / RECORD:.1f} Hz")
        for name, value in measured[signal_bin].items():
            print(f"bin{signal_bin}_{name} = {value:.3f}" if name != "words_checked" else
                  f"bin{signal_bin}_{name} = {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    for ratio, value in droops.items():
        print(f"droop_r{ratio}_10khz_db = {value:.3f}")


ERRORS = (characterise.CharacterisationError, decimation.DecimationError, RuntimeError, ValueError, OSError,
          subprocess.TimeoutExpired)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, required=True, help="the bench's limit, as its configuration gives it")
    args = parser.parse_args(argv[1:])
    end = time.monotonic() + 60 * args.minutes
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parameters, result = characterise.parameter_file(folder, end - MODEL_RESERVE)
        measured, figures, droops, seconds = measure(folder, parameters, end)
    except ERRORS as error:
        print(f"model_sndr.py: {error}", file=sys.stderr)
        return 1

    print(f"parameters: {parameters}")
    characterise.print_result(result)
    print_measured(measured, figures, droops)
    print(f"model_seconds = {seconds['model']:.2f}")
    print(f"chop_model_seconds = {seconds['chop_model']:.2f}")
    print(f"quantisation_model_seconds = {seconds['quantisation_model']:.2f}")
    print(f"decimator_seconds = {seconds['decimator']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
