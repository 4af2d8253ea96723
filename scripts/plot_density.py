"""Ones density against DC input: the behavioural model's sweep beside the transistor runs and the ideal line."""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import run_folders  # noqa: E402
from model_agreement import COUNT_CYCLES, INPUTS, SETTLE_CYCLES, read_bitstream, runner_figures  # noqa: E402

INPUT_STEP = 0.05
BUILD = run_folders.ROOT / "build" / "plots"
# the model bench's three inputs; its deck at +0.25 is the density deck
BENCH_INPUTS = ("minus_0p45", "plus_0p05", "plus_0p25")


def model_sweep(parameters, folder):
    """Inputs and model densities over full scale, with the same settling and counted window as the benches."""
    folder.mkdir(parents=True, exist_ok=True)
    inputs = np.round(np.arange(-1.0, 1.0 + INPUT_STEP / 2, INPUT_STEP), 6)
    densities = []
    for fraction in inputs:
        out = folder / f"dc_{fraction:+.2f}.bits"
        command = [sys.executable, str(run_folders.ROOT / "model" / "run_model.py"), "--build", str(BUILD / "model"),
                   "--params", str(parameters), "--dc", repr(float(fraction)), str(COUNT_CYCLES),
                   "--settle", str(SETTLE_CYCLES), "--out", str(out)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise RuntimeError(f"model at {fraction:+.2f} of full scale: {(result.stdout + result.stderr).strip()}")
        ones = read_bitstream(out)
        if ones != runner_figures(result.stdout)["model_ones"]:
            raise RuntimeError(f"{out}: the file's ones differ from the runner's count")
        densities.append(ones / COUNT_CYCLES)
    return inputs, np.array(densities)


def transistor_points(run):
    """{corner: (parameter file, {input: density})} from the model bench."""
    names = [f"transistor_density_{name}" for name in BENCH_INPUTS]
    points = {}
    for corner, folder in run_folders.model_folders(run, "model_agreement").items():
        try:
            printed = run_folders.printed(folder / "command.log", names)
        except run_folders.RunFolderError as error:
            left_out(corner, "model_agreement", error)
            continue
        parameters = run_folders.parameter_file(folder, corner)
        points[corner] = (parameters, {INPUTS[name]: printed[f"transistor_density_{name}"] for name in BENCH_INPUTS})
    if not points:
        raise run_folders.RunFolderError(f"{run}: no corner of the model bench printed its densities")
    return points


def left_out(corner, bench, error):
    """A corner whose run stopped before it printed (ff_cold's whole-circuit runs do) is said and not drawn."""
    print(f"plot_density.py: {bench} at {corner} is not drawn: {error}", file=sys.stderr)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_density.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    try:
        transistors = transistor_points(run)
        sources = {run_folders.model_basis(folder) for folder in run_folders.model_folders(run, "model_agreement").values()}
        curves = {corner: model_sweep(parameters, BUILD / "density" / corner) for corner, (parameters, _) in transistors.items()}
    except (run_folders.RunFolderError, RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        return run_folders.fail("plot_density.py", error)

    figure, (density, error) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100,
                                            gridspec_kw={"height_ratios": [2, 1]})
    ideal = np.linspace(-1, 1, 3)
    density.plot(ideal, (1 + ideal) / 2, color="0.5", linestyle="--", linewidth=0.8, label="ideal (1 + x)/2")
    corners = list(transistors)
    for corner in corners:
        color = f"C{corners.index(corner)}"
        if corner in curves:
            inputs, model = curves[corner]
            density.plot(inputs, model, color=color, linewidth=0.8, marker=".", markersize=3, label=f"{corner} model")
            error.plot(inputs, (model - (1 + inputs) / 2) * COUNT_CYCLES, color=color, linewidth=0.8, marker=".",
                       markersize=3)
            points = transistors[corner][1]
            x = np.array(list(points))
            y = np.array(list(points.values()))
            density.plot(x, y, color=color, linestyle="none", marker="o", fillstyle="none",
                         label=f"{corner} transistors (model bench)")
            error.plot(x, (y - (1 + x) / 2) * COUNT_CYCLES, color=color, linestyle="none", marker="o", fillstyle="none")
            print(f"{corner} transistors: " + ", ".join(f"{k:+.2f} -> {v:.6f}" for k, v in points.items()))
            print(f"{corner} model sweep: " + ", ".join(
                f"{k:+.2f} -> {model[np.argmin(np.abs(inputs - k))]:.6f}" for k in points))

    error.axhline(0, color="0.5", linestyle="--", linewidth=0.8)
    density.set_ylabel("ones density", fontsize=8)
    error.set_ylabel(f"error (1/{COUNT_CYCLES})", fontsize=8)
    error.set_xlabel("DC input (fraction of full scale)")
    density.set_title(f"Ones density over {SETTLE_CYCLES} + {COUNT_CYCLES} cycles, model ({', '.join(sorted(sources))}) "
                      f"and transistors", fontsize=9)
    for axes in (density, error):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    density.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"{len(curves)} model sweeps plotted into {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
