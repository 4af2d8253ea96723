"""Convergence study of the whole-circuit density deck: one run a setting, and the table of runs."""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import integrator_steps  # noqa: E402
from drawn_core import flattened, is_extracted  # noqa: E402
from latch import disturbances  # noqa: E402

PERIOD = 390.625e-9
FIRST_EDGE = 50e-9
SETTLE_CYCLES = 32
FULL_SCALE = 0.6
# the counter's clock rises 10 ns before each rising clock edge (benches/counter_clock.spice)
SAMPLE_LEAD = 10e-9

# the nodes whose edges decide what the first integrator samples and which bit the DAC applies
DECIDING = ["xdut.xint1.gatep", "xdut.xint1.gaten", "xdut.ph1d", "xdut.ph2", "xdut.strobe"]
SAMPLING = ["xdut.xint1.gatep", "xdut.xint1.gaten", "xdut.ph2"]

# Settings. The reference takes the injection deck's tolerances; every other setting
# changes one thing from it, apart from the candidates, which combine changes that held.
REFERENCE = {"step": 0.25e-9, "options": "reltol=1e-4 chgtol=1e-16 bypass=0", "window": None}
SETTINGS = {
    "reference": REFERENCE,
    "half_step": {"step": 0.125e-9, "options": "reltol=1e-5 chgtol=1e-16 bypass=0", "window": None},
    "step_1ns": {**REFERENCE, "step": 1e-9},
    "step_5ns": {**REFERENCE, "step": 5e-9},
    "reltol_1e-3": {**REFERENCE, "options": "reltol=1e-3 chgtol=1e-16 bypass=0"},
    "reltol_2e-3": {**REFERENCE, "options": "reltol=2e-3 chgtol=1e-16 bypass=0"},
    "chgtol_default": {**REFERENCE, "options": "reltol=1e-4 chgtol=1e-14 bypass=0"},
    "bypass": {**REFERENCE, "options": "reltol=1e-4 chgtol=1e-16 bypass=1"},
    "gear": {**REFERENCE, "options": "reltol=1e-4 chgtol=1e-16 bypass=0 method=gear"},
    "landed": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-14 bypass=1", "window": None},
    # candidates: a longer step with looser tolerances, fine steps only in the window
    "step_1ns_reltol_1e-3": {"step": 1e-9, "options": "reltol=1e-3 chgtol=1e-16 bypass=0", "window": None},
    "step_2ns_reltol_1e-3": {"step": 2e-9, "options": "reltol=1e-3 chgtol=1e-16 bypass=0", "window": None},
    "window_200mhz_reltol_2e-3": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-16 bypass=0",
                                  "window": (0e-9, 170e-9, 200e6)},
    # the landed 5 ns step with one tolerance tightened at a time, and the integration method
    "step_5ns_reltol_2e-3": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-16 bypass=0", "window": None},
    "step_5ns_reltol_1e-3": {"step": 5e-9, "options": "reltol=1e-3 chgtol=1e-16 bypass=0", "window": None},
    "step_5ns_reltol_2e-3_bypass": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-16 bypass=1", "window": None},
    "step_5ns_reltol_1e-3_gear": {"step": 5e-9, "options": "reltol=1e-3 chgtol=1e-16 bypass=0 method=gear",
                                  "window": None},
    "step_1ns_reltol_1e-3_gear": {"step": 1e-9, "options": "reltol=1e-3 chgtol=1e-16 bypass=0 method=gear",
                                  "window": None},
    # fine steps only through the edges of the nodes that decide the sample and the bit
    "edges_1ghz_reltol_2e-3": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-16 bypass=0", "window": None,
                               "gate": {"nodes": DECIDING, "frequency": 1e9}},
    "edges_1ghz_reltol_1e-3": {"step": 5e-9, "options": "reltol=1e-3 chgtol=1e-16 bypass=0", "window": None,
                               "gate": {"nodes": DECIDING, "frequency": 1e9}},
    # Gear's second order in place of the trapezoidal rule, which rings on the switch edges
    "gear_step_5ns_reltol_2e-3": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-16 bypass=0 method=gear",
                                  "window": None},
    "gear_landed": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-14 bypass=1 method=gear", "window": None},
    "gear_step_5ns_reltol_2e-3_bypass": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-16 bypass=1 method=gear",
                                         "window": None},
    "gear_step_5ns_reltol_2e-3_chgtol_default": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-14 bypass=0 method=gear",
                                                 "window": None},
    "gear_step_5ns_reltol_2e-3_chgtol_1e-15": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-15 bypass=0 method=gear",
                                               "window": None},
    "gear_step_5ns_reltol_2e-3_chgtol_1e-15_bypass": {"step": 5e-9,
                                                      "options": "reltol=2e-3 chgtol=1e-15 bypass=1 method=gear",
                                                      "window": None},
    # Gear at the landed tolerances, with fine steps only through S1's turn-off and ph2's edges
    "gear_landed_edges_500mhz": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-14 bypass=1 method=gear",
                                 "window": None, "gate": {"nodes": SAMPLING, "frequency": 500e6}},
    "gear_landed_edges_1ghz": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-14 bypass=1 method=gear",
                               "window": None, "gate": {"nodes": SAMPLING, "frequency": 1e9}},
    "gear_landed_s1_1ghz": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-14 bypass=1 method=gear",
                            "window": None, "gate": {"nodes": SAMPLING[:2], "frequency": 1e9}},
    "gear_landed_window_tt_500mhz": {"step": 5e-9, "options": "reltol=2e-3 chgtol=1e-14 bypass=1 method=gear",
                                     "window": (55e-9, 100e-9, 500e6)},
    "step_1ns_reltol_1e-3_trtol_1": {"step": 1e-9, "options": "reltol=1e-3 chgtol=1e-16 bypass=0 trtol=1",
                                     "window": None},
    # Gear with chgtol 1e-16 between 5 and 1 ns, for the drawn core
    "gear_step_2ns_reltol_2e-3": {"step": 2e-9, "options": "reltol=2e-3 chgtol=1e-16 bypass=0 method=gear",
                                  "window": None},
    "gear_step_2ns_reltol_1e-3": {"step": 2e-9, "options": "reltol=1e-3 chgtol=1e-16 bypass=0 method=gear",
                                  "window": None},
    "gear_step_1ns_reltol_2e-3": {"step": 1e-9, "options": "reltol=2e-3 chgtol=1e-16 bypass=0 method=gear",
                                  "window": None},
}

