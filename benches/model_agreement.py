#!/usr/bin/env python3
"""Ones density of the whole circuit on transistors against the behavioural model, at three DC inputs."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from count_check import check, counted_edges, decimator_check, latch_check, rising_edges
from count_check import load as load_counter
from drawn_core import flattened, is_extracted
from latch import disturbances
from waves import read_waves

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "modulator_fixture.spice"
RUNNER = ROOT / "model" / "run_model.py"

FULL_SCALE = 0.6
# Inputs spread over full scale that are no simple fraction of it. At -0.5, 0 and +0.5 a
# second-order 1-bit loop falls into the periodic patterns of 1/4, 1/2 and 3/4 and counts
# 64, 128 and 192 almost whatever its non-idealities, so the row could not tell a wrong
# model from a right one. These levels were fixed before any run at them. The model bench
# compares at -0.45, +0.05 and +0.25, where its deck is the density deck itself, and the
# post-layout sweep at -0.45, +0.05 and +0.35.
INPUTS = {"minus_0p45": -0.45, "plus_0p05": 0.05, "plus_0p25": 0.25, "plus_0p35": 0.35}
SWEEP_INPUTS = ("minus_0p45", "plus_0p05", "plus_0p35")
SETTLE_CYCLES = 32
COUNT_CYCLES = 256
STOP_TIME = 113e-6

# the density deck, with the counter's and decimator's co-simulation and the supply currents
DENSITY_DECK = ROOT / "benches" / "modulator_dc.sp"
DENSITY_RUN = ROOT / "benches" / "density_run.spice"
COUNTER_FIXTURE = ROOT / "benches" / "counter_fixture.spice"
COUNTER_CLOCK = ROOT / "benches" / "counter_clock.spice"
LOGIC = ROOT / "build" / "rtl" / "logic.vvp"
POWER = re.compile(r"(?m)^\s*power_mw\s*=\s*(\S+)\s*$")
SIGNALS = ["vdd", "clk", "bit", "xdut.strobe", "xdut.xcomp.ql", "xdut.xcomp.qbl"]

# The bit is sampled 10 ns before each rising clock edge, at the end of the ph2 in which
# the DAC applies it, as the counter's clock does (benches/counter_clock.spice). The
# sample before edge 33 takes the decision of edge 32, the first counted one.
SAMPLE_LEAD = 10e-9
FIRST_COUNTED_EDGE = SETTLE_CYCLES + 1
# closer than this share of vdd to the threshold, the bit is not a clean sample
MARGIN = 0.1

LOG_ERRORS = re.compile(
    r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open input file|undefined parameter|too (few|many) parameters for subcircuit|"
    r"ic on non-existent node|warning from checkvalid")

DECK = """Model agreement, whole circuit at {fraction:+.2f} of full scale, 32 settling and 256 counted cycles
.include "{header}"
.include "{netlist}"
.param supply_start=1 supply_ramp=1n input_diff={input_diff!r} test_level=0
.include "{fixture}"

* chop_en low
vchopen chopsrc 0 0
.options bypass=1

.control
* a configuration may set a step and tolerances of its own for the whole-circuit decks
if $?whole_circuit_options
  option $whole_circuit_options
else
* The regression integrates these decks by Gear's rule, as the density deck. With the
* trapezoidal rule the count at ss_cold sat up to three ones off the post-layout sweep's.
* Reltol 3e-3 and a larger truncation tolerance (trtol 10 and 14) each left a counted bit at
* the threshold at ss_cold on some netlist, so the decks keep the fixture's reltol 2e-3.
  option method=gear
end
save v(vdd) v(clk) v(bit) v(xdut.strobe) v(xdut.xcomp.ql) v(xdut.xcomp.qbl)
if $?whole_circuit_step
  tran 2n {stop!r} 0 $whole_circuit_step
else
  tran 2n {stop!r} 0 5n
