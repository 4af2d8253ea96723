"""Output spectrum of the behavioural model at -6 dBFS, from the model bench's bitstream."""
import argparse
import sys
from pathlib import Path

import numpy as np

import run_folders  # noqa: E402
import spectrum  # noqa: E402
from model_sndr import LEVEL_DBFS, SIGNAL_BINS  # noqa: E402


def bits_name(signal_bin, chop):
    return f"corner_chop_bin{signal_bin}.bits" if chop else f"corner_bin{signal_bin}.bits"


def worst_corner(run, chop=False):
    """Corner and signal bin with the lowest SNDR, its bitstream and its figures, with chop_en high or low."""
    measured = {}
    folders = run_folders.model_folders(run, "model_sndr")
    for corner, folder in folders.items():
        for signal_bin in SIGNAL_BINS:
            bits = run_folders.required(folder / bits_name(signal_bin, chop))
            measured[(corner, signal_bin)] = (folder, bits, spectrum.measure_file(bits, signal_bin))
    (corner, signal_bin), _ = spectrum.worst({key: entry[2]["sndr_db"] for key, entry in measured.items()})
    return (corner, signal_bin, len(folders), *measured[(corner, signal_bin)])


def dbfs_spectrum(bits):
    levels, rate = spectrum.read_bitstream(bits)
    power = spectrum.power_spectrum(levels)
    frequency = np.arange(len(power)) * rate / len(levels)
    return frequency, 10 * np.log10(np.maximum(power, 1e-30) / spectrum.FULL_SCALE_POWER), rate, len(levels)


def plot(output, corner, signal_bin, count, basis, bits, figures, chop, straight=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, dbfs, rate, points = dbfs_spectrum(bits)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    if straight is not None:
        # the same corner and bin with chop_en low, behind the chopped trace
        other, other_dbfs, _, _ = dbfs_spectrum(straight[0])
        axes.semilogx(other[1:], other_dbfs[1:], linewidth=0.5, color="0.65",
                      label=f"chop_en low: SNDR {straight[1]['sndr_db']:.1f} dB, SFDR {straight[1]['sfdr_db']:.1f} dB")
    state = "chop_en high: " if chop else ""
    label = f"{state}{corner}, bin {signal_bin}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB"
    label += f", lowest SNDR of {len(SIGNAL_BINS)} bins" + (f" and {count} corners" if count > 1 else "")
    axes.semilogx(frequency[1:], dbfs[1:], linewidth=0.5, color="C0", label=label)
    axes.axvline(spectrum.BAND, color="0.3", linestyle="--", linewidth=0.8, label="10 kHz band edge")
    axes.set_xlim(frequency[1], rate / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    chopped = ", ota1 chopped" if chop else ""
    axes.set_title(f"Model output at {LEVEL_DBFS:g} dBFS{chopped}, {points} points, "
                   f"{corner} parameters ({basis})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7 if chop else 8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the model_sndr bench")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--chop", action="store_true", help="the chop_en high runs, with chop_en low behind")
    args = parser.parse_args(argv[1:])
    try:
        corner, signal_bin, count, folder, bits, figures = worst_corner(args.run, args.chop)
        basis = run_folders.model_basis(folder)
        straight = None
        if args.chop:
            plain = run_folders.required(folder / bits_name(signal_bin, False))
            straight = (plain, spectrum.measure_file(plain, signal_bin))
    except (run_folders.RunFolderError, ValueError) as error:
        return run_folders.fail("plot_spectrum.py", error)

    plot(args.output, corner, signal_bin, count, basis, bits, figures, args.chop, straight)
    state = " with chop_en high" if args.chop else ""
    print(f"{corner} spectrum at bin {signal_bin}{state} plotted into {args.output}: SNDR {figures['sndr_db']:.3f} dB, "
          f"SFDR {figures['sfdr_db']:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