# start-up lines that signoff writes for every run; the kit's models need the first three
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n"
DENSITY_DECK = ROOT / "benches" / "modulator_dc.sp"

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
REFERENCE_CYCLES = 64
RELAXED_CYCLES = 96
# a reference's check at half its step, compared over cycles 8 to 19
HALF_STEP_CYCLES = 20
REFERENCE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TT_RELAXATIONS = ("landed", "reltol_2e-3", "step_5ns", "step_1ns_reltol_1e-3", "step_2ns_reltol_1e-3",
                  "window_200mhz_reltol_2e-3", "step_5ns_reltol_2e-3", "step_5ns_reltol_1e-3",
                  "step_5ns_reltol_2e-3_bypass", "step_5ns_reltol_1e-3_gear", "gear_landed",
                  "gear_step_5ns_reltol_2e-3", "gear_step_5ns_reltol_2e-3_bypass",
                  "gear_step_5ns_reltol_2e-3_chgtol_default", "gear_step_5ns_reltol_2e-3_chgtol_1e-15",
                  "gear_step_5ns_reltol_2e-3_chgtol_1e-15_bypass", "step_1ns_reltol_1e-3_gear")
FF_COLD_RELAXATIONS = ("step_1ns_reltol_1e-3", "step_5ns_reltol_2e-3", "step_5ns_reltol_1e-3",
                       "step_1ns_reltol_1e-3_gear", "step_1ns_reltol_1e-3_trtol_1", "gear_step_5ns_reltol_2e-3",
                       "gear_step_5ns_reltol_2e-3_bypass")
SS_HOT_RELAXATIONS = ("gear_step_5ns_reltol_2e-3",)

SIGNALS = integrator_steps.SIGNALS + integrator_steps.GATES + [
    "vdd", "bit", "xdut.strobe", "xdut.xcomp.ql", "xdut.xcomp.qbl"]