end
rusage all
set wr_singlescale
set wr_vecnames
wrdata {waves} v(vdd) v(clk) v(bit) v(xdut.strobe) v(xdut.xcomp.ql) v(xdut.xcomp.qbl)
.endc
.end
"""


# Transistor runs

def write_fixture(folder, netlist):
    """The whole-circuit fixture beside the decks, its start values named as the netlist names them."""
    text = FIXTURE.read_text()
    if is_extracted(Path(netlist).read_text()):
        text = flattened(text)
    include = ".include spice/modulator.spice"
    if text.count(include) != 1:
        raise ValueError(f"{FIXTURE.name} does not include spice/modulator.spice once")
    path = folder / "fixture.spice"
    path.write_text(text.replace(include, f'.include "{ROOT / "spice" / "modulator.spice"}"'))
    return path


def write_deck(folder, name, fraction, header, netlist, fixture):
    deck = folder / f"transistors_{name}.sp"
    deck.write_text(DECK.format(fraction=fraction, header=header, netlist=netlist, input_diff=fraction * FULL_SCALE,
                                fixture=fixture, stop=STOP_TIME, waves=f"transistors_{name}.txt"))
    return deck


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise ValueError(f"{what} does not hold '{old}' once")
    return text.replace(old, new)


def write_density_deck(folder, header, netlist, fixture, fraction=INPUTS["plus_0p25"]):
    """The density deck in folder on the bench's netlist, its includes made absolute and its co-simulation
    pointed at the project's logic. The deck's input must be the agreement's input."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = DENSITY_DECK.read_text()
    given = re.search(r"\binput_diff=(\S+)", text)
    if given is None or abs(float(given.group(1)) - fraction * FULL_SCALE) > 1e-9:
        raise ValueError(f"{DENSITY_DECK.name} does not set input_diff to {fraction * FULL_SCALE:g} V")
    if not LOGIC.is_file():
        raise ValueError(f"no co-simulation logic at {LOGIC}; make rtl builds it")

    # d_cosim takes the logic's path from the folder it runs in, as signoff links it
    link = folder / "logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC)
    counter = replace_once(COUNTER_FIXTURE.read_text(), '"$ROOT/build/rtl/logic.vvp"', '"./logic.vvp"',
                           COUNTER_FIXTURE.name)
    counter = replace_once(counter, ".include benches/counter_clock.spice", f'.include "{COUNTER_CLOCK}"',
                           COUNTER_FIXTURE.name)
    (folder / "counter_fixture.spice").write_text(counter)
    run = replace_once(DENSITY_RUN.read_text(), ".include benches/counter_fixture.spice",
                       f'.include "{folder / "counter_fixture.spice"}"', DENSITY_RUN.name)
    (folder / "density_run.spice").write_text(run)

    # ngspice runs in the folder, so a project include left relative would not be found there
    for name, written in (("counter_fixture.spice", counter), ("density_run.spice", run)):
        for line in written.splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not words[1].strip('"').startswith("/"):
                raise ValueError(f"{name} keeps the relative include {words[1]}")

    lines = text.splitlines()
    body = "\n".join(lines[1:]) + "\n"
    body = replace_once(body, ".include benches/modulator_fixture.spice", f'.include "{fixture}"', DENSITY_DECK.name)
    body = replace_once(body, ".include benches/density_run.spice", f'.include "{folder / "density_run.spice"}"',
                        DENSITY_DECK.name)
    deck = folder / "density.sp"
    deck.write_text("\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"']) + "\n" + body)
    return deck


def density_figures(folder):
    """Figures of a finished density deck in folder: the counted ones of the analog bitstream, the counter's
    count against them, the latch holds, the decimator's words and the power."""
    folder = Path(folder)
    log = folder / "density.log"
    check_log(log)
    powers = POWER.findall(log.read_text(errors="replace"))
    if len(powers) != 1:
        raise ValueError(f"{log.name} prints power_mw {len(powers)} times")
    waves = load_counter(folder / "counter.txt")
    figures = check(waves)
    figures.update(latch_check(folder / "latch.txt", counted_edges(waves)))
    figures.update(decimator_check(folder / "decimator.txt"))
    figures["power_mw"] = float(powers[0])
    return figures


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no simulator log at {path}")
    found = LOG_ERRORS.search(path.read_text(errors="replace"))
    if found:
        line = path.read_text(errors="replace")[found.start():].splitlines()[0].strip()
        raise ValueError(f"{path.name}: {line}")


def load(path):
    """The saved waveforms as {signal: array}, with the time under 't'."""
    return read_waves(path, SIGNALS)


def bit_readings(waves, stop=STOP_TIME):
    """Ones of the latched bit at the counter's edges over the counted window, the counted edges at which the bit
    lies too near the threshold to be read, and the sample times. Those bits are not among the ones."""
    time = waves["t"]
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the run ends at {time[-1] * 1e6:.4g} us, before its stop time of {stop * 1e6:.4g} us")
    vdd = float(np.median(waves["vdd"]))
    if not vdd > 0.5:
        raise ValueError(f"supply of {vdd:.3g} V")
    threshold = vdd / 2

    edges = rising_edges(time, waves["clk"], threshold)
    needed = FIRST_COUNTED_EDGE + COUNT_CYCLES
    if len(edges) < needed:
        raise ValueError(f"the run has {len(edges)} rising clock edges, {needed} needed")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges[:needed]) - period) > 0.01 * period):
        raise ValueError("the clock edges are not evenly spaced")
    samples = edges[FIRST_COUNTED_EDGE:needed] - SAMPLE_LEAD
    if samples[-1] > time[-1]:
        raise ValueError(f"the last counted sample at {samples[-1] * 1e6:.4g} us lies after the run")

    levels = np.interp(samples, time, waves["bit"])
    unclear = np.abs(levels - threshold) < MARGIN * vdd
    ones = np.count_nonzero((levels > threshold) & ~unclear)
    return int(ones), int(np.count_nonzero(unclear)), samples


