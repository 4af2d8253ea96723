#!/usr/bin/env python3
"""Body-effect fit of the S1 switch and the capacitance of its holding node, per corner, for the Sheu-Hu argument."""
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import characterise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sheu_hu"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n"

SWITCH = "sky130_fd_pr__nfet_01v8_lvt w=32 l=0.2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74"
DRAIN_STEP = 5e-3
SOURCE_STEPS = np.round(np.arange(0.0, 0.8001, 0.05), 3)
GATE_STEP = 5e-3
GATE_TOP = 1.5
GATE_ON = 1.2
GATE_CAP = "@m.xsw.msky130_fd_pr__nfet_01v8_lvt[cgg]"
PHI_GRID = np.round(np.arange(0.100, 1.5005, 0.001), 3)

# holding-node capacitance
CAP_FREQUENCY = 10e6
CAP_INPUTS = np.round(np.arange(0.15, 0.7501, 0.025), 3)
FLOAT_RESISTANCE = 1e9
MACHINE_CORES = os.cpu_count() or 1
SLOT_TRIES = 240


class FitError(RuntimeError):
    pass


def kit_header(run_sp):
    """The lines of a signoff run.sp ahead of its netlist: corner, kit includes, temperature and vdd."""
    path = Path(run_sp)
    if not path.is_file():
        raise FitError(f"no run.sp at {path}")
    lines = path.read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise FitError(f"{path} has no '.include cells.spice' line to cut the header at")
    header = lines[:lines.index(".include cells.spice")]
    vdd = [line.split("=", 1)[1] for line in header if line.startswith(".param vdd=")]
    if not vdd or not any(line.startswith(".temp ") for line in header):
        raise FitError(f"the header of {path} sets no vdd or no temperature")
    return header, float(vdd[0])


def sweep_deck(header):
    return "\n".join([
        "* S1 switch: channel conductance against V_GS at stepped source voltages",
        *header[1:],
        f"xsw d g s 0 {SWITCH}",
        "vsource s 0 0",
        "vgate g s 0",
        f"vdrain d s {DRAIN_STEP}",
        ".control",
        f"dc vgate 0 {GATE_TOP} {GATE_STEP} vsource {SOURCE_STEPS[0]} {SOURCE_STEPS[-1]} 0.05",
        "wrdata sweep.txt v(s) v(g) i(vdrain)",
        "alter vgate dc = 0",
        "op",
        f"let capoff = {GATE_CAP}",
        "echo gatecap off $&capoff",
        f"alter vgate dc = {GATE_ON}",
        "op",
        f"let capon = {GATE_CAP}",
        "echo gatecap on $&capon",
        ".endc",
        ".end",
    ]) + "\n"


def element_nodes(tokens):
    """Nodes of one element line of a Magic netlist: those ahead of the model name, or the two of a C."""
    if tokens[0][0] in "Cc":
        return tokens[1:3]
    for index, token in enumerate(tokens[1:], start=1):
        if token.startswith("sky130_fd_pr__"):
            return tokens[1:index]
    raise FitError(f"no model name on the line of {tokens[0]}")


