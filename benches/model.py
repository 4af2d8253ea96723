#!/usr/bin/env python3
"""The behavioural model at one corner: one characterisation, the injection rows of its injection run, the SNDR and
SFDR at three signal bins with chop_en low and high, and the ones density against the transistors at three DC
inputs, the density deck at +0.25 of full scale among them."""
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
import lanes  # noqa: E402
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


# The three agreement inputs. The deck at +0.25 is the density deck, which also gives the density, power and
# count rows. The first lane characterises, runs the model and then its own deck; the second starts at once
# on a core token with the density deck and then the third. Without a token by the time the first lane is
# through its own deck, the first lane runs them after it.
AGREEMENT_INPUTS = ("minus_0p45", "plus_0p05", "plus_0p25")
DENSITY_INPUT = "plus_0p25"
FIRST_LANE = ("plus_0p05",)
SECOND_LANE = ("plus_0p25", "minus_0p45")
# time kept after the last deck for reading the waves
ANALYSIS_SECONDS = 120


def deck_iterations(log):
    """Transient and total Newton iterations of one deck's log."""
    return characterise.iterations(Path(log).read_text(errors="replace"), Path(log).name)


def start_decks(folder, header, netlist, pool, deadline, corner=None):
    """The whole-circuit decks written and their lanes started: the second lane takes a token from pool at
    once, and marks the pool with done.CORNER when it has ended."""
    fixture = agreement.write_fixture(folder, netlist)

    def deck(name):
        if name == DENSITY_INPUT:
            path = agreement.write_density_deck(folder / "density", header, netlist, fixture)
        else:
            path = agreement.write_deck(folder, name, agreement.INPUTS[name], header, netlist, fixture)
        return name, lambda end, stop: lanes.run_deck(path.parent, path, end, stop)

    marker = Path(pool) / f"done.{corner}" if pool and corner else None
    runs = lanes.Lanes([deck(name) for name in FIRST_LANE], [deck(name) for name in SECOND_LANE], pool, deadline,
                       marker)
    runs.start_second()
    return runs


def read_decks(folder, results):
    """Readings, unclear bits, latch disturbances and logs of the finished decks, and the density deck's own
    figures. A bit too near the threshold in the density deck fails its count check, as it always has."""
    readings, unclear, disturbed, logs, failures, density = {}, {}, {}, {}, [], {}
    for name in AGREEMENT_INPUTS:
        code, logs[name], _ = results[name]
        where = f"transistors at {agreement.INPUTS[name]:+.2f} of full scale"
        try:
            if name == DENSITY_INPUT:
                if code != 0:
                    raise ValueError(f"ngspice exited with {code}, see {Path(logs[name]).name}")
                density = agreement.density_figures(folder / "density")
                ones = density["bitstream_ones"]
                readings[name] = (ones / agreement.COUNT_CYCLES,) * 2
                unclear[name], disturbed[name] = 0, density["latch_disturbed"]
            else:
                readings[name], unclear[name], disturbed[name] = agreement.read_transistors(folder, name, code,
                                                                                            logs[name])
        except ValueError as error:
            failures.append(f"{where}: {error}")
    if failures:
        raise ValueError("; ".join(failures))
    return readings, unclear, disturbed, logs, density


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
    # the Makefile's pool of core tokens; with none, every deck runs in the first lane
    pool = os.environ.get("MODEL_TOKENS") or None
    try:
        runs = start_decks(folder, header, netlist, pool, end - ANALYSIS_SECONDS, os.environ.get("SIGNOFF_CORNER"))
    except (ValueError, OSError, lanes.LaneError) as error:
        print(f"model.py: whole circuit: {error}", file=sys.stderr)
        return 1

    try:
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
            model, dc_seconds = agreement.model_densities(folder, parameters, AGREEMENT_INPUTS)
        except sndr.ERRORS as error:
            print(f"model.py: model runs: {error}", file=sys.stderr)
            return 1
        model_wall = time.monotonic() - started
        sndr.print_measured(measured, spectra, droops)
        for name in AGREEMENT_INPUTS:
            print(f"model_density_{name} = {model[name]:.8f}")
        print(f"sine_model_seconds = {seconds['model']:.2f}")
        print(f"chop_model_seconds = {seconds['chop_model']:.2f}")
        print(f"quantisation_model_seconds = {seconds['quantisation_model']:.2f}")
        print(f"decimator_seconds = {seconds['decimator']:.2f}")
        print(f"dc_model_seconds = {sum(dc_seconds.values()):.2f}")
        print(f"model_runs_seconds = {model_wall:.1f}", flush=True)

        # whole circuit at the three DC inputs, in two lanes
        # A bit too near the threshold is read both ways, and the worse reading sets the error, so
        # that it voids none of the rows above. The printed density reads it as a zero.
        try:
            results, lane_of = runs.finish()
            readings, unclear, disturbed, logs, density = read_decks(folder, results)
            error = agreement.density_error(readings, model, AGREEMENT_INPUTS)
            cost = {name: deck_iterations(log) for name, log in logs.items()}
        except (ValueError, OSError, lanes.LaneError, characterise.CharacterisationError) as failure:
            print(f"model.py: whole circuit: {failure}", file=sys.stderr)
            return 1
        for name in AGREEMENT_INPUTS:
            print(f"transistor_density_{name} = {readings[name][0]:.8f}")
            print(f"unclear_bits_{name} = {unclear[name]}")
        print(f"unclear_bits = {sum(unclear.values())}")
        print(f"latch_disturbed = {sum(disturbed.values())}")

        # the density deck's own rows
        print(f"counter_count = {density['counter_count']}")
        print(f"count_error = {density['count_error']}")
        print(f"power_mw = {density['power_mw']:.6g}")
        for name in ("decimated_words", "decimator_wrong_words", "decimator_error"):
            print(f"{name} = {density[name]}")
        print(f"decimated_density = {density['decimated_density']:.6g}")
        print(f"density_latch_disturbed = {density['latch_disturbed']}")
        print(f"density_latch_excursion_pct = {density['latch_excursion_pct']:.6g}")

        # cost by deck and lane
        for name in AGREEMENT_INPUTS:
            print(f"deck_lane_{name} = {lane_of[name]}")
            print(f"deck_seconds_{name} = {results[name][2]:.1f}")
            print(f"deck_transient_iterations_{name} = {cost[name][0]}")
        characterised = sum(value[0] for value in result.iterations.values())
        for lane in (1, 2):
            decks = sum(cost[name][0] for name in AGREEMENT_INPUTS if lane_of[name] == lane)
            print(f"lane{lane}_transient_iterations = {decks + (characterised if lane == 1 else 0)}")
        print(f"whole_circuit_seconds = {sum(result[2] for result in results.values()):.1f}")
        print(f"whole_circuit_transient_iterations = {sum(value[0] for value in cost.values())}")
        print(f"whole_circuit_iterations = {sum(value[1] for value in cost.values())}")
        print(f"density_error = {error:.8f}")
        return 0
    finally:
        # a failure anywhere stops the second lane's deck, so no simulation outlives the bench
        runs.close()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except subprocess.TimeoutExpired as expired:
        print(f"model.py: {expired}", file=sys.stderr)
        sys.exit(1)
