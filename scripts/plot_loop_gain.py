"""ota1's differential loop gain in the integration and hold phases, from the ota1_ac bench's AC data."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import run_folders  # noqa: E402
from characterise import CharacterisationError, read_table  # noqa: E402

# columns of the data file, line style, and the printed margin and crossover of each phase
PHASES = {"integration": ("db_id", "ph_id", "-", "phase_margin_integration_deg", "ugf_mhz"),
          "hold": ("db_hd", "ph_hd", "--", "phase_margin_hold_deg", "ugf_hold_mhz")}
PRINTED = ["phase_margin_integration_deg", "phase_margin_hold_deg", "ugf_mhz", "ugf_hold_mhz", "loop_gain_dc_db"]


def load(folder):
    try:
        data = read_table(folder / "ota1_loop_gain.txt", ["db_id", "ph_id", "db_hd", "ph_hd"])
    except CharacterisationError as error:
        raise run_folders.RunFolderError(str(error)) from None
    return data, run_folders.printed(folder / "run.log", PRINTED)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_loop_gain.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    try:
        folders = run_folders.corner_folders(run, "ota1_ac")
        corners = {corner: load(folder) for corner, folder in folders.items()}
        sources = {run_folders.netlist_source(folder, "ota1") for folder in folders.values()}
    except run_folders.RunFolderError as error:
        return run_folders.fail("plot_loop_gain.py", error)

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    for index, (corner, (data, figures)) in enumerate(corners.items()):
        color = f"C{index}"
        for name, (gain, angle, style, margin, crossover) in PHASES.items():
            label = f"{corner} {name}: {figures[crossover]:.1f} MHz, PM {figures[margin]:.1f} deg"
            magnitude.semilogx(data["x"], data[gain], color=color, linestyle=style, linewidth=1, label=label)
            phase.semilogx(data["x"], data[angle], color=color, linestyle=style, linewidth=1)
        print(f"{corner}: loop gain {figures['loop_gain_dc_db']:.2f} dB at 1 Hz, crossovers "
              f"{figures['ugf_mhz']:.3f} and {figures['ugf_hold_mhz']:.3f} MHz, phase margins "
              f"{figures['phase_margin_integration_deg']:.2f} and {figures['phase_margin_hold_deg']:.2f} deg")
    magnitude.axhline(0, color="0.3", linewidth=0.6)
    phase.axhline(-180, color="0.3", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"ota1 loop gain with its integrator load, {', '.join(corners)} ({', '.join(sorted(sources))})",
                        fontsize=9)
    for axes in (magnitude, phase):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    magnitude.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"{len(corners)} corners plotted into {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
