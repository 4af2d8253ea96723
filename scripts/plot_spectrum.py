"""Output spectrum of the behavioural model at -6 dBFS, from the model_sndr bench's bitstream."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import run_folders  # noqa: E402
import spectrum  # noqa: E402
from model_sndr import LEVEL_DBFS, SIGNAL_BINS  # noqa: E402


def worst_corner(run):
    """Corner and signal bin with the lowest SNDR, its bitstream and its figures."""
    measured = {}
    folders = run_folders.corner_folders(run, "model_sndr")
    for corner, folder in folders.items():
        for signal_bin in SIGNAL_BINS:
            bits = run_folders.required(folder / f"corner_bin{signal_bin}.bits")
            measured[(corner, signal_bin)] = (folder, bits, spectrum.measure_file(bits, signal_bin))
    (corner, signal_bin), _ = spectrum.worst({key: entry[2]["sndr_db"] for key, entry in measured.items()})
    return (corner, signal_bin, len(folders), *measured[(corner, signal_bin)])


def main(argv):
    if len(argv) != 3:
        print("usage: plot_spectrum.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    try:
        corner, signal_bin, count, folder, bits, figures = worst_corner(run)
        basis = run_folders.model_basis(folder)
        levels, rate = spectrum.read_bitstream(bits)
    except (run_folders.RunFolderError, ValueError) as error:
        return run_folders.fail("plot_spectrum.py", error)

    power = spectrum.power_spectrum(levels)
    frequency = np.arange(len(power)) * rate / len(levels)
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / spectrum.FULL_SCALE_POWER)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    label = f"{corner}, bin {signal_bin}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB"
    label += f", lowest SNDR of {len(SIGNAL_BINS)} bins" + (f" and {count} corners" if count > 1 else "")
    axes.semilogx(frequency[1:], dbfs[1:], linewidth=0.5, label=label)
    axes.axvline(spectrum.BAND, color="0.3", linestyle="--", linewidth=0.8, label="10 kHz band edge")
    axes.set_xlim(frequency[1], rate / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Model output at {LEVEL_DBFS:g} dBFS, {len(levels)} points, "
                   f"{corner} parameters ({basis})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"{corner} spectrum at bin {signal_bin} plotted into {output}: SNDR {figures['sndr_db']:.3f} dB, "
          f"SFDR {figures['sfdr_db']:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