def window_source(window):
    """Fine steps over part of every cycle without a breakpoint.

    A smooth burst on a dummy 10 ohm and 10 pF forces the truncation error, and so the
    step, down where the window is open, and PWL corners would restart the integration at
    first order instead. The step in the window scales as the burst's period. ngspice's
    pwr keeps the sign of its base, so the distance from the centre is taken as abs.
    """
    start, end, frequency = window
    centre, half = (start + end) / 2, (end - start) / 2
    phase = f"(time - {FIRST_EDGE!r} - floor((time - {FIRST_EDGE!r})/{PERIOD!r})*{PERIOD!r})"
    return (f"bwindow burst 0 v = exp(-pwr(abs({phase} - {centre!r})/{half!r}, 8)) * "
            f"sin({2 * np.pi * frequency!r}*time)\nrwindow burst burstload 10\ncwindow burstload 0 10p\n")


def gate_source(gate):
    """Fine steps while any of the circuit's deciding nodes is between its rails.

    The same dummy burst as window_source, but its amplitude follows the nodes: it is
    near one while a node is between about 15 % and 85 % of vdd and near zero on the
    rails, so the steps are fine through each edge of S1's gates, S2's phase, ph2 and
    the strobe, wherever the corner puts it, and set by the tolerances elsewhere.
    """
    nodes, frequency = gate["nodes"], gate["frequency"]
    terms = " + ".join(f"exp(-pwr(abs(v({node})/{{vdd}} - 0.5)/0.35, 8))" for node in nodes)
    return (f"bgate burst 0 v = min({terms}, 1) * sin({2 * np.pi * frequency!r}*time)\n"
            f"rgate burst burstload 10\ncgate burstload 0 10p\n")


def inlined(path):
    """A deck's lines with its .include lines of project files replaced by those files, as signoff does."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            lines += inlined(ROOT / words[1])
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(folder, header, cells, fraction, setting, cycles, deck=DENSITY_DECK):
    """The study deck: the corner's header, the density deck without its control section, the setting's
    options and the saved nodes."""
    header_lines = Path(header).read_text().splitlines()
    supply = next((k for k, line in enumerate(header_lines) if line.startswith(".param vdd=")), None)
    if supply is None:
        raise ValueError(f"{header} holds no .param vdd line")
    body = inlined(deck)
    if is_extracted(Path(cells).read_text()):
        body = flattened("\n".join(body)).splitlines()
    control = next((k for k, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if control is None:
        raise ValueError(f"{deck} has no control section")
    lines = [f"Convergence study at {fraction:+.2f} of full scale"] + header_lines[1:supply + 1]
    lines.append(f'.include "{Path(cells).resolve()}"')
    for line in body[1:control]:
        if line.startswith(".param supply_start"):
            line = f".param supply_start=1 supply_ramp=1n input_diff={fraction * FULL_SCALE!r} test_level=0"
        if line.strip() == ".options bypass=1":
            continue
        lines.append(line)
    if setting["window"]:
        lines.append(window_source(setting["window"]))
    if setting.get("gate"):
        lines.append(gate_source(setting["gate"]))
    stop = FIRST_EDGE + (cycles + 1) * PERIOD
    saved = " ".join(name if name.startswith("v(") else f"v({name})" for name in SIGNALS)
    lines += [".control", f"option {setting['options']}", f"save {saved}",
              f"tran 0.1n {stop!r} 0 {setting['step']!r}", "rusage all", "set filetype=binary",
              f"write waves.raw {saved}", ".endc", ".end"]
    path = folder / "study.sp"
    path.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return path


def read_raw(path):
    """Real vectors of an ngspice binary rawfile as {name: array}, v() stripped."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary rawfile")
    header = data[:marker].decode(errors="replace").splitlines()
    count = int(next(line.split(":")[1] for line in header if line.startswith("No. Variables")))
    points = int(next(line.split(":")[1] for line in header if line.startswith("No. Points")))
    start = header.index("Variables:") + 1
    names = []
    for line in header[start:start + count]:
        name = line.split()[1].lower()
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    table = np.frombuffer(data[marker + 8:marker + 8 + 8 * count * points], dtype=np.float64)
    if table.size != count * points:
        raise ValueError(f"{path} holds {table.size} values, {count * points} expected")
    table = table.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def log_figures(text):
    """Time points, Newton iterations and analysis seconds from ngspice's rusage."""
    figures = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([\d.]+)")):
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise ValueError(f"the log gives '{key}' {len(found)} times")
        figures[key] = float(found[0])
    return figures


