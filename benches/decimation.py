"""The sinc3 decimator's RTL on a model bitstream in Icarus, its words checked against the sinc3
convolution of the same bits, and their spectrum at the output rate."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import spectrum  # noqa: E402

SOURCES = [ROOT / "benches" / "decimate.sv", ROOT / "rtl" / "sinc3_decimator.sv"]
EXECUTABLE = "decimate.vvp"
RATIOS = {0: 32, 1: 64, 2: 128}
RATE = 2.56e6
WORDS = 1024
# The word that valid shows after the edge that takes bit c covers bits c - 3R + 1 to c - 2, so its newest
# bit is two edges old.
LATENCY = 2


class DecimationError(ValueError):
    pass


def weights(ratio):
    """The 3R - 2 sinc3 weights, the coefficients of (1 + z^-1 + ... + z^-(R-1))^3."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def droop_db(ratio, frequency, rate=RATE):
    """Gain of the sinc3 filter at a frequency against DC, in dB."""
    taps = weights(ratio)
    phase = np.exp(-2j * np.pi * frequency / rate * np.arange(len(taps)))
    return 20 * math.log10(abs(np.sum(taps * phase)) / np.sum(taps))


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / EXECUTABLE
    command = ["iverilog", "-g2012", "-Wall", "-o", str(executable)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise DecimationError("iverilog failed on the decimator:\n" + result.stdout + result.stderr)
    return executable


def read_words(path):
    """(bits clocked in, data) of every valid word in a words file."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# sinc3 words ratio="):
        raise DecimationError(f"{path}: header is missing")
    words = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise DecimationError(f"{path}:{number}: '{line[:40]}' is not a count and a word")
        words.append((int(fields[0]), int(fields[1])))
    return np.array(words, dtype=np.int64).reshape(-1, 2)


def decimate(executable, bits_path, ratio_code, words_path, timeout):
    command = ["vvp", "-n", str(executable), f"+ratio={ratio_code}", f"+bits={Path(bits_path).resolve()}",
               f"+words={Path(words_path).resolve()}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise DecimationError("decimator run failed:\n" + result.stdout + result.stderr)
    return read_words(words_path)


def check(words, bits, ratio):
    """Every word against the sinc3 convolution of the bits it covers; the words' spacing must be R."""
    taps = weights(ratio)
    if len(words) < 2:
        raise DecimationError(f"{len(words)} valid words, too few to check")
    if np.any(np.diff(words[:, 0]) != ratio):
        raise DecimationError(f"valid words are not {ratio} bits apart")
    ends = words[:, 0] - LATENCY
    if ends[0] < len(taps) or ends[-1] > len(bits):
        raise DecimationError("a valid word covers bits outside the run")
    expected = np.array([np.dot(taps[::-1], bits[end - len(taps):end]) for end in ends])
    wrong = np.flatnonzero(expected != words[:, 1])
    if len(wrong):
        first = wrong[0]
        raise DecimationError(f"{len(wrong)} of {len(words)} words differ from the sinc3 convolution of their bits, "
                              f"first after {words[first, 0]} bits: {words[first, 1]} against {expected[first]}")


def levels(words, ratio, count=WORDS):
    """The last count words as levels in full scale, -1 for all zeros and +1 for all ones."""
    if len(words) < count:
        raise DecimationError(f"{len(words)} valid words, {count} needed")
    return 2.0 * words[-count:, 1] / ratio ** 3 - 1.0


def measure(bits_path, ratio_code, signal_bin_of_record, record, folder, executable, timeout):
    """SNDR, SFDR and signal level of the words of one ratio, with the bits' and words' counts."""
    stream, _ = spectrum.read_bitstream(bits_path)
    bits = ((stream + 1) / 2).astype(np.int64)
    ratio = RATIOS[ratio_code]
    words = decimate(executable, bits_path, ratio_code, folder / f"{Path(bits_path).stem}_r{ratio}.words", timeout)
    check(words, bits, ratio)
    # the words span ratio * WORDS bits, over which the tone's periods must be whole
    periods = signal_bin_of_record * ratio * WORDS
    if periods % record:
        raise DecimationError(f"bin {signal_bin_of_record} of {record} bits is no whole bin of {WORDS} words of {ratio}")
    signal_bin = periods // record
    figures = spectrum.measure(levels(words, ratio), RATE / ratio, signal_bin)
    return figures, len(words)
