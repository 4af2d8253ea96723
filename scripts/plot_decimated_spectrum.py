"""Spectrum of the sinc3 decimator's words at R = 64 on the model's -6 dBFS bitstream, from the model
bench's run folders, beside the bitstream's own."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import run_folders  # noqa: E402
import decimation  # noqa: E402
import spectrum  # noqa: E402
from model_sndr import DECIMATION_RATIO, LEVEL_DBFS, RECORD, SIGNAL_BINS  # noqa: E402


def worst_corner(run):
    """Corner and signal bin with the lowest decimated SNDR, with its words, its bitstream and their figures."""
    ratio = decimation.RATIOS[DECIMATION_RATIO]
    measured = {}
    folders = run_folders.model_folders(run, "model_sndr")
    for corner, folder in folders.items():
        for signal_bin in SIGNAL_BINS:
            words = decimation.read_words(run_folders.required(folder / f"corner_bin{signal_bin}_settled_r{ratio}.words"))
            levels = decimation.levels(words, ratio)
            bits = run_folders.required(folder / f"corner_bin{signal_bin}.bits")
            word_bin = signal_bin * ratio * decimation.WORDS // RECORD
            figures = spectrum.measure(levels, decimation.RATE / ratio, word_bin)
            measured[(corner, signal_bin)] = (folder, levels, word_bin, figures, bits)
    (corner, signal_bin), _ = spectrum.worst({key: entry[3]["sndr_db"] for key, entry in measured.items()})
    return (corner, signal_bin, len(folders), ratio, *measured[(corner, signal_bin)])


def dbfs(levels):
    power = spectrum.power_spectrum(levels)
    return 10 * np.log10(np.maximum(power, 1e-30) / spectrum.FULL_SCALE_POWER)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_decimated_spectrum.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    try:
        corner, signal_bin, count, ratio, folder, levels, word_bin, figures, bits = worst_corner(run)
        basis = run_folders.model_basis(folder)
        stream, rate = spectrum.read_bitstream(bits)
        stream_figures = spectrum.measure(stream, rate, signal_bin)
    except (run_folders.RunFolderError, ValueError) as error:
        return run_folders.fail("plot_decimated_spectrum.py", error)

    word_rate = decimation.RATE / ratio
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    stream_power = dbfs(stream)
    stream_frequency = np.arange(len(stream_power)) * rate / len(stream)
    keep = stream_frequency <= word_rate / 2
    axes.plot(stream_frequency[1:][keep[1:]], stream_power[1:][keep[1:]], linewidth=0.5, color="0.65",
              label=f"bitstream: SNDR {stream_figures['sndr_db']:.1f} dB")
    power = dbfs(levels)
    frequency = np.arange(len(power)) * word_rate / len(levels)
    label = f"words, R = {ratio}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB"
    label += f", lowest of {len(SIGNAL_BINS)} bins" + (f" and {count} corners" if count > 1 else "")
    axes.plot(frequency[1:], power[1:], linewidth=0.7, label=label)
    axes.axvline(spectrum.BAND, color="0.3", linestyle="--", linewidth=0.8, label="10 kHz band edge")
    axes.set_xlim(0, word_rate / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"sinc3 words at {word_rate / 1e3:g} kS/s, model at {LEVEL_DBFS:g} dBFS, {len(levels)} words, "
                   f"{corner} parameters ({basis})", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"{corner} words at bin {signal_bin} plotted into {output}: SNDR {figures['sndr_db']:.3f} dB, "
          f"bitstream {stream_figures['sndr_db']:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