def counted_ones(waves, stop=STOP_TIME):
    """Ones of the latched bit over the counted window, every counted bit clear of the threshold."""
    ones, unclear, samples = bit_readings(waves, stop)
    if unclear:
        vdd = float(np.median(waves["vdd"]))
        raise ValueError(f"the bit is within {MARGIN * vdd:.3g} V of the threshold at {unclear} counted edges")
    return ones, samples


def latch_disturbed(waves, samples):
    """Counted decisions in which the SR latch left a rail after settling."""
    vdd = float(np.median(waves["vdd"]))
    count, _ = disturbances(waves["t"], waves["xdut.strobe"], waves["xdut.xcomp.ql"], waves["xdut.xcomp.qbl"],
                            vdd, samples)
    return count


def run_transistors(folder, name, header, netlist, fixture):
    """One deck on one thread, to its end. Returns the exit code, the log and the seconds it took."""
    deck = write_deck(folder, name, INPUTS[name], header, netlist, fixture)
    log = folder / f"transistors_{name}.log"
    start = time.monotonic()
    with open(log, "w") as stream:
        code = subprocess.call(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=stream, stderr=subprocess.STDOUT)
    return code, log, time.monotonic() - start


def run_decks(folder, header, netlist, names):
    """Run each input's deck, one after another in the bench's job slot: {name: (exit code, log, seconds)}."""
    fixture = write_fixture(folder, netlist)
    return {name: run_transistors(folder, name, header, netlist, fixture) for name in names}


def read_transistors(folder, name, code, log):
    """The lowest and highest density that a finished deck's counted bits can be read as, its unclear bits and its
    latch disturbances."""
    if code != 0:
        raise ValueError(f"ngspice exited with {code}, see {Path(log).name}")
    check_log(log)
    waves = load(Path(folder) / f"transistors_{name}.txt")
    ones, unclear, samples = bit_readings(waves)
    return (ones / COUNT_CYCLES, (ones + unclear) / COUNT_CYCLES), unclear, latch_disturbed(waves, samples)


def transistor_readings(folder, header, netlist, names=SWEEP_INPUTS):
    """Run the decks and return, for each input, the lowest and highest density that its counted bits can be read
    as, its unclear bits, its latch disturbances, its run time and its simulator log."""
    results = run_decks(folder, header, netlist, names)
    readings, unclear, disturbed, seconds, logs, failures = {}, {}, {}, {}, {}, []
    for name in names:
        code, logs[name], seconds[name] = results[name]
        try:
            readings[name], unclear[name], disturbed[name] = read_transistors(folder, name, code, logs[name])
        except ValueError as error:
            failures.append(f"transistors at {INPUTS[name]:+.2f} of full scale: {error}")
    if failures:
        raise ValueError("; ".join(failures))
    return readings, unclear, disturbed, seconds, logs


def transistor_densities(folder, header, netlist, names=SWEEP_INPUTS):
    """Run the decks and return their densities, latch disturbances and run times. A counted bit too near the
    threshold fails its input here."""
    readings, unclear, disturbed, seconds, _ = transistor_readings(folder, header, netlist, names)
    failures = [f"transistors at {INPUTS[name]:+.2f} of full scale: the bit is within {MARGIN:g} of vdd of the "
                f"threshold at {unclear[name]} counted edges" for name in names if unclear[name]]
    if failures:
        raise ValueError("; ".join(failures))
    return {name: readings[name][0] for name in names}, disturbed, seconds


# Model runs

