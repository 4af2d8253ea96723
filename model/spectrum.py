#!/usr/bin/env python3
"""SNDR, SFDR and signal level of a modulator bitstream."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

HEADER = re.compile(r"# modulator bitstream cycles=(\S*) fs=(\S*)")
BAND = 10e3

# a sine whose peaks reach the +1 and -1 levels
FULL_SCALE_POWER = 0.5

# Half width of the window's main lobe in bins. A coherent tone fills 3 bins either
# side; one more is kept out of the noise so that a tone slightly off its bin still
# counts as one.
SPREAD = 4

# four-term Blackman-Harris, -92 dB sidelobes
COEFFICIENTS = (0.35875, 0.48829, 0.14128, 0.01168)


class BitstreamError(ValueError):
    pass


def read_bitstream(path):
    """Levels (+1 for a 1, -1 for a 0, in full scale) and the sampling rate of a bitstream file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BitstreamError(f"{path}: cannot be read ({error.strerror})") from None
    lines = data.split(b"\n")
    if lines[-1] == b"":
        lines.pop()

    # header
    header = HEADER.fullmatch(lines[0].decode("ascii", "replace")) if lines else None
    if header is None:
        raise BitstreamError(f"{path}:1: header '# modulator bitstream cycles=N fs=F' is missing")
    cycles_text, rate_text = header.groups()
    if not re.fullmatch(r"[1-9][0-9]*", cycles_text):
        raise BitstreamError(f"{path}:1: cycles '{cycles_text}' is not a positive integer")
    if not re.fullmatch(r"[1-9][0-9]*", rate_text):
        raise BitstreamError(f"{path}:1: fs '{rate_text}' is not a positive integer")
    cycles = int(cycles_text)
    rate = int(rate_text)

    # bits
    body = lines[1:]
    bits = np.empty(len(body), dtype=np.int8)
    for index, line in enumerate(body):
        if line == b"1":
            bits[index] = 1
        elif line == b"0":
            bits[index] = 0
        else:
            shown = line[:20].decode("ascii", "backslashreplace")
            raise BitstreamError(f"{path}:{index + 2}: '{shown}' is not a bit (0 or 1)")
    if len(body) < cycles:
        raise BitstreamError(f"{path}:{len(body) + 2}: file ends after {len(body)} of {cycles} cycles (truncated)")
    if len(body) > cycles:
        raise BitstreamError(f"{path}:{cycles + 2}: more than the {cycles} cycles of the header")

    return 2.0 * bits - 1.0, rate


def window(count):
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = COEFFICIENTS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def noise_bandwidth(weights):
    """Noise-equivalent bandwidth of a window, in bins."""
    return len(weights) * np.sum(weights**2) / np.sum(weights) ** 2


def power_spectrum(levels):
    """One-sided power in each bin from DC to fs/2, in full-scale units squared."""
    levels = np.asarray(levels, dtype=float)
    weights = window(len(levels))
    spectrum = np.abs(np.fft.rfft(levels * weights)) ** 2

    # Dividing by the noise bandwidth makes a sum over bins a power, for a tone's
    # main lobe and for noise alike.
    power = spectrum / (np.sum(weights) ** 2 * noise_bandwidth(weights))
    power[1:] *= 2
    if len(levels) % 2 == 0:
        power[-1] /= 2
    return power


def noise_bins(count, rate, signal_bin, band=BAND):
    """In-band bins of noise and distortion, without the DC and signal main lobes."""
    if not (math.isfinite(band) and band > 0):
        raise ValueError(f"band {band} Hz is not a positive frequency")
    if band >= rate / 2:
        raise ValueError(f"band {band:g} Hz reaches fs/2 ({rate / 2:g} Hz)")
    top = int(math.floor(band * count / rate + 1e-9))
    if signal_bin - SPREAD <= SPREAD or signal_bin + SPREAD > top:
        raise ValueError(
            f"signal bin {signal_bin} must lie between bin {2 * SPREAD + 1} and bin {top - SPREAD}, "
            f"so that its main lobe is clear of DC and inside the {band:g} Hz band ({count} points)"
        )
    bins = np.arange(SPREAD + 1, top + 1)
    return bins[np.abs(bins - signal_bin) > SPREAD]


def signal_power(power, signal_bin):
    return float(np.sum(power[signal_bin - SPREAD : signal_bin + SPREAD + 1]))


def noise_power(power, bins):
    return float(np.sum(power[bins]))


def largest_spur(power, bins):
    """Power of the largest tone among the noise bins, over its main lobe, and its bin."""
    peak = int(bins[np.argmax(power[bins])])
    near = bins[np.abs(bins - peak) <= SPREAD]
    return float(np.sum(power[near])), peak


def decibels(ratio, name):
    if not (math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"{name} has no finite level in dB ({ratio})")
    return 10 * math.log10(ratio)


def measure(levels, rate, signal_bin, band=BAND):
    """SNDR and SFDR in dB and signal level in dBFS of a record of levels sampled at rate."""
    levels = np.asarray(levels, dtype=float)
    bins = noise_bins(len(levels), rate, signal_bin, band)
    power = power_spectrum(levels)
    signal = signal_power(power, signal_bin)
    spur, peak = largest_spur(power, bins)

    # A wrong signal bin would make the real signal the largest spur, so refuse that case.
    if spur >= signal:
        raise ValueError(f"bin {peak} holds more power than signal bin {signal_bin}")

    noise = noise_power(power, bins)
    return {
        "sndr_db": decibels(signal / noise, "SNDR"),
        "sfdr_db": decibels(signal / spur, "SFDR"),
        "signal_dbfs": decibels(signal / FULL_SCALE_POWER, "signal"),
    }


def measure_file(path, signal_bin, band=BAND):
    levels, rate = read_bitstream(path)
    try:
        return measure(levels, rate, signal_bin, band)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def worst(figures):
    """Corner and value of the lowest figure in a mapping of corner name to figure."""
    if not figures:
        raise ValueError("no corners to compare")
    for corner, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"corner {corner} has no finite figure ({value!r})")
    corner = min(figures, key=figures.get)
    return corner, figures[corner]


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and signal level of a modulator bitstream")
    parser.add_argument("file", type=Path)
    parser.add_argument("--signal-bin", type=int, required=True, help="FFT bin of the input sine")
    parser.add_argument("--band", type=float, default=BAND, help="signal band in Hz (default 10e3)")
    args = parser.parse_args(argv)
    try:
        figures = measure_file(args.file, args.signal_bin, args.band)
    except ValueError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
