#!/usr/bin/env python3
"""Block figures of the modulator at one corner, written as a parameter file for the behavioural model."""
import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import injection  # noqa: E402
import offset  # noqa: E402

PERIOD = 390.625e-9
FIRST_EDGE = 50e-9
INPUT_COMMON_MODE = 0.45
REFERENCE = 0.6
COMPARATOR_COMMON_MODE = 0.9
# One deck at a time: a command bench holds one of signoff's job slots, so the simulations
# running at once stay within the -j that the Makefile gives, itself within the machine's cores.
JOBS = 1

# MIM unit of the loop capacitors
UNIT_SIDE = "11.03"

# the first integrator's injection deck, run here at the corner on the bench's own netlist
INJECTION_DECK = BENCHES / "injection.sp"
INJECTION_WAVES = "injection.txt"

# the offset decks with chop_en low and high, nominal devices
OFFSET_DECKS = {"offset": ("offset.sp", "offset.txt"), "offset_chop": ("offset_chop.sp", "offset_chop.txt")}

# S1 fit sweep, as characterise_switch.sp runs it
DRAIN_OFFSET = 5e-3
SOURCE_STEP = 0.05
SOURCE_TOP = 0.8
GATE_STEP = 0.005
GATE_TOP = 1.5
SIGNAL_SOURCES = (0.15, 0.75)
SURFACE_POTENTIALS = np.arange(0.2, 1.5005, 0.001)

# sampling network run, differential input of each cycle as characterise_sampling.sp steps it
# Two cycles at zero let the CMFB and the bias settle. Then full-scale inputs against
# the opposite DAC level give output steps of 0.3 V, and inputs 0.1 V short of the DAC
# level give steps of 25 mV, which stay linear.
SAMPLING_INPUTS = (0.0, 0.0, -0.6, 0.6, 0.5, -0.5)
WARM_CYCLES = 2
LARGE_CYCLES = (2, 3)
SMALL_CYCLES = (4, 5)
FINAL_BEFORE_PH2_END = 2e-9
U_WINDOW = (1.3, 1.0)
SLEW_PROGRESS = (0.3, 0.7)
SETTLE_ERRORS = (0.5, 0.05)

# OTA DC sweep, as characterise_ota1.sp and characterise_ota2.sp run it
# Every point needs gmin stepping. On ota1 at ss_cold 0.02 V steps gave the gain within
# 0.002 dB of 0.01 V steps and the same swing, in 0.6 times the time.
TARGET_SPAN = 1.2
TARGET_STEP = 0.02
GAIN_SPACING = 2
SWING_GAIN_DROP_DB = 20.0

# .noise
WHITE_FREQUENCY = 1e6
NOISE_BAND = (1.0, 10e3)

# comparator ramp of characterise_comparator.sp, in strobes
RAMP_SPAN = 0.5e-3
RAMP_STROBES = 20
RAMP_HOLD = 4
STROBE_HIGH = 60e-9

# injection bench inputs, differential
INJECTION_INPUTS = (0.0, 0.2, 0.4, 0.5, 0.55, 0.6, -0.2, -0.4, -0.5, -0.55, -0.6)

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                        re.IGNORECASE | re.MULTILINE)
FALLBACK_NOTE = "Transient op started"
SOLUTION_MARK = "Initial Transient Solution"
TRANSIENT_ITERATIONS = re.compile(r"(?m)^\s*Transient iterations\s*=\s*(\d+)\s*$")
TOTAL_ITERATIONS = re.compile(r"(?m)^\s*Total iterations\s*=\s*(\d+)\s*$")
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CharacterisationError(RuntimeError):
    pass


# Simulator output

def check_log(text, deck):
    """Raise if the log of a deck shows an error, a stopped analysis, or a last transient run whose operating point
    fell back to a transient one."""
    found = ERROR_LINE.search(text)
    if found:
        end = text.find("\n", found.end())
        line = text[text.rfind("\n", 0, found.start()) + 1:end if end >= 0 else len(text)]
        raise CharacterisationError(f"{deck}: simulator reports '{line.strip()}'")

    # A seeding run before the measured one may fall back, the measured run itself must not.
    parts = text.split(SOLUTION_MARK)
    if len(parts) >= 2 and FALLBACK_NOTE in parts[-2]:
        raise CharacterisationError(f"{deck}: the operating point was only reached through the transient fallback")


def read_printed(text, names, deck):
    """Values of the named scalars that a deck printed as 'name = value'. Each must appear exactly once."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match is None or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise CharacterisationError(f"{deck}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise CharacterisationError(f"{deck}: {name} = '{value}' is not a number") from None
        if not math.isfinite(number):
            raise CharacterisationError(f"{deck}: {name} = {value} is not finite")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacterisationError(f"{deck}: no value printed for {', '.join(missing)}")
    return values


def read_table(path, columns, minimum_rows=3):
    """A wrdata file as {column: array}, with the first scale column under 'x'. wrdata writes a scale and a value
    for each vector."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no data file at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharacterisationError(f"unreadable data file {path}: {error}") from None
    if table.shape[1] != 2 * len(columns) or table.shape[0] < minimum_rows:
        raise CharacterisationError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, "
                                    f"expected pairs for {len(columns)} vectors")
    if not np.all(np.isfinite(table)):
        raise CharacterisationError(f"{path} holds values that are not finite")
    data = {"x": table[:, 0]}
    data.update({name: table[:, 2 * k + 1] for k, name in enumerate(columns)})
    return data


def write_spice_init(folder):
    """The start-up lines in folder, replaced whole and only when they differ."""
    # Decks of one folder start side by side, and a rewrite in place leaves the file
    # empty for a moment: a deck that read it then ran without hsa and stopped on the
    # kit's 'Dsub is negative'.
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == SPICE_INIT:
        return
    temporary = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(SPICE_INIT)
    os.replace(temporary, path)


