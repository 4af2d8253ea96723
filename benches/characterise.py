#!/usr/bin/env python3
"""Block figures of the modulator at one corner, written as a parameter file for the behavioural model."""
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

PERIOD = 390.625e-9
FIRST_EDGE = 50e-9
INPUT_COMMON_MODE = 0.45
REFERENCE = 0.6
COMPARATOR_COMMON_MODE = 0.9
# One deck at a time: a command bench holds one of signoff's job slots, so the simulations
# running at once stay within the -j that the Makefile gives, itself within the machine's cores.
JOBS = 1
DECK_TIMEOUT = 1200

# OTA fixture loads in 250 fF MIM units, per side
UNIT_SIDE = "11.03"
CS1_UNITS = 4
CINT1_UNITS = 16
CS2_UNITS = 2
CD2_UNITS = 1
CINT2_UNITS = 4

# S1 fit sweep
DRAIN_OFFSET = 5e-3
SOURCE_STEP = 0.05
SOURCE_TOP = 0.8
GATE_STEP = 0.005
GATE_TOP = 1.5
SIGNAL_SOURCES = (0.15, 0.75)
SURFACE_POTENTIALS = np.arange(0.2, 1.5005, 0.001)

# sampling network run, differential input of each cycle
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

# OTA DC sweep
# Every point needs gmin stepping. On ota1 at ss_cold 0.02 V steps gave the gain within
# 0.002 dB of 0.01 V steps and the same swing, in 0.6 times the time.
TARGET_SPAN = 1.2
TARGET_STEP = 0.02
GAIN_SPACING = 2
SWING_GAIN_DROP_DB = 20.0

# .noise
WHITE_FREQUENCY = 1e6
NOISE_BAND = (1.0, 10e3)

# comparator ramp, in strobes
RAMP_SPAN = 1.5e-3
RAMP_STROBES = 60
RAMP_HOLD = 4
STROBE_HIGH = 60e-9

# measured injection curves, one file a corner, made by scripts/injection_table.py
INJECTION_TABLES = Path("model/injection")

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