def cycle_steps(waves, vdd):
    """Each ph2 of the first integrator: the DAC sign, out1 at the start and out1's change to the next ph2."""
    ph2 = waves["xdut.ph2"]
    out = waves["xdut.out1p"] - waves["xdut.out1n"]
    starts = np.flatnonzero((ph2[:-1] < 0.1 * vdd) & (ph2[1:] >= 0.1 * vdd))
    ends = np.flatnonzero((ph2[:-1] >= 0.9 * vdd) & (ph2[1:] < 0.9 * vdd))
    rows = []
    for start, following in zip(starts, starts[1:]):
        end = ends[(ends > start) & (ends < following)]
        if len(end) != 1:
            raise ValueError(f"the ph2 from {waves['time'][start] * 1e6:.4g} us has {len(end)} falls")
        middle = (start + end[0]) // 2
        sign = 1.0 if waves["xdut.dp"][middle] > waves["xdut.dn"][middle] else -1.0
        rows.append((sign, out[start], out[following] - out[start]))
    return np.array(rows)


def input_taken(rows):
    """Input that the first integrator takes, as a fraction of full scale, and the rms scatter in V at its input.

    Each cycle's step is fitted as A - B sign - L out1: A over B is the input against the DAC
    level, so A / B is the input in full scale, and the residual over B / FULL_SCALE is the
    cycle's scatter referred to the input. The DAC sign is the one that the DAC applied.
    """
    sign, level, step = rows.T
    matrix = np.column_stack([np.ones_like(sign), -sign, -level])
    (a, b, _), *_ = np.linalg.lstsq(matrix, step, rcond=None)
    if not b > 0:
        raise ValueError(f"the DAC term of the fit is {b:.3g} V")
    residual = step - matrix @ np.linalg.lstsq(matrix, step, rcond=None)[0]
    return a / b, float(np.sqrt(np.mean(residual ** 2)) / (b / FULL_SCALE))


def judge(waves, fraction, cycles):
    """Input taken, scatter, latch holds and count of one run, over the counted cycles."""
    time_axis = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    rows = cycle_steps(waves, vdd)[SETTLE_CYCLES:]
    taken, scatter = input_taken(rows)
    edges = FIRST_EDGE + np.arange(SETTLE_CYCLES + 1, cycles + 1) * PERIOD + 0.5e-9
    samples = edges - SAMPLE_LEAD
    if samples[-1] > time_axis[-1]:
        raise ValueError("the run ends before its last sample")
    bits = np.interp(samples, time_axis, waves["bit"]) > vdd / 2
    disturbed, worst = disturbances(time_axis, waves["xdut.strobe"], waves["xdut.xcomp.ql"],
                                    waves["xdut.xcomp.qbl"], vdd, samples)
    # the charge held on Cs1 as ph2 starts, against the input then, from the cycle account
    sampling = integrator_steps.account(waves, fraction, vdd)[SETTLE_CYCLES:, 1]
    return {
        "input_fs": float(taken),
        "scatter_mv": 1e3 * scatter,
        "latch_disturbed": disturbed,
        "latch_excursion_pct": 100 * worst,
        "ones": int(np.count_nonzero(bits)),
        "counted": len(samples),
        "sampling_mv": 1e3 * float(np.mean(sampling)),
        "sampling_spread_mv": 1e3 * float(np.std(sampling)),
        # per cycle, for comparing runs of different lengths over the same cycles
        "steps": [[float(value) for value in row] for row in rows],
        "bits": "".join("1" if bit else "0" for bit in bits),
    }