def read_bitstream(path, cycles=COUNT_CYCLES):
    """Ones of a bitstream that the model wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no bitstream at {path}")
    lines = path.read_text().splitlines()
    header = f"# modulator bitstream cycles={cycles} fs=2560000"
    if not lines or lines[0] != header:
        raise ValueError(f"{path.name}: the header is not '{header}'")
    bits = lines[1:]
    if len(bits) != cycles or any(bit not in ("0", "1") for bit in bits):
        raise ValueError(f"{path.name}: {len(bits)} lines where {cycles} lines of 0 or 1 were expected")
    return bits.count("1")


def runner_figures(text):
    """model_ones and model_seconds from the runner's output. Both must be there."""
    figures = {}
    for name in ("model_ones", "model_seconds"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise ValueError(f"the model runner printed {name} {len(found)} times")
        figures[name] = float(found[0])
    return figures


def model_densities(folder, parameters, names=SWEEP_INPUTS):
    densities, seconds = {}, {}
    for name in names:
        fraction = INPUTS[name]
        out = folder / f"model_{name}.txt"
        command = [sys.executable, str(RUNNER), "--build", str(folder / "model"), "--params", str(parameters),
                   "--dc", repr(fraction), str(COUNT_CYCLES), "--settle", str(SETTLE_CYCLES), "--out", str(out)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise ValueError(f"model at {fraction:+.2f} of full scale: {(result.stdout + result.stderr).strip()}")
        figures = runner_figures(result.stdout)
        ones = read_bitstream(out)
        if ones != figures["model_ones"]:
            raise ValueError(f"model at {fraction:+.2f} of full scale: {ones} ones in the file, {figures['model_ones']:g} printed")
        densities[name] = ones / COUNT_CYCLES
        seconds[name] = figures["model_seconds"]
    return densities, seconds


# Comparison

def density_error(transistors, model, names=SWEEP_INPUTS):
    """Largest |model - transistors| over the inputs. Every input needs both densities. A transistor density may
    be a pair of readings, lowest and highest, and then the worse of the two counts."""
    def readings(name):
        value = transistors.get(name, np.nan)
        return tuple(value) if isinstance(value, tuple) else (value,)

    missing = [f"{kind} density at {name}" for name in names
               for kind, values in (("transistor", readings(name)), ("model", (model.get(name, np.nan),)))
               if not all(np.isfinite(values))]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return max(abs(model[name] - reading) for name in names for reading in readings(name))


def corner_parameters(folder, given, deadline=None):
    """The model's parameter file: the one given, or the corner's own from the block decks, each deck to be
    done by deadline (time.monotonic)."""
    if given:
        path = Path(given)
        if not path.is_file():
            raise ValueError(f"no parameter file at {path}")
        return path
    try:
        from characterise import CharacterisationError, parameter_file, print_result
    except ImportError as error:
        raise ValueError(f"the characterisation cannot be loaded: {error}") from None
    if deadline is None:
        raise ValueError("the characterisation needs the bench's limit (--minutes)")
    try:
        path, result = parameter_file(folder / "characterisation", deadline)
    except CharacterisationError as error:
        raise ValueError(f"characterisation: {error}") from None
    # the decks' seconds and iterations, and the run behind the injection curve
    print_result(result)
    return path


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file to run the model with in place of the corner's characterisation")
    parser.add_argument("--input", choices=sorted(INPUTS), help="one of the three inputs alone, for a bench of its own")
    parser.add_argument("--minutes", type=float, help="the bench's limit, as its configuration gives it")
    args = parser.parse_args(argv[1:])
    # the transistor runs that follow have no limit of their own, so the characterisation may use the bench's
    deadline = time.monotonic() + 60 * args.minutes if args.minutes else None
    names = (args.input,) if args.input else SWEEP_INPUTS
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as error:
        print(f"model agreement: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        parameters = corner_parameters(folder, args.params, deadline)
        sys.stdout.flush()

        transistors, disturbed, transistor_seconds = transistor_densities(folder, header, netlist, names)
        for name in names:
            print(f"transistor_density_{name} = {transistors[name]:.8f}")
        print(f"latch_disturbed = {sum(disturbed.values())}")
        print(f"transistor_seconds = {sum(transistor_seconds.values()):.1f}", flush=True)

        model, model_seconds = model_densities(folder, parameters, names)
        for name in names:
            print(f"model_density_{name} = {model[name]:.8f}")
        print(f"model_seconds = {max(model_seconds.values()):.2f}")

        print(f"density_error = {density_error(transistors, model, names):.8f}")
    except (ValueError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"model agreement failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