def run_deck(folder, name, text, deadline, simulator="ngspice"):
    """Run one deck in folder on one thread, to be done by deadline (time.monotonic), and return its log and
    wall time."""
    folder = Path(folder)
    timeout = deadline - time.monotonic()
    if timeout <= 0:
        raise CharacterisationError(f"{name}.sp: the bench's time is used up before it starts")
    write_spice_init(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    start = time.monotonic()
    try:
        result = subprocess.run([simulator, "-b", deck.name, "-o", log.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{name}.sp did not finish within the {timeout:.0f} s left to the bench") from None
    elapsed = time.monotonic() - start
    output = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        tail = "\n".join((output + result.stdout + result.stderr).strip().splitlines()[-5:])
        raise CharacterisationError(f"{name}.sp: ngspice exited with {result.returncode}\n{tail}")
    check_log(output, f"{name}.sp")
    return output, elapsed


def iterations(text, deck):
    """Transient and total Newton iterations that a deck's log prints, summed over its rusage reports."""
    transient = [int(value) for value in TRANSIENT_ITERATIONS.findall(text)]
    total = [int(value) for value in TOTAL_ITERATIONS.findall(text)]
    if not total:
        raise CharacterisationError(f"{deck}: the log prints no iterations")
    return sum(transient), sum(total)


# Netlist

def device_line(netlist_text, subcircuit, instance):
    """Parameters of one instance line inside a subcircuit of the netlist, as {key: text}, with 'model'."""
    for words in subcircuit_lines(netlist_text, subcircuit):
        if words[0] == instance:
            model = next((w for w in words[1:] if "=" not in w and w.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise CharacterisationError(f"{instance} in {subcircuit} names no kit device")
            geometry = dict(w.split("=", 1) for w in words if "=" in w)
            geometry["model"] = model
            return geometry
    raise CharacterisationError(f"the netlist has no {instance} in subcircuit {subcircuit}")


def subcircuit_lines(netlist_text, subcircuit):
    """The instance lines of one subcircuit, each as its words with continuation lines joined."""
    inside, lines = False, []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and lines:
            lines[-1] += " ".join(words)[1:].split()
        else:
            lines.append(words)
    return lines


def switch_fingers(netlist_text, subcircuit, gate, first, second):
    """One device from the parallel fingers of a switch in an extracted netlist, where each finger is an
    instance of its own between first and second with its gate on gate (or several fingers are one line with
    nf): the widths and the junctions of each side summed, nf the number of fingers. ad and pd are those of
    first, as and ps those of second."""
    fingers = [words for words in subcircuit_lines(netlist_text, subcircuit)
               if len(words) > 4 and words[2] == gate and {words[1], words[3]} == {first, second}]
    if not fingers:
        raise CharacterisationError(f"{subcircuit} has no device from {first} to {second} with its gate on {gate}")
    models = {next((w for w in words[4:] if w.startswith("sky130_fd_pr__")), None) for words in fingers}
    if len(models) != 1 or None in models:
        raise CharacterisationError(f"the fingers on {gate} in {subcircuit} are not one kit device ({models})")
    sizes = [dict(w.split("=", 1) for w in words if "=" in w) for words in fingers]
    lengths = {size.get("l") for size in sizes}
    if len(lengths) != 1 or None in lengths:
        raise CharacterisationError(f"the fingers on {gate} in {subcircuit} differ in length ({lengths})")
    try:
        width = sum(float(size["w"]) * float(size.get("m", "1")) for size in sizes)
        junction = {first: [0.0, 0.0], second: [0.0, 0.0]}
        for words, size in zip(fingers, sizes):
            scale = float(size.get("m", "1"))
            junction[words[1]][0] += float(size["ad"]) * scale
            junction[words[1]][1] += float(size["pd"]) * scale
            junction[words[3]][0] += float(size["as"]) * scale
            junction[words[3]][1] += float(size["ps"]) * scale
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"a finger on {gate} in {subcircuit} lacks a size ({error})") from None
    # a finger line may already stand for several (nf), as in a netlist with its parallel fingers merged
    count = sum(int(float(size.get("m", "1"))) * int(float(size.get("nf", "1"))) for size in sizes)
    return {"model": models.pop(), "w": f"{width:g}", "l": lengths.pop(), "nf": str(count),
            "ad": f"{junction[first][0]:g}", "pd": f"{junction[first][1]:g}",
            "as": f"{junction[second][0]:g}", "ps": f"{junction[second][1]:g}"}


def s1_geometry(netlist_text):
    """S1 of the positive side as the netlist gives it: its schematic line xs1p, or, in an extracted
    integrator1, its fingers from inp to topp on gatep."""
    if any(words[0] == "xs1p" for words in subcircuit_lines(netlist_text, "integrator1")):
        return device_line(netlist_text, "integrator1", "xs1p")
    return switch_fingers(netlist_text, "integrator1", "gatep", "inp", "topp")


def inner_node(netlist_text, subcircuit, path):
    """The name of a node inside a subcircuit's own subcircuits: the hierarchical path (xcmfb.xoutp.top) in
    a schematic, or in the flat extracted netlist the same path with underscores (xcmfb_xoutp_top), which
    is how the extraction names the nets of the schematic's inner instances."""
    flat = path.replace(".", "_")
    nets = {word for words in subcircuit_lines(netlist_text, subcircuit) for word in words[1:] if "=" not in word}
    return flat if flat in nets else path


def capacitor_units(netlist_text, subcircuit, first, second):
    """Number of 250 fF MIM units between two nodes of a subcircuit, each instance counted m times."""
    count = 0
    for words in subcircuit_lines(netlist_text, subcircuit):
        if len(words) < 3 or "sky130_fd_pr__cap_mim_m3_1" not in words or {words[1], words[2]} != {first, second}:
            continue
        size = dict(w.split("=", 1) for w in words if "=" in w)
        if (size.get("w"), size.get("l")) != (UNIT_SIDE, UNIT_SIDE):
            raise CharacterisationError(f"{words[0]} in {subcircuit} is {size.get('w')} by {size.get('l')} um, "
                                        f"not the {UNIT_SIDE} um unit")
        count += int(size.get("m", "1"))
    if count == 0:
        raise CharacterisationError(f"{subcircuit} has no MIM unit between {first} and {second}")
    return count


def loop_capacitors(netlist_text):
    """Units of each loop capacitor, the mean of both sides, from the integrators' schematics."""
    pairs = {"cs1": ("integrator1", "topp", "botp", "topn", "botn"),
             "cint1": ("integrator1", "sump", "outp", "sumn", "outn"),
             "cs2": ("integrator2", "topsp", "botsp", "topsn", "botsn"),
             "cd2": ("integrator2", "topdp", "botdp", "topdn", "botdn"),
             "cint2": ("integrator2", "sump", "outp", "sumn", "outn")}
    units = {}
    for name, (cell, a, b, c, d) in pairs.items():
        units[name] = (capacitor_units(netlist_text, cell, a, b) + capacitor_units(netlist_text, cell, c, d)) / 2
    return units


def first_definition_note(netlist_text, subcircuit):
    """The comment line just above the first definition of a subcircuit, which names its source."""
    note = ""
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == subcircuit:
            return note
        if line.startswith("*"):
            note = line.lstrip("* ").strip()
    raise CharacterisationError(f"the netlist defines no {subcircuit}")


# Decks

def deck_file(name):
    path = BENCHES / name
    if not path.is_file():
        raise CharacterisationError(f"no deck file at {path}")
    return path.read_text()


def defined_subcircuits(text):
    return {words[1] for words in (line.split() for line in text.splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def inlined(path, defined, seen=None):
    """The lines of a project SPICE file with its own includes inlined, less every subcircuit that is
    already defined."""
    # ngspice keeps the first definition of a subcircuit, so a second copy would be
    # ignored anyway; dropping it keeps the deck as signoff writes its run.sp.
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise CharacterisationError(f"no file {path} to include")
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            lines += inlined(path.parent / words[1].strip("\"'"), defined, seen)
            continue
        if keyword == ".subckt":
            skipping = words[1] in defined
            defined.add(words[1])
        if not skipping:
            lines.append(line)
        if keyword == ".ends":
            skipping = False
    return lines


INNER_PATH = re.compile(r"\bxdut\.(\w+(?:\.\w+)+)")


def inner_nodes(text, netlist_text):
    """The deck with every node path below xdut named as the netlist's integrator1 has it."""
    return INNER_PATH.sub(lambda match: "xdut." + inner_node(netlist_text, "integrator1", match.group(1)), text)


def assemble(deck_text, header, netlist, netlist_text, parameters=None):
    """A runnable deck: the title line, the corner's header and netlist, the parameters that the script
    gives, then the deck's own lines with the project's includes inlined, $ROOT given and its inner nodes
    named as the netlist has them."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise CharacterisationError("a deck must begin with its title line")
    defined = defined_subcircuits(netlist_text)
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            body += inlined(ROOT / words[1].strip("\"'"), defined)
        else:
            body.append(line)
    head = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    if parameters:
        head.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    # $ROOT names the project's root in a deck, as signoff gives it
    text = "\n".join(head + body).replace("$ROOT", str(ROOT))
    return inner_nodes(text + "\n", netlist_text)


def with_iterations(deck_text):
    """The deck with rusage at the end of each run of its control block, unless it prints its own."""
    # reset starts ngspice's counts again, so the counts printed before each reset and at
    # the end add up to the deck's whole cost even where two analyses share a count
    if re.search(r"(?im)^\s*rusage\b", deck_text):
        return deck_text
    lines, inside = [], False
    for line in deck_text.splitlines():
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".control":
            inside = True
        elif inside and keyword in ("reset", ".endc"):
            lines.append("rusage all")
            inside = keyword != ".endc"
        lines.append(line)
    return "\n".join(lines) + "\n"


S1_SIZE = ("w", "l", "nf", "ad", "as", "pd", "ps")
S1_MODEL = "sky130_fd_pr__nfet_01v8_lvt"


def switch_parameters(geometry):
    """S1's size as the switch deck's parameters."""
    if geometry["model"] != S1_MODEL:
        raise CharacterisationError(f"the switch deck is written for {S1_MODEL}, the netlist's S1 is {geometry['model']}")
    missing = [key for key in S1_SIZE if key not in geometry]
    if missing:
        raise CharacterisationError(f"the netlist's S1 gives no {', '.join(missing)}")
    return {f"s1_{key}": geometry[key] for key in S1_SIZE}


def block_decks(header, netlist, netlist_text, geometry):
    """{name: deck text} of the block decks, in the order they run."""
    def deck(name, parameters=None):
        return assemble(deck_file(f"characterise_{name}.sp"), header, netlist, netlist_text, parameters)

    decks = {"sampling": deck("sampling"), "ota1_dc": deck("ota1"), "ota2_dc": deck("ota2"),
             "switch": deck("switch", switch_parameters(geometry)), "comparator": deck("comparator")}
    for name, (deck_name, _) in OFFSET_DECKS.items():
        decks[name] = with_iterations(assemble(deck_file(deck_name), header, netlist, netlist_text))
    decks["injection"] = with_iterations(assemble(INJECTION_DECK.read_text(), header, netlist, netlist_text))
    return decks


SAMPLING_COLUMNS = ["clk", "outp", "outn", "inpsrc", "innsrc", "dp", "ph1", "ph1d", "ph2", "gatep", "gaten", "vocm"]
COMPARATOR_COLUMNS = ["inpsrc", "innsrc", "strobe", "q"]


def sampling_knots(sign, inputs=SAMPLING_INPUTS):
    """PWL knots of one side of the sampling deck's input, as the deck must hold them."""
    points, level = [(0.0, INPUT_COMMON_MODE)], INPUT_COMMON_MODE
    for k, x in enumerate(inputs):
        change = (FIRST_EDGE + k * PERIOD) + 1e-9
        points.append((change - 1e-9, level))
        level = INPUT_COMMON_MODE + sign * x / 2
        points.append((change, level))
    return points


def comparator_knots(sign):
    """PWL knots of one side of the comparator deck's ramp: hold low, up, hold high, down."""
    strobes = [(0.0, -RAMP_SPAN), (RAMP_HOLD - 0.5, -RAMP_SPAN), (RAMP_HOLD - 0.5 + RAMP_STROBES, RAMP_SPAN),
               (RAMP_HOLD + 1.5 + RAMP_STROBES, RAMP_SPAN), (RAMP_HOLD + 1.5 + 2 * RAMP_STROBES, -RAMP_SPAN)]
    first = (0.0, COMPARATOR_COMMON_MODE - sign * RAMP_SPAN / 2)
    return [first] + [(FIRST_EDGE + k * PERIOD, COMPARATOR_COMMON_MODE + sign * v / 2) for k, v in strobes]


def pwl_knots(deck_text, source):
    """The (time, value) knots of a PWL source of a deck."""
    text = re.sub(r"\n\+", " ", deck_text)
    found = re.search(rf"(?im)^{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text)
    if found is None:
        raise CharacterisationError(f"the deck has no PWL source {source}")
    words = found.group(1).split()
    scale = {"n": 1e-9, "u": 1e-6, "": 1.0}
    values = []
    for word in words:
        match = re.fullmatch(r"([-+0-9.e]+)([nu]?)", word)
        if match is None:
            raise CharacterisationError(f"{source}: '{word}' is not a number")
        values.append(float(match.group(1)) * scale[match.group(2)])
    return list(zip(values[0::2], values[1::2]))


# Reductions

def falling_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def rising_edges(time, wave, level):
    return falling_edges(time, -wave, -level)


def switch_fit(sweep, drain_offset=DRAIN_OFFSET, signal_sources=SIGNAL_SOURCES):
    """Sheu-Hu parameters from the S1 sweep: threshold V_T0, body factor g and surface potential Phi_B of the fit
    V_TE = V_T0 + g (sqrt(Phi_B + V_S) - sqrt(Phi_B)), beta averaged over the signal's source range, and the
    largest fit error."""
    sources = np.round(sweep["source"], 6)
    levels = np.unique(sources)
    if len(levels) < 5:
        raise CharacterisationError(f"the S1 sweep holds {len(levels)} source levels, at least 5 are needed")
    thresholds, betas = [], []
    for level in levels:
        rows = sources == level
        gate = sweep["gate"][rows]
        conductance = np.abs(sweep["current"][rows]) / drain_offset
        if len(gate) < 10 or np.any(np.diff(gate) <= 0):
            raise CharacterisationError(f"the S1 sweep at {level:.3f} V has no rising gate axis")
        slope = np.gradient(conductance, gate)
        steepest = int(np.argmax(slope))
        if steepest in (0, len(gate) - 1) or slope[steepest] <= 0:
            raise CharacterisationError(f"the S1 conductance at {level:.3f} V has no steepest point inside the sweep")

        # G = beta (V_GS - V_TE - V_DS/2) in the linear region
        betas.append(slope[steepest])
        thresholds.append(gate[steepest] - conductance[steepest] / slope[steepest] - drain_offset / 2)
    thresholds, betas = np.array(thresholds), np.array(betas)

    best = None
    for phi in SURFACE_POTENTIALS:
        body = np.sqrt(phi + levels) - np.sqrt(phi)
        matrix = np.column_stack([np.ones_like(levels), body])
        solution, *_ = np.linalg.lstsq(matrix, thresholds, rcond=None)
        error = float(np.max(np.abs(matrix @ solution - thresholds)))
        if best is None or error < best[0]:
            best = (error, float(phi), float(solution[0]), float(solution[1]))
    error, phi, threshold, body_factor = best
    if phi <= SURFACE_POTENTIALS[0] + 1e-9 or phi >= SURFACE_POTENTIALS[-1] - 1e-9:
        raise CharacterisationError(f"the best surface potential {phi:.3f} V lies on the edge of the search")
    inside = (levels >= signal_sources[0] - 1e-9) & (levels <= signal_sources[1] + 1e-9)
    if not np.any(inside):
        raise CharacterisationError("the S1 sweep has no source level in the signal range")
    return {"threshold": threshold, "body_factor": body_factor, "surface_potential": phi,
            "beta": float(np.mean(betas[inside])), "fit_error": error}


def ota_swing(sweep, drop_db=SWING_GAIN_DROP_DB, spacing=GAIN_SPACING):
    """DC gain at the middle of the sweep and the half of the differential output over which the incremental
    gain stays within drop_db of it, from the OTA's DC sweep."""
    output = sweep["outp"] - sweep["outn"]
    gates = sweep["gate"] - sweep["sump"]
    order = np.argsort(output)
    output, gates = output[order], gates[order]
    if len(output) < 4 * spacing + 3 or np.any(np.diff(output) <= 0):
        raise CharacterisationError("the OTA sweep's differential output does not rise with the target")
    gain = np.full(len(output), np.nan)
    gain[spacing:-spacing] = (output[2 * spacing:] - output[:-2 * spacing]) / (gates[2 * spacing:] - gates[:-2 * spacing])
    middle = int(np.argmin(np.abs(output)))
    if not (spacing <= middle < len(output) - spacing) or abs(output[middle]) > 0.05:
        raise CharacterisationError("the OTA sweep does not pass through zero differential output")
    centre = gain[middle]
    if not (math.isfinite(centre) and centre > 1):
        raise CharacterisationError(f"the OTA's incremental gain at the middle is {centre}")
    floor = centre * 10 ** (-drop_db / 20)

    # walk outwards until the gain drops under the floor, which must happen inside the sweep
    limits = []
    for step in (1, -1):
        k = middle
        while spacing <= k + step < len(output) - spacing and gain[k + step] >= floor:
            k += step
        if not (spacing <= k + step < len(output) - spacing):
            raise CharacterisationError("the OTA's gain stays up to the end of the sweep, so its swing is not found")
        limits.append(abs(output[k]))
    return {"dc_gain_db": 20 * math.log10(centre), "half_swing": min(limits) / 2,
            "positive_limit": limits[0], "negative_limit": limits[1]}


def flicker_coefficient(white_density, band_noise, band=NOISE_BAND):
    """K of a K/f density that, with the white density, makes up the noise integrated over the band."""
    white = white_density * (band[1] - band[0])
    if not (white_density > 0 and band_noise > white):
        raise CharacterisationError(f"the band noise {band_noise:.3g} V^2 does not exceed its white part {white:.3g} V^2")
    return (band_noise - white) / math.log(band[1] / band[0])


def progress_time(progress, step, slew, tau):
    """Time at which the model's slew-then-settle step reaches a share of its size."""
    slewing = step / slew - tau
    if slewing <= 0:
        return -tau * math.log(1 - progress)
    if progress * step <= slew * slewing:
        return progress * step / slew
    return slewing + tau * math.log(slew * tau / ((1 - progress) * step))


def slew_for(interval, step, tau, progress=SLEW_PROGRESS):
    """Differential slew rate that makes the model's step take interval between the two progress levels. A step
    that is no slower than linear settling gives the lowest rate that still settles linearly, step / tau."""
    low, high = progress

    def span(slew):
        return progress_time(high, step, slew, tau) - progress_time(low, step, slew, tau)

    linear = step / tau
    if interval <= span(linear) * (1 + 1e-9):
        return linear, False
    lower, upper = linear * 1e-4, linear
    if interval >= span(lower):
        raise CharacterisationError(f"a step of {step:.3f} V taking {interval * 1e9:.1f} ns is beyond the slew search")
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        if span(middle) > interval:
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper), True


def sampling_figures(waves, vdd, inputs=SAMPLING_INPUTS):
    """ph2 length, S1 fall rate, linear settling time constant and slew rate of the first integrator from the
    sampling run."""
    time = waves["x"]
    half = vdd / 2
    rises = rising_edges(time, waves["ph2"], half)
    falls = falling_edges(time, waves["ph2"], half)
    output = waves["outp"] - waves["outn"]

    windows = {}
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            continue
        cycle = int(math.floor((rise - FIRST_EDGE) / PERIOD))
        if cycle in windows:
            raise CharacterisationError(f"cycle {cycle} has two ph2 rises")
        windows[cycle] = (rise, later[0])
    wanted = set(range(WARM_CYCLES - 1, len(inputs)))
    if not wanted <= set(windows):
        raise CharacterisationError(f"ph2 windows found for cycles {sorted(windows)}, {sorted(wanted)} needed")

    lengths, taus, slews, limited = [], [], [], []
    for cycle in sorted(wanted):
        rise, fall = windows[cycle]
        lengths.append(fall - rise)
        start = float(np.interp(rise, time, output))
        final = float(np.interp(fall - FINAL_BEFORE_PH2_END, time, output))
        step = final - start
        inside = (time >= rise) & (time <= fall - FINAL_BEFORE_PH2_END)
        t, v = time[inside], output[inside]
        if cycle in SMALL_CYCLES or cycle in LARGE_CYCLES:
            expected = 0.25 * (inputs[cycle] - (REFERENCE if cycle % 2 == 0 else -REFERENCE))
            if abs(step - expected) > 0.2 * abs(expected):
                raise CharacterisationError(f"cycle {cycle} steps by {step * 1e3:.1f} mV, not about {expected * 1e3:.1f} mV")
        if cycle in SMALL_CYCLES:
            error = (final - v) / step
            marks = []
            for level in SETTLE_ERRORS:
                above = np.nonzero(error > level)[0]
                if len(above) == 0 or above[-1] + 1 >= len(t):
                    raise CharacterisationError(f"cycle {cycle} never settles through {level} of its step")
                k = above[-1]
                marks.append(t[k] + (error[k] - level) / (error[k] - error[k + 1]) * (t[k + 1] - t[k]))
            taus.append((marks[1] - marks[0]) / math.log(SETTLE_ERRORS[0] / SETTLE_ERRORS[1]))
        if cycle in LARGE_CYCLES:
            # The output first kicks the wrong way, fed through Cint by the jump of the summing node, and then
            # slews back. The rate found below is the one with which the model's slew-then-settle step takes
            # as long from 30 to 70 % as the circuit does, not the OTA's peak slew.
            share = (v - start) / step
            marks = []
            for level in SLEW_PROGRESS:
                reached = np.nonzero(share >= level)[0]
                if len(reached) == 0 or reached[0] == 0:
                    raise CharacterisationError(f"cycle {cycle} never reaches {level} of its step")
                k = reached[0]
                marks.append(t[k - 1] + (level - share[k - 1]) / (share[k] - share[k - 1]) * (t[k] - t[k - 1]))
            slews.append((marks[1] - marks[0], abs(step)))
    if not taus or not slews:
        raise CharacterisationError("the sampling run has no small or no large step")
    tau = float(np.mean(taus))
    rates = []
    for interval, step in slews:
        rate, slewing = slew_for(interval, step, tau)
        rates.append(rate)
        limited.append(slewing)

    # S1 fall rate through the window, both gates of every measured cycle
    # The gate falls faster where its switch holds less channel, so the rate depends on the input. A quadratic
    # in the source voltage is averaged over the signal's range, which weighs every input alike.
    begin = FIRST_EDGE + (WARM_CYCLES - 1) * PERIOD
    fall_rates, fall_sources = [], []
    for gate, source in (("gatep", "inpsrc"), ("gaten", "innsrc")):
        upper = falling_edges(time, waves[gate], U_WINDOW[0])
        lower = falling_edges(time, waves[gate], U_WINDOW[1])
        upper = upper[upper > begin]
        for start in upper:
            after = lower[(lower > start) & (lower < start + 100e-9)]
            if len(after) != 1:
                raise CharacterisationError(f"the {gate} fall at {start * 1e9:.1f} ns does not cross {U_WINDOW[1]} V once")
            fall_rates.append((U_WINDOW[0] - U_WINDOW[1]) / (after[0] - start))
            fall_sources.append(float(np.interp(start, time, waves[source])))
    expected_falls = 2 * (len(inputs) - WARM_CYCLES + 1)
    if len(fall_rates) != expected_falls:
        raise CharacterisationError(f"{len(fall_rates)} S1 falls found, {expected_falls} expected")
    if np.ptp(fall_sources) < 0.3:
        raise CharacterisationError("the S1 falls cover less than 0.3 V of source voltage")
    curve = np.polyfit(fall_sources, fall_rates, 2)
    low, high = SIGNAL_SOURCES
    integral = np.polyint(curve)
    fall_rate = float((np.polyval(integral, high) - np.polyval(integral, low)) / (high - low))

    measured = time > begin
    return {"ph2_length": float(min(lengths)), "fall_rate": fall_rate,
            "fall_rate_low": float(min(fall_rates)), "fall_rate_high": float(max(fall_rates)),
            "tau": tau, "slew_differential": float(min(rates)), "slew_limited": all(limited),
            "vocm": float(np.mean(waves["vocm"][measured]))}


def comparator_figures(waves, vdd):
    """Offset and hysteresis of the comparator from its ramp run: the input at which q rises on the way up and
    falls on the way down, each midway between the two strobes around the change."""
    time = waves["x"]
    strobes = rising_edges(time, waves["strobe"], vdd / 2)
    ends = falling_edges(time, waves["strobe"], vdd / 2)
    difference = waves["inpsrc"] - waves["innsrc"]
    inputs, decisions = [], []
    for strobe in strobes:
        end = ends[ends > strobe]
        if len(end) == 0:
            continue
        inputs.append(float(np.interp(strobe, time, difference)))
        decisions.append(bool(np.interp(end[0] - 1e-9, time, waves["q"]) > vdd / 2))
    if len(inputs) < 2 * RAMP_STROBES:
        raise CharacterisationError(f"the comparator run has {len(inputs)} decisions, {2 * RAMP_STROBES} needed")
    inputs, decisions = np.array(inputs), np.array(decisions)
    top = int(np.argmax(inputs))
    thresholds = []
    for part, rising in ((slice(0, top + 1), True), (slice(top, None), False)):
        x, d = inputs[part], decisions[part]
        changes = np.nonzero(d[1:] != d[:-1])[0]
        if len(changes) != 1 or d[changes[0] + 1] != rising:
            direction = "up" if rising else "down"
            raise CharacterisationError(f"the comparator changes {len(changes)} times on the way {direction}, once needed")
        k = changes[0]
        thresholds.append((x[k] + x[k + 1]) / 2)
    up, down = thresholds
    return {"offset": (up + down) / 2, "hysteresis": up - down, "resolution": float(np.max(np.abs(np.diff(inputs))))}


def switch_error(source, parameters):
    """Error that S1 leaves on Cs1 for one side's source voltage, the model's erf form."""
    p = parameters
    threshold = p["s1_threshold"] + p["s1_body_factor"] * (math.sqrt(p["s1_surface_potential"] + source)
                                                           - math.sqrt(p["s1_surface_potential"]))
    overdrive = p["s1_gate_high"] - source - threshold
    argument = overdrive * math.sqrt(p["s1_beta"] / (2 * p["s1_fall_rate"] * p["cs1"])) if overdrive > 0 else 0.0
    channel = -(p["s1_gate_capacitance"] / (2 * p["cs1"])) * math.sqrt(
        math.pi * p["s1_fall_rate"] * p["cs1"] / (2 * p["s1_beta"])) * math.erf(argument)
    overlap = -(p["s1_overlap_capacitance"] / p["cs1"]) * (source + threshold - p["s1_gate_low"])
    return channel + overlap


def injection_deviation(parameters, inputs=INJECTION_INPUTS):
    """Largest distance of the erf form's differential error from its best-fit line over the injection bench's
    inputs."""
    common = parameters["input_common_mode"]
    x = np.array(inputs)
    error = np.array([switch_error(common + v / 2, parameters) - switch_error(common - v / 2, parameters) for v in x])
    return float(np.max(np.abs(error - np.polyval(np.polyfit(x, error, 1), x))))


# Characterisation

def curve_points(inputs, sampled, tolerance=1e-6):
    """Each point's sampled input less the best-fit line through all points, against its input, in rising
    order, with points of the same input (the two zero points) averaged. Returns the (input, error) pairs and
    the inputs that were averaged."""
    inputs, sampled = np.asarray(inputs, dtype=float), np.asarray(sampled, dtype=float)
    if len(inputs) != len(sampled) or not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(sampled)):
        raise CharacterisationError("the injection points are not pairs of finite numbers")
    groups = []
    for k in np.argsort(inputs, kind="stable"):
        if groups and inputs[k] - inputs[groups[-1][-1]] <= tolerance:
            groups[-1].append(k)
        else:
            groups.append([k])
    if len(groups) < 2:
        raise CharacterisationError(f"{len(groups)} distinct injection inputs, two or more needed")
    errors = sampled - np.polyval(np.polyfit(inputs, sampled, 1), inputs)
    points = [(float(np.mean(inputs[group])), float(np.mean(errors[group]))) for group in groups]
    averaged = [point[0] for point, group in zip(points, groups) if len(group) > 1]
    return points, averaged


def offset_figures(folder, vdd):
    """Input-referred offset of the first integrator with chop_en low, and the residual and alternating
    parts with chop_en high, in volts, from the two offset decks' waveforms in folder."""
    folder = Path(folder)
    try:
        plain = offset.offset(injection.load(folder / OFFSET_DECKS["offset"][1], offset.SIGNALS), vdd)
    except ValueError as error:
        raise CharacterisationError(f"offset.sp: {error}") from None
    try:
        waves = injection.load(folder / OFFSET_DECKS["offset_chop"][1], offset.CHOP_SIGNALS)
        residual, alternating = offset.offset_chop(waves, vdd)
    except ValueError as error:
        raise CharacterisationError(f"offset_chop.sp: {error}") from None
    return {"offset": plain, "residual": residual, "alternating": alternating}


def injection_curve(waves_path, vdd):
    """The injection curve of a run of the injection deck (curve_points), the deck's own deviation, and the
    inputs that were averaged."""
    try:
        runs = injection.points(injection.cycles(injection.load(waves_path), vdd))
        worst, sampled, _, _ = injection.deviation(runs)
    except ValueError as error:
        raise CharacterisationError(f"injection.sp: {error}") from None
    points, averaged = curve_points([x for x, _ in runs], sampled)
    return points, worst, averaged


class Characterisation:
    def __init__(self, corner):
        self.corner = corner
        self.entries = []
        self.figures = {}
        self.seconds = {}
        self.iterations = {}
        self.notes = []

    def add(self, name, value, source):
        self.entries.append((name, value, source))

    @property
    def parameters(self):
        return {name: value for name, value, _ in self.entries}

    def text(self):
        lines = [f"# Block parameters at {self.corner} for the behavioural model, from the decks named below",
                 "# Noise figures are .noise estimates.", ""]
        last = None
        for name, value, source in self.entries:
            if source != last:
                lines.append(f"# {source}")
                last = source
            shown = value if isinstance(value, str) else (f"{value:d}" if isinstance(value, int) else f"{value:.6g}")
            lines.append(f"{name} {shown}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.text())
        return Path(path)


def characterise(folder, deadline, environment=None, jobs=JOBS):
    """Run the block decks of the environment's corner in folder, each to be done by deadline
    (time.monotonic), and return the model's parameters."""
    environment = os.environ if environment is None else environment
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        corner = environment["SIGNOFF_CORNER"]
        vdd = float(environment["SIGNOFF_VDD"])
        temperature = float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"the corner's environment is incomplete ({error})") from None
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text()
    geometry = s1_geometry(netlist_text)
    ota1_source = first_definition_note(netlist_text, "ota1")
    integrator1_source = first_definition_note(netlist_text, "integrator1")
    units = loop_capacitors(netlist_text)

    decks = block_decks(header, netlist, netlist_text, geometry)
    logs, seconds = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text, deadline) for name, text in decks.items()}
        try:
            for name, future in futures.items():
                logs[name], seconds[name] = future.result()
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
    result = Characterisation(corner)
    result.seconds = seconds
    result.iterations = {name: iterations(logs[name], f"{name}.sp") for name in decks}

    switch = read_printed(logs["switch"], ["on_gate_f", "overlap_f", "hold_f", "unit_f"], "switch.sp")
    fit = switch_fit(read_table(folder / "switch_sweep.txt", ["source", "gate", "current"], 50))
    ota1 = ota_swing(read_table(folder / "ota1_sweep.txt", ["outp", "outn", "gate", "sump"], 20))
    noise = read_printed(logs["ota1_dc"], ["white_density", "band_noise"], "ota1_dc.sp")
    ota2 = ota_swing(read_table(folder / "ota2_sweep.txt", ["outp", "outn", "gate", "sump"], 20))
    sampling = sampling_figures(read_table(folder / "sampling.txt", SAMPLING_COLUMNS, 100), vdd)
    comparator = comparator_figures(read_table(folder / "comparator.txt", COMPARATOR_COLUMNS, 100), vdd)
    offsets = offset_figures(folder, vdd)

    unit = switch["unit_f"]
    cs1, cint1 = units["cs1"] * unit, units["cint1"] * unit
    beta1 = cint1 / (cint1 + cs1)
    vocm = sampling["vocm"]

    for name in ("ota1_gain_enable", "ota1_swing_enable", "ota1_settling_enable", "ota1_noise_enable",
                 "ota1_offset_enable", "ota2_gain_enable", "ota2_swing_enable", "ktc_noise_enable", "injection_enable",
                 "comparator_enable"):
        result.add(name, 1, "every block effect on")

    counts = ", ".join(f"{name} {count:g}" for name, count in units.items())
    source = f"switch.sp: MIM unit of {unit * 1e15:.2f} fF by AC, times the units in the netlist ({counts})"
    for name, count in units.items():
        result.add(name, count * unit, source)
    result.add("hold_capacitance", switch["hold_f"], "switch.sp: vcmi hold pfet, gate at 0.2 V and well on vdd")

    result.add("reference_voltage", REFERENCE, "bench references 0.75 and 0.15 V, and the input common mode")
    result.add("input_common_mode", INPUT_COMMON_MODE, "bench references 0.75 and 0.15 V, and the input common mode")
    result.add("vocm", vocm, "sampling.sp: bias block output over the measured cycles")
    result.add("temperature", temperature, "corner temperature")
    result.add("noise_seed", 1, "fixed seed")
    result.add("ph2_length", sampling["ph2_length"],
               "sampling.sp: shortest ph2, half-vdd rise to fall, clock generator with integrator1 and bias")

    result.add("ota1_dc_gain_db", ota1["dc_gain_db"], f"ota1_dc.sp: incremental gain at zero output, ota1 as the netlist gives it ({ota1_source})")
    result.add("ota1_input_capacitance", 0.0,
               f"sampling.sp: the OTA's input capacitance is left in the closed-loop time constant "
               f"({sampling['tau'] * 1e9:.2f} ns), so ota1_ugf is 1/(2 pi tau) over Cint1/(Cint1 + Cs1) = {beta1:.3f}")
    result.add("ota1_ugf", 1 / (2 * math.pi * beta1 * sampling["tau"]),
               result.entries[-1][2])
    slew_note = ("slew-then-settle fit to the time from 30 to 70 % of the 0.3 V steps, per side"
                 if sampling["slew_limited"] else
                 "the 0.3 V steps settle linearly, so this is the lowest rate that does, per side")
    result.add("ota1_slew_rate", sampling["slew_differential"] / 2, f"sampling.sp: {slew_note}")
    swing = (f"ota1_dc.sp: half the differential output where the incremental gain is {SWING_GAIN_DROP_DB:g} dB "
             f"under its middle value ({ota1['positive_limit']:.3f} and -{ota1['negative_limit']:.3f} V), about vocm")
    result.add("ota1_output_low", vocm - ota1["half_swing"], swing)
    result.add("ota1_output_high", vocm + ota1["half_swing"], swing)
    noise_source = (f"ota1_dc.sp: .noise estimates, white density at {WHITE_FREQUENCY / 1e6:g} MHz, flicker K/f from "
                    f"the rest of {noise['band_noise']:.3g} V^2 over 1 Hz to 10 kHz")
    result.add("ota1_noise_white_density_est", noise["white_density"], noise_source)
    result.add("ota1_noise_flicker_coefficient_est", flicker_coefficient(noise["white_density"], noise["band_noise"]),
               noise_source)

    # The whole offset with chop_en low is taken as ota1's, so the model turns it over with
    # the chop sign. What chopping leaves is a charge on Cint1 each period, step times Cint1.
    result.add("ota1_offset", offsets["offset"],
               "offset.sp: input-referred offset of the first integrator at zero input, chop_en low, nominal devices")
    result.add("chop_residual_charge", offsets["residual"] * injection.GAIN * cint1,
               f"offset_chop.sp: residual offset with chop_en high ({offsets['residual'] * 1e6:+.2f} uV input-referred) "
               f"times {injection.GAIN:g} Cint1, nominal devices")

    result.add("ota2_dc_gain_db", ota2["dc_gain_db"], "ota2_dc.sp: incremental gain at zero output")
    result.add("ota2_input_capacitance", 0.0, "ota2_dc.sp: input capacitance not modelled")
    swing = (f"ota2_dc.sp: half the differential output where the incremental gain is {SWING_GAIN_DROP_DB:g} dB "
             f"under its middle value ({ota2['positive_limit']:.3f} and -{ota2['negative_limit']:.3f} V), about vocm")
    result.add("ota2_output_low", vocm - ota2["half_swing"], swing)
    result.add("ota2_output_high", vocm + ota2["half_swing"], swing)

    result.add("comparator_offset", comparator["offset"],
               f"comparator.sp: ramp of {comparator['resolution'] * 1e6:.0f} uV a strobe, up and down")
    result.add("comparator_hysteresis", comparator["hysteresis"], result.entries[-1][2])

    device = (f"switch.sp: {geometry['model']} w={geometry.get('w')} l={geometry.get('l')} nf={geometry.get('nf', 1)} "
              f"as in integrator1, threshold fit error {fit['fit_error'] * 1e3:.2f} mV")
    try:
        start = injection.start_note(folder / "injection.log")
    except ValueError as error:
        raise CharacterisationError(f"injection.sp: {error}") from None
    points, deviation, averaged = injection_curve(folder / INJECTION_WAVES, vdd)
    basis = integrator1_source if "extracted" in integrator1_source else "its schematic"
    run = f"injection.sp run as {folder / 'injection.sp'} at {corner} on integrator1 as the netlist gives it ({basis})"
    merged = f", the points at {', '.join(f'{x:+.4f}' for x in averaged)} V averaged" if averaged else ""
    source = f"{run}: sampled input of each point less the best-fit line, {deviation * 1e6:.2f} uV at most{merged}"
    result.notes.append(f"injection curve: {run}, {start}, {len(points)} points{merged}")
    result.add("injection_form", "table", source)
    for x, error in points:
        result.add("injection_point", f"{x:+.6f} {error:+.4e}", source)
        result.notes.append(f"injection point {x:+.4f} V: {error * 1e6:+.3f} uV off the line")
    result.add("s1_threshold", fit["threshold"], device)
    result.add("s1_body_factor", fit["body_factor"], device)
    result.add("s1_surface_potential", fit["surface_potential"], device)
    result.add("s1_beta", fit["beta"], device + ", beta averaged over sources 0.15 to 0.75 V")
    result.add("s1_fall_rate", sampling["fall_rate"],
               f"sampling.sp: slope of both S1 gates from {U_WINDOW[0]} to {U_WINDOW[1]} V, a quadratic in the source "
               f"averaged over 0.15 to 0.75 V ({sampling['fall_rate_low'] / 1e6:.1f} to "
               f"{sampling['fall_rate_high'] / 1e6:.1f} V/us measured)")
    result.add("s1_gate_high", vdd, "supply, the driver's high level")
    result.add("s1_gate_low", 0.0, "vss, the driver's low level")
    result.add("s1_gate_capacitance", switch["on_gate_f"],
               f"switch.sp: gate at vdd with {INPUT_COMMON_MODE} V on both sides, intrinsic plus both overlaps")
    result.add("s1_overlap_capacitance", switch["overlap_f"], "switch.sp: one side's overlap with the gate at 0")

    parameters = result.parameters
    result.figures = {
        "ota1_dc_gain_db": ota1["dc_gain_db"],
        "ota1_half_swing_v": ota1["half_swing"],
        "ota1_loop_crossover_mhz": 1 / (2 * math.pi * sampling["tau"]) / 1e6,
        "ota1_ugf_mhz": parameters["ota1_ugf"] / 1e6,
        "ota1_slew_v_per_us": parameters["ota1_slew_rate"] / 1e6,
        "ota1_white_density_nv_est": math.sqrt(noise["white_density"]) * 1e9,
        "ota1_band_noise_vrms2_est": noise["band_noise"],
        "ota2_dc_gain_db": ota2["dc_gain_db"],
        "ota2_half_swing_v": ota2["half_swing"],
        "ph2_ns": sampling["ph2_length"] * 1e9,
        "s1_fall_rate_v_per_us": sampling["fall_rate"] / 1e6,
        "s1_threshold_v": fit["threshold"],
        "s1_beta_ma_per_v2": fit["beta"] * 1e3,
        "comparator_offset_uv": comparator["offset"] * 1e6,
        "ota1_offset_uv": offsets["offset"] * 1e6,
        "chop_residual_uv": offsets["residual"] * 1e6,
        "chop_alternating_uv": offsets["alternating"] * 1e6,
        "comparator_hysteresis_uv": comparator["hysteresis"] * 1e6,
        "injection_erf_deviation_uv": injection_deviation(parameters) * 1e6,
        "injection_deviation_uv": deviation * 1e6,
        "injection_points": len(points),
    }
    return result


def parameter_file(folder, deadline, environment=None, jobs=JOBS):
    """Characterise the corner in folder and write model_CORNER.params there. Returns the path and the result."""
    start = time.monotonic()
    result = characterise(folder, deadline, environment, jobs)
    result.seconds["characterisation"] = time.monotonic() - start
    path = result.write(Path(folder) / f"model_{result.corner}.params")
    return path, result


def print_result(result):
    for note in result.notes:
        print(note)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in result.seconds.items():
        print(f"{name}_seconds = {value:.1f}")
    for name, (transient, total) in result.iterations.items():
        print(f"{name}_transient_iterations = {transient}")
        print(f"{name}_iterations = {total}")
    print(f"characterisation_transient_iterations = {sum(value[0] for value in result.iterations.values())}")
    print(f"characterisation_iterations = {sum(value[1] for value in result.iterations.values())}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, required=True, help="time that the characterisation may take")
    args = parser.parse_args(argv[1:])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        path, result = parameter_file(folder, time.monotonic() + 60 * args.minutes)
    except (CharacterisationError, OSError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    print(f"parameters: {path}")
    print_result(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
