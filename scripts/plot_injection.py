"""Injection deviation against input at each corner, from the injection bench's saved waveforms."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import run_folders  # noqa: E402
import injection  # noqa: E402

LIMIT_UV = 50


def residuals(path):
    """Inputs and their distance from the best-fit line, in V and uV."""
    waves = injection.load(path)
    vdd = float(np.max(waves["ph2"]))
    runs = injection.points(injection.cycles(waves, vdd))
    sampled, _, _ = injection.solve(runs)
    inputs = np.array([x for x, _ in runs])
    fit = np.polyfit(inputs, sampled, 1)
    order = np.argsort(inputs)
    return inputs[order], (sampled - np.polyval(fit, inputs))[order] * 1e6


def corners(runs):
    """{corner: folder} of the injection bench over one or more run folders."""
    found = {}
    for run in runs:
        for corner, folder in run_folders.corner_folders(run, "injection").items():
            if corner in found:
                raise run_folders.RunFolderError(f"{corner} is in both {found[corner]} and {folder}")
            found[corner] = folder
    return found


def main(argv):
    if len(argv) < 3:
        print("usage: plot_injection.py RUN_FOLDER [RUN_FOLDER ...] OUTPUT.png", file=sys.stderr)
        return 2
    runs, output = [Path(name) for name in argv[1:-1]], Path(argv[-1])
    try:
        folders = corners(runs)
        sources = {run_folders.netlist_source(folder, "integrator1") for folder in folders.values()}
        curves = {corner: residuals(run_folders.required(folder / "injection.txt"))
                  for corner, folder in folders.items()}
    except (run_folders.RunFolderError, ValueError) as error:
        return run_folders.fail("plot_injection.py", error)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, (inputs, error) in curves.items():
        worst = float(np.max(np.abs(error)))
        axes.plot(inputs, error, marker="o", markersize=3, label=f"{corner}, {worst:.1f} uV")
        print(f"{corner}: deviation {worst:.3f} uV")
    axes.axhspan(-LIMIT_UV, LIMIT_UV, color="0.9", label="±50 uV limit")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("deviation from best-fit line (uV)")
    axes.set_title(f"First integrator, input-referred injection error ({', '.join(sorted(sources))})")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"{len(curves)} corners plotted into {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