def run(args):
    setting = SETTINGS[args.setting]
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, args.header, args.cells, args.fraction, setting, args.cycles)
    started = time.monotonic()
    with open(folder / "study.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=log, stderr=subprocess.STDOUT)
    if code != 0:
        raise ValueError(f"ngspice exited with {code} in {folder}, see study.log")
    finish(folder, args.setting, args.fraction, args.cycles, args.corner, time.monotonic() - started)


def finish(folder, setting, fraction, cycles, corner, wall=None):
    """Judge a finished run folder and write its result.json."""
    text = (folder / "study.log").read_text(errors="replace")
    if re.search(r"(?i)timestep too small|simulation\(s\) aborted|^\s*error", text, re.M):
        raise ValueError(f"ngspice failed in {folder}, see study.log")
    result = {"setting": setting, "fraction": fraction, "cycles": cycles, "corner": corner, "wall_seconds": wall,
              **log_figures(text)}
    # a short run, a check of a reference, has no counted cycles and is compared with the check command
    if cycles > SETTLE_CYCLES:
        result.update(judge(read_raw(folder / "waves.raw"), fraction, cycles))
    (folder / "result.json").write_text(json.dumps(result) + "\n")
    print(json.dumps({key: value for key, value in result.items() if key not in ("steps", "bits")}))


def early_cycles(folder, first, count):
    """The per-cycle account of cycles first to first + count of a run, from its rawfile."""
    waves = read_raw(Path(folder) / "waves.raw")
    rows = cycle_steps(waves, float(np.median(waves["vdd"])))
    if len(rows) < first + count:
        raise ValueError(f"{folder} has {len(rows)} cycles, {first + count} needed")
    return rows[first:first + count]


def check(args):
    """A reference against a run at half its step and a tighter reltol, over the same early cycles.

    Both start from the same operating point, so before the loop settles their cycles are
    still the same circuit's and can be compared one by one.
    """
    reference = early_cycles(args.reference, args.first, args.count)
    tighter = early_cycles(args.tighter, args.first, args.count)
    if np.any(reference[:, 0] != tighter[:, 0]):
        raise ValueError("the two runs applied different DAC signs")
    taken, scatter = input_taken(reference)
    again, scatter_again = input_taken(tighter)
    sign, level, step = reference.T
    gain = np.linalg.lstsq(np.column_stack([np.ones_like(sign), -sign, -level]), step, rcond=None)[0][1]
    step_difference = np.max(np.abs(reference[:, 2] - tighter[:, 2])) / (gain / FULL_SCALE)
    print(json.dumps({"reference": str(args.reference), "tighter": str(args.tighter), "cycles": [args.first, args.first + args.count],
                      "input_fs": taken, "tighter_input_fs": again, "difference_pct_fs": 100 * (again - taken),
                      "scatter_mv": 1e3 * scatter, "tighter_scatter_mv": 1e3 * scatter_again,
                      "largest_step_difference_mv": 1e3 * step_difference}))


def plan():
    """The study's runs as (corner, fraction, setting, cycles), the ones in doc/convergence.rst."""
    runs = [(corner, 0.35, "reference", REFERENCE_CYCLES) for corner in REFERENCE_CORNERS]
    runs += [("tt", 0.35, setting, RELAXED_CYCLES) for setting in TT_RELAXATIONS]
    runs += [("ff_cold", 0.35, setting, RELAXED_CYCLES) for setting in FF_COLD_RELAXATIONS]
    runs += [("ss_hot", 0.35, setting, RELAXED_CYCLES) for setting in SS_HOT_RELAXATIONS]
    runs += [("tt", 0.25, "reference", REFERENCE_CYCLES), ("tt", 0.25, "step_1ns_reltol_1e-3_gear", RELAXED_CYCLES)]
    return runs


def drawn_plan():
    """The runs on the drawn first integrator in doc/convergence.rst, The drawn core."""
    runs = [(corner, fraction, "reference", REFERENCE_CYCLES) for corner in CORNERS for fraction in (0.25, 0.35)]
    runs += [("ss_cold", 0.35, setting, RELAXED_CYCLES) for setting in ("gear_step_2ns_reltol_1e-3",
                                                                           "step_1ns_reltol_1e-3_gear")]
    runs += [(corner, fraction, "gear_step_1ns_reltol_2e-3", RELAXED_CYCLES) for corner in CORNERS
             for fraction in (0.25, 0.35)]
    runs += [(corner, 0.35, "half_step", HALF_STEP_CYCLES) for corner in CORNERS]
    return runs


def prepare(folder, config="signoff/modulator.toml"):
    """Header of each corner and the whole circuit's cells, from short signoff runs. The cells come from
    the given configuration, so postlayout/modulator_postlayout.toml gives the drawn first integrator."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for corner in CORNERS:
        subprocess.run(["signoff", "sim", "signoff/modulator.toml", "ota2_ac", "--corner", corner], cwd=ROOT,
                       check=True, capture_output=True)
        header = folder / f"header_{corner}.sp"
        header.write_text((ROOT / f"build/signoff/modulator.sim.ota2_ac/spec/ota2_ac/{corner}/run.sp").read_text())
        paths[corner] = header
    subprocess.run(["signoff", "sim", config, "phases", "--corner", "tt", "--at", "vdd=1.8"],
                   cwd=ROOT, check=True, capture_output=True)
    name = Path(config).stem
    found = sorted((ROOT / f"build/signoff/{name}.sim.phases/spec/phases").glob("*/cells.spice"))
    if not found:
        raise ValueError("the phases run left no cells.spice")
    cells = folder / "cells.spice"
    cells.write_text(found[0].read_text())
    return paths, cells


def study(args):
    """Every run of the plan, args.jobs at a time, one thread each, then the table."""
    from concurrent.futures import ThreadPoolExecutor
    folder = Path(args.folder)
    headers, cells = prepare(folder, args.config)

    def one(run):
        corner, fraction, setting, cycles = run
        out = folder / f"{corner}_{fraction:+.2f}_{setting}_{cycles}"
        if (out / "result.json").is_file():
            return out / "result.json"
        command = [sys.executable, __file__, "run", "--header", str(headers[corner]), "--cells", str(cells),
                   "--corner", corner, "--fraction", repr(fraction), "--setting", setting, "--cycles", str(cycles),
                   "--folder", str(out)]
        subprocess.run(command, check=True, capture_output=True)
        return out / "result.json"

    runs = plan() if args.config == "signoff/modulator.toml" else drawn_plan()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, runs))
    args.results = [str(path) for path in results]
    table(args)


def deck_init(setting):
    """Start-up lines for a bench's own whole-circuit deck: signoff's, the project on the source
    path as in signoff's run folders, and the setting in the variables that the deck reads."""
    if setting["window"] or setting.get("gate"):
        raise ValueError("a bench deck takes a setting without a window")
    return (SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
            f"set whole_circuit_step={setting['step']!r}\n"
            f"set whole_circuit_options=( {setting['options']} )\n")


def reads_setting(text):
    """Whether a deck takes its step and tolerances from the whole-circuit variables."""
    return "$whole_circuit_step" in text and "$whole_circuit_options" in text


def bench_deck(args):
    """One whole-circuit deck of a bench, as signoff or the agreement bench wrote it, again with a setting.

    The deck's own files are copied beside it, and its figures are read as its bench reads them.
    """
    from model_agreement import counted_ones, latch_disturbed, load, read_bitstream, COUNT_CYCLES
    source = Path(args.deck).resolve()
    folder = Path(args.folder)
    deck = prepare_deck(source, folder, SETTINGS[args.setting])
    started = time.monotonic()
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL, stdout=out,
                               stderr=subprocess.STDOUT)
    if code != 0:
        raise ValueError(f"ngspice exited with {code}, see {log}")
    figures = {"setting": args.setting, "deck": str(source), "wall_seconds": time.monotonic() - started,
               **log_figures(log.read_text(errors="replace"))}
    printed = re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text(errors="replace"))
    figures.update({name: value for name, value in printed if name not in figures})
    if source.name == "run.sp" and (folder / "counter.txt").is_file():
        post = subprocess.run([sys.executable, "benches/count_check.py", "--latch"], cwd=ROOT, capture_output=True,
                              text=True, env={**os.environ, "SIGNOFF_DIR": str(folder.resolve())})
        if post.returncode != 0:
            raise ValueError(post.stdout + post.stderr)
        figures.update(dict(line.split(" = ") for line in post.stdout.splitlines() if " = " in line))
    elif source.name.startswith("transistors_"):
        name = source.stem.removeprefix("transistors_")
        waves = load(folder / f"transistors_{name}.txt")
        ones, samples = counted_ones(waves)
        model = read_bitstream(source.parent / f"model_{name}.txt")
        figures.update({"ones": ones, "model_ones": model, "density_error": abs(model - ones) / COUNT_CYCLES,
                        "latch_disturbed": latch_disturbed(waves, samples)})
    (folder / "figures.json").write_text(json.dumps(figures) + "\n")
    print(json.dumps(figures))


