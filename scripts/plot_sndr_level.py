"""SNDR of the behavioural model against input level, run here with each corner's parameter file."""
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import run_folders  # noqa: E402
import run_model  # noqa: E402
import spectrum  # noqa: E402
from model_sndr import RECORD, SETTLE, SIGNAL_BINS  # noqa: E402

# the sweep runs at the bench's lowest signal bin
SIGNAL_BIN = SIGNAL_BINS[0]

LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, 0)
BUILD = run_folders.ROOT / "build" / "plots"
# model runs side by side
WORKERS = 2
TIMEOUT = 600


def sndr(bits):
    """SNDR in dB with the spectrum module's bins, without its spur check, because at the lowest levels an
    idle tone may stand above the signal."""
    levels, rate = spectrum.read_bitstream(bits)
    power = spectrum.power_spectrum(levels)
    bins = spectrum.noise_bins(len(levels), rate, SIGNAL_BIN)
    ratio = spectrum.signal_power(power, SIGNAL_BIN) / spectrum.noise_power(power, bins)
    return spectrum.decibels(ratio, f"SNDR of {bits}")


def run_level(parameters, folder, level):
    bits = folder / f"sine_{level:+g}dBFS.bits"
    command = [sys.executable, str(run_folders.ROOT / "model" / "run_model.py"), "--build", str(BUILD / "model"),
               "--params", str(parameters), "--sine", f"{level:g}", str(SIGNAL_BIN), str(RECORD),
               "--settle", str(SETTLE), "--timeout", str(TIMEOUT), "--out", str(bits)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT + 60)
    if result.returncode != 0:
        raise RuntimeError(f"model at {level:g} dBFS with {parameters}:\n{result.stdout}{result.stderr}")
    return sndr(bits)


def sweep(corners):
    """{corner: SNDR at each level}, the model compiled once before the parallel runs."""
    run_model.build(BUILD / "model")
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for corner, parameters in corners.items():
            folder = BUILD / "sndr_level" / corner
            folder.mkdir(parents=True, exist_ok=True)
            jobs[corner] = [pool.submit(run_level, parameters, folder, level) for level in LEVELS_DBFS]
        return {corner: np.array([job.result() for job in futures]) for corner, futures in jobs.items()}


def main(argv):
    if len(argv) != 3:
        print("usage: plot_sndr_level.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    start = time.monotonic()
    try:
        folders = run_folders.model_folders(run, "model_sndr")
        corners = {corner: run_folders.parameter_file(folder, corner)
                   for corner, folder in folders.items()}
        printed = f"bin{SIGNAL_BIN}_sndr_db"
        bench = {corner: run_folders.printed(folder / "command.log", [printed])[printed]
                 for corner, folder in folders.items()}
        basis = {run_folders.model_basis(folder) for folder in folders.values()}
        curves = sweep(corners)
    except (run_folders.RunFolderError, RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        return run_folders.fail("plot_sndr_level.py", error)
    seconds = time.monotonic() - start

    print("level_dbfs " + " ".join(f"{corner:>8}" for corner in curves))
    for k, level in enumerate(LEVELS_DBFS):
        print(f"{level:10g} " + " ".join(f"{curve[k]:8.2f}" for curve in curves.values()))
    at_bench = LEVELS_DBFS.index(-6)
    for corner, curve in curves.items():
        print(f"{corner}: {curve[at_bench]:.3f} dB at -6 dBFS here, {bench[corner]:.3f} dB printed by model_sndr at bin {SIGNAL_BIN}")
    print(f"sweep_seconds = {seconds:.1f}")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, curve in curves.items():
        axes.plot(LEVELS_DBFS, curve, marker="o", markersize=3,
                  label=f"{corner}, peak {curve.max():.1f} dB at {LEVELS_DBFS[int(curve.argmax())]:g} dBFS")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.set_title(f"Model SNDR against input level, {RECORD} cycles a point "
                   f"({', '.join(sorted(basis))})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"{len(curves)} corners plotted into {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