def run_deck(folder, name, text, timeout=DECK_TIMEOUT, simulator="ngspice"):
    """Run one deck in folder on one thread and return its log and wall time."""
    folder = Path(folder)
    write_spice_init(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    start = time.monotonic()
    try:
        result = subprocess.run([simulator, "-b", deck.name, "-o", log.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{name}.sp did not finish within {timeout} s") from None
    elapsed = time.monotonic() - start
    output = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        tail = "\n".join((output + result.stdout + result.stderr).strip().splitlines()[-5:])
        raise CharacterisationError(f"{name}.sp: ngspice exited with {result.returncode}\n{tail}")
    check_log(output, f"{name}.sp")
    return output, elapsed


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

def deck_head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def switch_deck(header, netlist, geometry, vdd):
    device = geometry["model"]
    size = " ".join(f"{key}={geometry[key]}" for key in ("w", "l", "nf", "ad", "as", "pd", "ps") if key in geometry)
    return deck_head("S1 device: conductance sweep for the Sheu-Hu fit, and capacitances", header, netlist) + f"""
* source stepped against the grounded bulk, drain 5 mV above it, gate swept from the source
vsource s 0 0
vgate g s 0
vdrain d s {DRAIN_OFFSET}
xfit d g s 0 {device} {size}

* closed at the common mode with the gate at vdd, and open with the gate at 0
vonsource ons 0 {INPUT_COMMON_MODE}
vongate ong 0 {{vdd}}
xon ons ong ons 0 {device} {size}
voffgate offg 0 0
xoff ons offg ons 0 {device} {size}

* vcmi hold capacitor, pfet gate at vcmi with the well on vdd
vsupply vdd 0 {{vdd}}
vhold hold 0 0.2
xhold vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=10 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64

* one MIM unit
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
op
let on_gate_f = @m.xon.m{device}[cgg] + @m.xon.m{device}[cgso] + @m.xon.m{device}[cgdo]
let overlap_f = @m.xoff.m{device}[cgso]
let hold_f = @m.xhold.msky130_fd_pr__pfet_01v8[cgg] + @m.xhold.msky130_fd_pr__pfet_01v8[cgso] + @m.xhold.msky130_fd_pr__pfet_01v8[cgdo]
print on_gate_f overlap_f hold_f
ac lin 1 1meg 1meg
let unit_f = abs(imag(i(vunit)))/(2*pi*1e6)
print unit_f
dc vgate 0 {GATE_TOP} {GATE_STEP} vsource 0 {SOURCE_TOP} {SOURCE_STEP}
wrdata switch_sweep.txt v(s) v(g,s) i(vdrain)
.endc
.end
"""


def ota_fixture(ota):
    """An OTA with its integrator's load in the integration phase, and a DC servo. The servo sets the summing
    nodes from the outputs through 1 TH chokes, so at DC it holds the differential output at v(target) and the
    common mode at vocm, and above 0.1 Hz it is open."""
    if ota == "ota1":
        sampling, feedback, wire_sum, wire_out = CS1_UNITS, CINT1_UNITS, "30f", "40f"
    else:
        sampling, feedback, wire_sum, wire_out = CS2_UNITS + CD2_UNITS, CINT2_UNITS, "10f", "20f"
    unit = "sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03"
    sampling_units = "\n".join(f"xs{side}{k} sum{side} vcm {unit}" for side in "pn" for k in range(sampling))
    feedback_units = "\n".join(f"xi{side}{k} sum{side} out{side} {unit}" for side in "pn" for k in range(feedback))
    return f"""
* {ota}, inp on sumn through the noise probe
xdut vdd 0 gate sump outp outn cfb cmref ibias {ota}
vprobe gate sumn dc 0 ac 1

* sampling capacitors to the reference, and the integrating capacitors
{sampling_units}
{feedback_units}

* sense and refresh pairs on the outputs
xsensep cfb outp {unit}
xsensen cfb outn {unit}
xrefreshp cfb outp {unit}
xrefreshn cfb outn {unit}
xbotcapp vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotcapn vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwsump sump 0 {wire_sum}
cwsumn sumn 0 {wire_sum}
cwoutp outp 0 {wire_out}
cwoutn outn 0 {wire_out}

* DC servo
bservop srvp 0 v = v(vcmi) + 0.5*(v(outp) - v(outn) - v(target))
bservon srvn 0 v = v(vcmi) - 0.5*(v(outp) - v(outn) - v(target))
bservoc srvc 0 v = v(cmref) + 0.5*(v(outp) + v(outn)) - v(vocm)
lservop srvp sump 1e12
lservon srvn sumn 1e12
lservoc srvc cfb 1e12
"""


def ota_deck(header, netlist, ota):
    other, own = ("iota2", "iota1") if ota == "ota1" else ("iota1", "iota2")
    noise, analyses = "", "DC sweep"
    if ota == "ota1":
        analyses = "DC sweep and input noise"
        noise = f"""
* input noise, the probe in series with one gate sees the OTA's own input noise
noise v(outp, outn) vprobe dec 10 {WHITE_FREQUENCY:g} {10 * WHITE_FREQUENCY:g}
setplot previous
let white_density = inoise_spectrum[0]^2
set white_density = "$&white_density"
noise v(outp, outn) vprobe dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
let white_density = $white_density
let band_noise = inoise_total^2
print white_density band_noise
"""
    return deck_head(f"{ota} with its integrator load: {analyses}", header, netlist) + f"""
vsupply vdd 0 {{vdd}}
vcmsource vcmsrc 0 {INPUT_COMMON_MODE}
rcm vcmsrc vcm 50
vtarget target 0 0

* bias block, with the other OTA's diode and the driver diode on its unused outputs
xbias vdd 0 vocm vcmi iota1 iota2 idrv bias
xmother {other} {other} vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xmdrv idrv idrv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
vbias {own} ibias 0
{ota_fixture(ota)}
* The gain comes from differences of microvolts at the gates, so the tolerances are tight. With reltol at
* 1e-7 every point needed gmin stepping.
.options reltol=1e-6 vntol=1e-12 abstol=1e-15

.control
dc vtarget {-TARGET_SPAN} {TARGET_SPAN} {TARGET_STEP}
wrdata {ota}_sweep.txt v(outp) v(outn) v(gate) v(sump)
{noise}
.endc
.end
"""


SAMPLING_START_NODES = ("xcmfb.refreshtopp", "xcmfb.refreshtopn", "xrefpn.gate", "xrefpn.top", "xcmfb.xoutp.gate",
                        "xcmfb.xoutp.top", "xcmfb.xoutn.gate", "xcmfb.xoutn.top")


def sampling_deck(header, netlist, inputs=SAMPLING_INPUTS, netlist_text=None):
    # the start values inside integrator1's own subcircuits name the nodes as the netlist has them
    node = {path: (path if netlist_text is None else inner_node(netlist_text, "integrator1", path))
            for path in SAMPLING_START_NODES}

    def knots(sign):
        points, level = ["0 0.45"], INPUT_COMMON_MODE
        for k, x in enumerate(inputs):
            change = (FIRST_EDGE + k * PERIOD) * 1e9 + 1.0
            points.append(f"{change - 1:.3f}n {level:.4f}")
            level = INPUT_COMMON_MODE + sign * x / 2
            points.append(f"{change:.3f}n {level:.4f}")
        return "\n+ ".join(points)

    stop = (FIRST_EDGE + len(inputs) * PERIOD) * 1e9 + 5
    saved = ("v(clk) v(outp) v(outn) v(inpsrc) v(innsrc) v(dp) v(ph1) v(ph1d) v(ph2) v(xdut.gatep) v(xdut.gaten) "
             "v(vocm)")
    return deck_head("First integrator with the clock generator and bias: phases, S1 fall and output steps",
                     header, netlist) + f"""
* supply and references
vsupply vdd 0 {{vdd}}
vrefpsource vrefpsrc 0 0.75
rrefp vrefpsrc vrefp 50
vrefnsource vrefnsrc 0 0.15
rrefn vrefnsrc vrefn 50
vcmsource vcmsrc 0 0.45
rcm vcmsrc vcm 50

* clock with 1 ns edges through 50 ohm, rising edges at 50 ns + k T
vclock clksrc 0 pulse(0 {{vdd}} 50n 1n 1n 194.3125n 390.625n)
rclock clksrc clk 50
vtest testsrc 0 0
rtest testsrc test 50

* inputs step 1 ns after each rising edge, once ph2 has fallen
vinputp inpsrc 0 pwl({knots(1)})
vinputn innsrc 0 pwl({knots(-1)})
rinputp inpsrc inp 100
rinputn innsrc inn 100

* DAC decisions, +0.6 V in even cycles
vdecision decisionsrc 0 pulse(0 {{vdd}} 55n 1n 1n 389.625n 781.25n)
rdecision decisionsrc q 50
vdecisionb decisionbsrc 0 pulse({{vdd}} 0 55n 1n 1n 389.625n 781.25n)
rdecisionb decisionbsrc qb 50

xbias vdd 0 vocm vcmi iota1 iota2 idrv bias
xclock vdd 0 clk s1off ph1 ph1d ph1db ph2 ph2b strobe clockgen
xdut vdd 0 inp inn test vrefp vrefn vcm vcmi vocm ph1 ph1d ph1db ph2 ph2b dp dn iota1 idrv
+ outp outn s1off integrator1
xdac vdd 0 q qb ph2 dp dn dac

* next stage, Cs2 held on the outputs, and the second OTA's diode on iota2
xloadp1 outp vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadp2 outp vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn1 outn vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn2 outn vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xmiota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* start state of the nodes with no DC path, found by a 1 ns seeding run as in the injection bench
.param sumstart=0.2 cmfbstart=0.16 outstart=0.9
.ic v(xdut.sump)={{sumstart}} v(xdut.sumn)={{sumstart}} v(xdut.cmfb)={{cmfbstart}}
+ v(xdut.{node["xcmfb.refreshtopp"]})={{cmfbstart}} v(xdut.{node["xcmfb.refreshtopn"]})={{cmfbstart}}
+ v(outp)={{outstart}} v(outn)={{outstart}}
+ v(xdut.{node["xrefpn.gate"]})={{0.75+0.9*vdd}} v(xdut.{node["xrefpn.top"]})={{0.75+0.9*vdd}}
+ v(xdut.{node["xcmfb.xoutp.gate"]})={{outstart+0.9*vdd}} v(xdut.{node["xcmfb.xoutp.top"]})={{outstart+0.9*vdd}}
+ v(xdut.{node["xcmfb.xoutn.gate"]})={{outstart+0.9*vdd}} v(xdut.{node["xcmfb.xoutn.top"]})={{outstart+0.9*vdd}}

.option reltol=1e-4 method=gear

.control
tran 0.1n 1n
let vcmi_v = v(vcmi)[0]
let cmref_start = v(xdut.cmref)[0]
let vocm_start = v(vocm)[0]
alterparam sumstart = $&vcmi_v
alterparam cmfbstart = $&cmref_start
alterparam outstart = $&vocm_start
reset

save {saved}
tran 0.5n {stop:.3f}n 0 0.5n
wrdata sampling.txt {saved}
.endc
.end
"""


SAMPLING_COLUMNS = ["clk", "outp", "outn", "inpsrc", "innsrc", "dp", "ph1", "ph1d", "ph2", "gatep", "gaten", "vocm"]


def comparator_deck(header, netlist):
    # ramp knots in strobe periods from the first strobe: hold low, up, hold high, down
    knots = [(0.0, -RAMP_SPAN), (RAMP_HOLD - 0.5, -RAMP_SPAN), (RAMP_HOLD - 0.5 + RAMP_STROBES, RAMP_SPAN),
             (RAMP_HOLD + 1.5 + RAMP_STROBES, RAMP_SPAN), (RAMP_HOLD + 1.5 + 2 * RAMP_STROBES, -RAMP_SPAN)]

    def ramp(sign):
        return " ".join(f"{(FIRST_EDGE + k * PERIOD) * 1e9:.3f}n {COMPARATOR_COMMON_MODE + sign * v / 2:.7f}"
                        for k, v in knots)

    stop = (FIRST_EDGE + (knots[-1][0] + 2) * PERIOD) * 1e9
    high = STROBE_HIGH * 1e9
    return deck_head("Comparator: slow differential ramp up and down for offset and hysteresis", header, netlist) + f"""
vsupply vdd 0 {{vdd}}

* inputs at the second integrator's output common mode, 100 ohm per side
vinputp inpsrc 0 pwl(0 {COMPARATOR_COMMON_MODE - RAMP_SPAN / 2:.7f} {ramp(1)})
vinputn innsrc 0 pwl(0 {COMPARATOR_COMMON_MODE + RAMP_SPAN / 2:.7f} {ramp(-1)})
rinputp inpsrc inp 100
rinputn innsrc inn 100

* strobe with 1 ns edges through 50 ohm, high from 50 ns + k T
vstrobe strobesrc 0 pulse(0 {{vdd}} 50n 1n 1n {high - 1:g}n 390.625n)
rstrobe strobesrc strobe 50

xcomp vdd 0 inp inn strobe q qb comparator
* the DAC logic loads the latch, with ph2 held low
vph2 ph2 0 0
xdac vdd 0 q qb ph2 dp dn dac

* latch starts with q low
.ic v(xcomp.ql)=0 v(xcomp.qbl)={{vdd}} v(q)=0 v(qb)={{vdd}}

* With the default tolerances the StrongARM regenerated from numerical error and flipped at random within
* 0.7 mV of zero, so the tolerances are tight.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
save v(inpsrc) v(innsrc) v(strobe) v(q)
tran 1n {stop:.3f}n 0 1n
wrdata comparator.txt v(inpsrc) v(innsrc) v(strobe) v(q)
.endc
.end
"""


COMPARATOR_COLUMNS = ["inpsrc", "innsrc", "strobe", "q"]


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

def measured_injection(corner, folder=INJECTION_TABLES):
    """Points of the committed injection curve of the corner, and the file's name, or None if there is none."""
    path = Path(folder) / f"{corner}.txt"
    if not path.is_file():
        return None
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3 or fields[0] != "injection_point":
                raise ValueError
            points.append((float(fields[1]), float(fields[2])))
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: not an injection_point line") from None
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise CharacterisationError(f"{path}: two or more points with rising inputs are needed")
    return points, str(path)


class Characterisation:
    def __init__(self, corner):
        self.corner = corner
        self.entries = []
        self.figures = {}
        self.seconds = {}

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


def characterise(folder, environment=None, jobs=JOBS):
    """Run the block decks of the environment's corner in folder and return the model's parameters."""
    environment = os.environ if environment is None else environment
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        corner = environment["SIGNOFF_CORNER"]
        vdd = float(environment["SIGNOFF_VDD"])
        temperature = float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"the corner's environment is incomplete ({error})") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text()
    geometry = s1_geometry(netlist_text)
    ota1_source = first_definition_note(netlist_text, "ota1")
    units = loop_capacitors(netlist_text)

    decks = {
        "sampling": sampling_deck(header, netlist, netlist_text=netlist_text),
        "ota1_dc": ota_deck(header, netlist, "ota1"),
        "ota2_dc": ota_deck(header, netlist, "ota2"),
        "switch": switch_deck(header, netlist, geometry, vdd),
        "comparator": comparator_deck(header, netlist),
    }
    logs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        for name, future in futures.items():
            logs[name], seconds = future.result()
    result = Characterisation(corner)
    result.seconds = {name: future.result()[1] for name, future in futures.items()}

    switch = read_printed(logs["switch"], ["on_gate_f", "overlap_f", "hold_f", "unit_f"], "switch.sp")
    fit = switch_fit(read_table(folder / "switch_sweep.txt", ["source", "gate", "current"], 50))
    ota1 = ota_swing(read_table(folder / "ota1_sweep.txt", ["outp", "outn", "gate", "sump"], 20))
    noise = read_printed(logs["ota1_dc"], ["white_density", "band_noise"], "ota1_dc.sp")
    ota2 = ota_swing(read_table(folder / "ota2_sweep.txt", ["outp", "outn", "gate", "sump"], 20))
    sampling = sampling_figures(read_table(folder / "sampling.txt", SAMPLING_COLUMNS, 100), vdd)
    comparator = comparator_figures(read_table(folder / "comparator.txt", COMPARATOR_COLUMNS, 100), vdd)

    unit = switch["unit_f"]
    cs1, cint1 = units["cs1"] * unit, units["cint1"] * unit
    beta1 = cint1 / (cint1 + cs1)
    vocm = sampling["vocm"]

    for name in ("ota1_gain_enable", "ota1_swing_enable", "ota1_settling_enable", "ota1_noise_enable",
                 "ota2_gain_enable", "ota2_swing_enable", "ktc_noise_enable", "injection_enable",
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
    measured = measured_injection(corner)
    if measured is None:
        result.add("injection_form", "erf", "model's erf form of the Sheu-Hu error")
    else:
        points, source = measured
        result.add("injection_form", "table", f"{source}: measured curve, which the erf form underestimates")
        for x, error in points:
            result.add("injection_point", f"{x:+.4f} {error:+.4e}", result.entries[-1][2])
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
        "comparator_hysteresis_uv": comparator["hysteresis"] * 1e6,
        "injection_erf_deviation_uv": injection_deviation(parameters) * 1e6,
    }
    return result


def parameter_file(folder, environment=None, jobs=JOBS):
    """Characterise the corner in folder and write model_CORNER.params there. Returns the path and the result."""
    start = time.monotonic()
    result = characterise(folder, environment, jobs)
    result.seconds["characterisation"] = time.monotonic() - start
    path = result.write(Path(folder) / f"model_{result.corner}.params")
    return path, result


def print_result(result):
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in result.seconds.items():
        print(f"{name}_seconds = {value:.1f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        path, result = parameter_file(folder)
    except (CharacterisationError, OSError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    print(f"parameters: {path}")
    print_result(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
