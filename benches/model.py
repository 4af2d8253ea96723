#!/usr/bin/env python3
"""The behavioural model at one corner: one characterisation, the injection rows of its injection run, the SNDR and
SFDR at three signal bins with chop_en low and high, and the ones density against the transistors at three DC
inputs."""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent / "model"))
import characterise  # noqa: E402
import injection  # noqa: E402
import model_agreement as agreement  # noqa: E402
import model_sndr as sndr  # noqa: E402

# The injection deck's figures under the names that the model bench prints. Its deviation is the
# characterisation's own injection_deviation_uv, so it is not printed twice.
INJECTION_NAMES = {"dac_level_v": "injection_dac_level_v", "leakage": "injection_leakage",
                   "deviation_uv": None, "plate_deviation_uv": "injection_plate_deviation_uv",
                   "cycle_spread_uv": "injection_cycle_spread_uv"}


def injection_figures(folder, vdd):
    """The injection deck's analysis of the characterisation's own run."""
    try:
        note, lines, figures = injection.analyse(folder / characterise.INJECTION_WAVES, vdd, folder / "injection.log")
    except ValueError as error:
        raise characterise.CharacterisationError(f"injection.sp: {error}") from None
    kept = {name: figure for name, figure in figures.items() if INJECTION_NAMES.get(name, name)}
    return note, lines, kept


def whole_circuit_cost(logs):
    """Transient and total Newton iterations of the whole-circuit decks, summed."""
    transient = total = 0
    for name, log in logs.items():
        counted = characterise.iterations(Path(log).read_text(errors="replace"), log.name)
        transient += counted[0]
        total += counted[1]
    return transient, total


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, required=True, help="the bench's limit, as its configuration gives it")
    args = parser.parse_args(argv[1:])
    end = time.monotonic() + 60 * args.minutes
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model.py: the corner's environment is incomplete ({error})", file=sys.stderr)
        return 1

    # characterisation and its injection run
    try:
        parameters, result = characterise.parameter_file(folder / "characterisation", end)
        note, lines, figures = injection_figures(folder / "characterisation", vdd)
    except (characterise.CharacterisationError, OSError) as error:
        print(f"model.py: characterisation: {error}", file=sys.stderr)
        return 1
    print(f"parameters: {parameters}")
    characterise.print_result(result)
    injection.print_figures(note, lines, figures, INJECTION_NAMES)
    sys.stdout.flush()

    # model runs: the sine at three bins, then the three DC inputs
    started = time.monotonic()
    try:
        measured, spectra, droops, seconds = sndr.measure(folder, parameters, end)
        model, dc_seconds = agreement.model_densities(folder, parameters)
    except sndr.ERRORS as error:
        print(f"model.py: model runs: {error}", file=sys.stderr)
        return 1
    model_wall = time.monotonic() - started
    sndr.print_measured(measured, spectra, droops)
    for name in agreement.INPUTS:
        print(f"model_density_{name} = {model[name]:.8f}")
    print(f"sine_model_seconds = {seconds['model']:.2f}")
    print(f"chop_model_seconds = {seconds['chop_model']:.2f}")
    print(f"quantisation_model_seconds = {seconds['quantisation_model']:.2f}")
    print(f"decimator_seconds = {seconds['decimator']:.2f}")
    print(f"dc_model_seconds = {sum(dc_seconds.values()):.2f}")
    print(f"model_runs_seconds = {model_wall:.1f}", flush=True)

    # whole circuit at the three DC inputs, one deck after another in the slot
    # A bit too near the threshold is read both ways, and the worse reading sets the error, so
    # that it voids none of the rows above. The printed density reads it as a zero.
    try:
        readings, unclear, disturbed, deck_seconds, logs = agreement.transistor_readings(folder, header, netlist)
        transient, total = whole_circuit_cost(logs)
        error = agreement.density_error(readings, model)
    except (ValueError, OSError, characterise.CharacterisationError) as failure:
        print(f"model.py: whole circuit: {failure}", file=sys.stderr)
        return 1
    for name in agreement.INPUTS:
        print(f"transistor_density_{name} = {readings[name][0]:.8f}")
        print(f"unclear_bits_{name} = {unclear[name]}")
    print(f"unclear_bits = {sum(unclear.values())}")
    print(f"latch_disturbed = {sum(disturbed.values())}")
    print(f"whole_circuit_seconds = {sum(deck_seconds.values()):.1f}")
    print(f"whole_circuit_transient_iterations = {transient}")
    print(f"whole_circuit_iterations = {total}")
    print(f"density_error = {error:.8f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except subprocess.TimeoutExpired as expired:
        print(f"model.py: {expired}", file=sys.stderr)
        sys.exit(1)