def holding_node_deck(header, netlist, side, vdd):
    """AC deck of one side's top plate with every element of the extracted core that touches the top plate,
    the bottom plate or the hold node. S1 is off with its gate at vss, S2 towards the hold capacitor is on, and
    every other node is a DC source, so it is an AC ground."""
    text = Path(netlist).read_text().splitlines()
    start = next((i for i, line in enumerate(text) if line.lower().startswith(".subckt integrator1")), None)
    if start is None:
        raise FitError(f"{netlist} holds no integrator1 subcircuit")
    top, bottom, hold = f"top{side}", f"bot{side}", f"hold{side}"
    near = {top, bottom, hold}
    elements, others = [], set()
    for line in text[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        tokens = line.split()
        if not tokens or tokens[0][0] not in "XxCc":
            continue
        nodes = element_nodes(tokens)
        if near & set(nodes):
            elements.append(line)
            others.update(node for node in nodes if node not in near)
    if not any("cap_mim" in line for line in elements):
        raise FitError(f"no MIM capacitor on {top} in {netlist}")

    inputs = {"p": "inp", "n": "inn"}[side]
    levels = {"vss": 0.0, "vdd": vdd, "vcm": 0.45, "vrefp": 0.75, "vrefn": 0.15, "vcmi": 0.19, "ph1d": vdd,
              f"sum{side}": 0.19}
    sources = []
    for node in sorted(others):
        if node == inputs:
            continue
        sources.append(f"vtie_{node} {node} 0 {levels.get(node, 0.0)}")
    lines = ["* holding node of S1: capacitance of the top plate at the S1 turn-off", *header[1:],
             *elements, *sources,
             f"vfar {inputs} 0 0.45",
             "vbias bias 0 0.45",
             f"rtop {top} bias {FLOAT_RESISTANCE:g}",
             f"rhold {hold} vtie_hold {FLOAT_RESISTANCE:g}",
             "vholdbias vtie_hold 0 0.19",
             f"itest 0 {top} dc 0 ac 1",
             ".control",
             f"foreach vin {' '.join(f'{v:.3f}' for v in CAP_INPUTS)}",
             "  alter vbias dc = $vin",
             "  alter vfar dc = $vin",
             f"  ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
             f"  let cap = -1 / (2 * pi * {CAP_FREQUENCY:g} * imag(v({top})))",
             "  echo capacitance $vin $&cap",
             "end",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def wait_for_slot():
    """Returns once the machine runs fewer ngspice processes than it has cores."""
    for _ in range(SLOT_TRIES):
        count = subprocess.run(["pgrep", "-c", "ngspice"], capture_output=True, text=True).stdout.strip()
        if int(count or 0) < MACHINE_CORES:
            return
        time.sleep(5)
    raise FitError("no free core for ngspice")


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    wait_for_slot()
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (Path(name).stem + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout:
        raise FitError(f"ngspice failed on {folder / name}, see its log")
    return done.stdout


def read_sweep(path):
    """(source voltage, V_GS, drain current) columns of a wrdata file of the sweep deck."""
    try:
        table = characterise.read_table(path, ["source", "gate", "drain"], minimum_rows=20)
    except characterise.CharacterisationError as error:
        raise FitError(str(error)) from None
    return table["source"], table["gate"] - table["source"], np.abs(table["drain"])


def extrapolate(gate, conductance):
    """Threshold and slope of the tangent at the steepest point of conductance against gate voltage."""
    slope = np.gradient(conductance, gate)
    steepest = int(np.argmax(slope[1:-1])) + 1
    beta = float(slope[steepest])
    if beta <= 0:
        raise FitError("the conductance never rises with the gate")
    return float(gate[steepest] - conductance[steepest] / beta), beta


def body_fit(sources, thresholds, grid=PHI_GRID):
    """V_T0, g, Phi_B and largest error of V_TE = V_T0 + g (sqrt(Phi_B + V_in) - sqrt(Phi_B)), least squares
    for each Phi_B of the grid, the grid point with the smallest squared error kept."""
    best = None
    for phi in grid:
        column = np.sqrt(phi + sources) - np.sqrt(phi)
        matrix = np.column_stack([np.ones_like(column), column])
        (vt0, gamma), *_ = np.linalg.lstsq(matrix, thresholds, rcond=None)
        error = thresholds - (vt0 + gamma * column)
        score = float(np.sum(error ** 2))
        if best is None or score < best[0]:
            best = (score, float(vt0), float(gamma), float(phi), float(np.max(np.abs(error))))
    return {"vt0": best[1], "gamma": best[2], "phi_b": best[3], "fit_error": best[4]}


def fit_sweep(source, gate_source, current, drain_step=DRAIN_STEP):
    """Per source step the extrapolated V_TE and beta, with the body-effect fit of V_TE."""
    levels = np.unique(np.round(source, 6))
    if len(levels) < 3:
        raise FitError(f"the sweep has {len(levels)} source steps, at least 3 needed")
    thresholds, betas = [], []
    for level in levels:
        chosen = np.abs(source - level) < 1e-6
        threshold, beta = extrapolate(gate_source[chosen], current[chosen] / drain_step)
        thresholds.append(threshold)
        betas.append(beta)
    fit = body_fit(levels, np.array(thresholds))
    fit.update({"sources": levels.tolist(), "thresholds": thresholds, "betas": betas})
    return fit


def read_capacitance(log):
    rows = [line.split()[1:3] for line in log.splitlines() if line.startswith("capacitance ")]
    if len(rows) != len(CAP_INPUTS):
        raise FitError(f"the capacitance deck printed {len(rows)} of {len(CAP_INPUTS)} points")
    values = np.array(rows, dtype=float)
    if not np.all((values[:, 1] > 1e-13) & (values[:, 1] < 1e-10)):
        raise FitError("a holding-node capacitance lies outside 0.1 to 100 pF")
    return values[:, 0].tolist(), values[:, 1].tolist()


def read_gate_capacitance(log):
    """Channel capacitance of the switch: its gate capacitance on at V_GS = GATE_ON less that off at V_GS = 0,
    which leaves out the overlaps."""
    rows = dict(line.split()[1:3] for line in log.splitlines() if line.startswith("gatecap "))
    if set(rows) != {"off", "on"}:
        raise FitError("the sweep deck printed no gate capacitance")
    off, on = float(rows["off"]), float(rows["on"])
    if not 0 < off < on:
        raise FitError(f"gate capacitance off {off:.3g} F and on {on:.3g} F are not ordered")
    return off, on - off


def fit_corner(corner, run_sp, netlist, folder):
    header, vdd = kit_header(run_sp)
    log = run_deck(folder, "sweep.sp", sweep_deck(header))
    fit = fit_sweep(*read_sweep(folder / "sweep.txt"))
    fit["gate_cap_off"], fit["channel_cap"] = read_gate_capacitance(log)
    fit.update({"corner": corner, "vdd": vdd, "header": str(run_sp), "netlist": str(netlist)})
    for side in ("p", "n"):
        log = run_deck(folder, f"cap_{side}.sp", holding_node_deck(header, netlist, side, vdd))
        fit[f"cap_inputs_{side}"], fit[f"caps_{side}"] = read_capacitance(log)
    return fit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="CORNER=RUN_SP", help="a corner and a run.sp signoff wrote there")
    parser.add_argument("--netlist", required=True, help="the extracted integrator1 netlist the runs used")
    parser.add_argument("--out", default=str(BUILD / "fits.json"))
    args = parser.parse_args(argv)
    fits = {}
    try:
        for item in args.runs:
            corner, _, run_sp = item.partition("=")
            if not run_sp:
                raise FitError(f"'{item}' is not CORNER=RUN_SP")
            fits[corner] = fit_corner(corner, run_sp, args.netlist, BUILD / corner)
    except FitError as error:
        print(f"sheu_hu_fit.py: {error}", file=sys.stderr)
        return 1
    # corners fitted before are kept
    out = Path(args.out)
    kept = json.loads(out.read_text()) if out.is_file() else {}
    kept.update(fits)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(kept, indent=1) + "\n")
    for corner, fit in fits.items():
        print(f"{corner}: V_T0 {fit['vt0']:.4f} V, g {fit['gamma']:.4f} V^0.5, Phi_B {fit['phi_b']:.3f} V, "
              f"largest error {fit['fit_error'] * 1e3:.2f} mV, beta {fit['betas'][0] * 1e3:.1f} to "
              f"{fit['betas'][-1] * 1e3:.1f} mA/V^2, C_s {fit['caps_p'][0] * 1e12:.4f} pF (p, 0.15 V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