def prepare_deck(source, folder, setting):
    """The folder for a bench deck's run again: the deck, the files it names beside it, and start-up lines."""
    source = Path(source)
    text = source.read_text()
    if not reads_setting(text):
        raise ValueError(f"{source.name} does not read the whole-circuit step and options")
    folder.mkdir(parents=True, exist_ok=True)
    for item in source.parent.iterdir():
        if item.is_file() and (item.name in ("cells.spice", "header.spice", "fixture.spice")
                               or item.name.startswith("cosim")):
            (folder / item.name).write_bytes(item.read_bytes())
            (folder / item.name).chmod(item.stat().st_mode)
    deck = folder / source.name
    deck.write_text(text)
    (folder / ".spiceinit").write_text(deck_init(setting))
    return deck


def windowed(result, cycles):
    """Input taken and scatter over the first counted cycles of a run."""
    rows = np.array(result["steps"][:cycles])
    if len(rows) < cycles:
        raise ValueError(f"the {result['setting']} run has {len(rows)} counted cycles, {cycles} needed")
    return input_taken(rows)


def table(args):
    """Every run against the reference of its corner and input, over the reference's counted cycles."""
    results = [json.loads(Path(path).read_text()) for path in args.results]
    results = [item for item in results if "steps" in item]
    references = {(item["corner"], item["fraction"]): item for item in results if item["setting"] == "reference"}
    results.sort(key=lambda item: (item["corner"], item["fraction"], item["iterations"]))
    print("| Corner | Input (FS) | Setting | Cycles | Input taken (FS) | Against the reference (% FS) | "
          "Scatter (mV rms) | Latch holds disturbed, whole run | Ones | Points | Newton iterations | Minutes |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for item in results:
        reference = references.get((item["corner"], item["fraction"]))
        if reference is None:
            raise ValueError(f"no reference run at {item['corner']} and {item['fraction']:+.2f}")
        # a check of the reference itself runs fewer cycles, and is judged over its own
        window = min(reference["counted"], item["counted"])
        taken, scatter = windowed(item, window)
        base, _ = windowed(reference, window)
        ones = item["bits"][:window].count("1")
        print(f"| {item['corner']} | {item['fraction']:+.2f} | {item['setting']} | {item['cycles']} | {taken:.5f} | "
              f"{100 * (taken - base):+.3f} | {1e3 * scatter:.2f} | {item['latch_disturbed']} of {item['counted']} | "
              f"{ones} of {window} | {item['points']:.0f} | {item['iterations']:.0f} | {item['seconds'] / 60:.1f} |")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="one run of the density deck with one setting")
    one.add_argument("--header", required=True, help="a run.sp that signoff wrote at the corner, for its header")
    one.add_argument("--cells", required=True, help="a cells.spice that signoff wrote for a whole-circuit bench")
    again = commands.add_parser("judge", help="judge a run folder whose simulation has finished")
    for command in (one, again):
        command.add_argument("--corner", required=True)
        command.add_argument("--fraction", type=float, required=True)
        command.add_argument("--setting", choices=sorted(SETTINGS), required=True)
        command.add_argument("--cycles", type=int, default=288)
        command.add_argument("--folder", required=True)
    whole = commands.add_parser("study", help="every run of the study, then the table")
    whole.add_argument("--folder", required=True)
    whole.add_argument("--jobs", type=int, required=True, help="runs at once, one thread each")
    whole.add_argument("--config", default="signoff/modulator.toml",
                       help="configuration whose cells the study runs; any other than the regression's "
                            "takes the drawn core's plan")
    bench = commands.add_parser("deck", help="a bench's whole-circuit deck again with a setting")
    bench.add_argument("--deck", required=True, help="run.sp of a deck bench, or transistors_*.sp of the agreement bench")
    bench.add_argument("--setting", choices=sorted(SETTINGS), required=True)
    bench.add_argument("--folder", required=True)
    tighter = commands.add_parser("check", help="a reference against a short run at half its step and reltol 1e-5")
    tighter.add_argument("--reference", required=True, help="the reference's run folder")
    tighter.add_argument("--tighter", required=True, help="the tighter run's folder")
    tighter.add_argument("--first", type=int, default=8, help="first cycle compared")
    tighter.add_argument("--count", type=int, default=12, help="cycles compared")
    summary = commands.add_parser("table", help="the table of finished runs")
    summary.add_argument("results", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run(args)
        elif args.command == "study":
            study(args)
        elif args.command == "deck":
            bench_deck(args)
        elif args.command == "check":
            check(args)
        elif args.command == "judge":
            finish(Path(args.folder), args.setting, args.fraction, args.cycles, args.corner)
        else:
            table(args)
    except (ValueError, OSError, StopIteration, subprocess.CalledProcessError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
