"""Tests of the bitstream spectrum on known sines, planted tones and bad files."""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import spectrum  # noqa: E402

RATE = 2_560_000
POINTS = 65536
SIGNAL_BIN = 29
AMPLITUDE = 0.5
LINE = re.compile(r"(\w+) = (-?[0-9]+\.[0-9]+)")


def tone(bin_index, amplitude, count=POINTS, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count + phase)


def decibels(ratio):
    return 10 * math.log10(ratio)


def modulate(inputs):
    """Ideal second-order 1-bit loop in full-scale units, V = z^-1 U + (1 - z^-1)^2 E."""
    first = second = 0.0
    levels = np.empty(len(inputs))
    for index, value in enumerate(inputs):
        level = 1.0 if second >= 0 else -1.0
        first += value - level
        second += first - level
        levels[index] = level
    return levels


def write_bitstream(path, levels, rate=RATE):
    bits = "".join("1\n" if level > 0 else "0\n" for level in levels)
    path.write_text(f"# modulator bitstream cycles={len(levels)} fs={rate}\n" + bits)
    return path


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "model" / "spectrum.py"), *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=60,
    )


def parse(stdout):
    lines = stdout.splitlines()
    parsed = [LINE.fullmatch(line) for line in lines]
    assert all(parsed), lines
    return {match.group(1): float(match.group(2)) for match in parsed}


@pytest.fixture(scope="module")
def sine_bitstream(tmp_path_factory):
    levels = modulate(tone(SIGNAL_BIN, AMPLITUDE))
    return write_bitstream(tmp_path_factory.mktemp("sine") / "bitstream.txt", levels)


# window


def test_window_noise_bandwidth():
    weights = spectrum.window(4096)
    assert spectrum.noise_bandwidth(weights) == pytest.approx(2.0043, abs=2e-4)
    assert np.max(weights) == pytest.approx(1.0, abs=1e-4)


# known sine in white noise


def test_known_sine_sndr():
    count = 2**17
    band = 1e6
    sigma = 4e-4
    rng = np.random.default_rng(20240611)
    levels = tone(SIGNAL_BIN, AMPLITUDE, count, phase=0.3) + rng.normal(0.0, sigma, count)

    # White noise of variance sigma^2 spreads evenly over the count/2 one-sided bins, so
    # each bin holds 2 sigma^2 / count. The band has bins 0 to band*count/fs, less the
    # DC main lobe (bins 0 to 4) and the signal's 9 bins. A wide band keeps the scatter
    # of the noise sum near 0.03 dB, where 10 kHz would give about 0.4 dB.
    top = int(band * count / RATE)
    counted = top - 4 - 9
    expected = decibels((AMPLITUDE**2 / 2) / (2 * sigma**2 * counted / count))

    result = spectrum.measure(levels, RATE, SIGNAL_BIN, band)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(AMPLITUDE), abs=0.05)


@pytest.mark.parametrize("amplitude", [0.5, 0.125, 0.9])
def test_signal_level(amplitude):
    levels = tone(SIGNAL_BIN, amplitude, phase=1.1) + np.random.default_rng(7).normal(0.0, 1e-5, POINTS)
    result = spectrum.measure(levels, RATE, SIGNAL_BIN)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(amplitude), abs=0.05)


# planted tones


QUIET = 1e-5
SPUR = 5e-5


def quiet_sine():
    return tone(SIGNAL_BIN, AMPLITUDE) + np.random.default_rng(11).normal(0.0, QUIET, POINTS)


@pytest.mark.parametrize("spur_bin", [3 * SIGNAL_BIN, 200, 252])
def test_in_band_tone_is_distortion(spur_bin):
    base = spectrum.measure(quiet_sine(), RATE, SIGNAL_BIN)
    result = spectrum.measure(quiet_sine() + tone(spur_bin, SPUR, phase=0.7), RATE, SIGNAL_BIN)

    # the tone adds its own power to the measured noise of the same record
    signal = AMPLITUDE**2 / 2
    noise = signal / 10 ** (base["sndr_db"] / 10)
    added = SPUR**2 / 2
    assert result["sndr_db"] == pytest.approx(decibels(signal / (noise + added)), abs=0.1)
    assert result["sfdr_db"] == pytest.approx(decibels(signal / added), abs=0.1)
    assert base["sndr_db"] - result["sndr_db"] > 20


def test_tone_outside_band_is_ignored():
    base = spectrum.measure(quiet_sine(), RATE, SIGNAL_BIN)
    result = spectrum.measure(quiet_sine() + tone(260, SPUR, phase=0.7), RATE, SIGNAL_BIN)
    for name in base:
        assert result[name] == pytest.approx(base[name], abs=1e-6)


@pytest.mark.parametrize("larger, smaller", [(87, 200), (200, 87)])
def test_sfdr_takes_the_largest_spur(larger, smaller):
    levels = quiet_sine() + tone(larger, SPUR) + tone(smaller, SPUR / 4)
    result = spectrum.measure(levels, RATE, SIGNAL_BIN)
    assert result["sfdr_db"] == pytest.approx(decibels(AMPLITUDE**2 / SPUR**2), abs=0.1)


def test_wrong_signal_bin_fails():
    with pytest.raises(ValueError, match="bin 29 holds more power than signal bin 87"):
        spectrum.measure(quiet_sine(), RATE, 87)


@pytest.mark.parametrize("signal_bin", [8, 253])
def test_signal_outside_band_fails(signal_bin):
    with pytest.raises(ValueError, match="main lobe"):
        spectrum.measure(quiet_sine(), RATE, signal_bin)


def test_band_beyond_nyquist_fails():
    with pytest.raises(ValueError, match="fs/2"):
        spectrum.measure(quiet_sine(), RATE, SIGNAL_BIN, band=RATE / 2)


# worst over corners


@pytest.mark.parametrize(
    "figures",
    [
        {"tt": 84.2, "ss_hot": 79.5},
        {"ss_hot": 79.5, "tt": 84.2},
        {"tt": 84.2, "ss_hot": 79.5, "ff_cold": 81.0},
        {"ff_cold": 81.0, "ss_hot": 79.5, "tt": 84.2},
    ],
)
def test_worst_corner(figures):
    assert spectrum.worst(figures) == ("ss_hot", 79.5)


@pytest.mark.parametrize("figures", [{}, {"tt": 84.2, "ss_hot": float("nan")}, {"tt": float("-inf")}])
def test_worst_without_figures_fails(figures):
    with pytest.raises(ValueError):
        spectrum.worst(figures)


# ideal loop through the file and the command line


def test_ideal_loop_sndr(sine_bitstream):
    # The linear model gives 88 dB for a second-order 1-bit loop at -6 dBFS and OSR 128.
    # The ideal loop here measures 84.9 dB.
    result = run(sine_bitstream, "--signal-bin", SIGNAL_BIN)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert list(values) == ["sndr_db", "sfdr_db", "signal_dbfs"]
    assert 80 <= values["sndr_db"] <= 90
    assert values["sfdr_db"] > values["sndr_db"]
    assert values["signal_dbfs"] == pytest.approx(20 * math.log10(AMPLITUDE), abs=0.05)


def test_band_option(sine_bitstream):
    narrow = spectrum.measure_file(sine_bitstream, SIGNAL_BIN, band=5e3)
    wide = spectrum.measure_file(sine_bitstream, SIGNAL_BIN)

    # the shaped noise rises 40 dB a decade, so half the band holds about 15 dB less
    assert narrow["sndr_db"] - wide["sndr_db"] == pytest.approx(15, abs=3)
    assert parse(run(sine_bitstream, "--signal-bin", SIGNAL_BIN, "--band", "5e3").stdout)["sndr_db"] == (
        pytest.approx(narrow["sndr_db"], abs=1e-3)
    )


def test_bit_levels():
    levels, rate = spectrum.read_bitstream(CASES / "bitstream_density.txt")
    assert rate == RATE
    assert len(levels) == 64
    assert set(levels) == {-1.0, 1.0}
    assert np.mean(levels) == pytest.approx(0.25, abs=1e-12)


def test_ideal_loop_dc(tmp_path):
    levels = modulate(np.full(4096, 0.25))
    path = write_bitstream(tmp_path / "dc.txt", levels)
    read, _ = spectrum.read_bitstream(path)
    assert np.mean(read) == pytest.approx(0.25, abs=2e-3)


# bad files


@pytest.mark.parametrize(
    "name, message",
    [
        ("bitstream_truncated.txt", r"bitstream_truncated\.txt:52: file ends after 50 of 64 cycles"),
        ("bitstream_extra.txt", r"bitstream_extra\.txt:66: more than the 64 cycles"),
        ("bitstream_garbled.txt", r"bitstream_garbled\.txt:22: 'x' is not a bit"),
        ("bitstream_no_header.txt", r"bitstream_no_header\.txt:1: header .* is missing"),
        ("bitstream_fs_real.txt", r"bitstream_fs_real\.txt:1: fs '2\.56e6' is not a positive integer"),
        ("bitstream_empty.txt", r"bitstream_empty\.txt:1: header .* is missing"),
        ("absent.txt", r"absent\.txt: cannot be read"),
    ],
)
def test_bad_file_fails(name, message, capsys):
    with pytest.raises(spectrum.BitstreamError, match=message):
        spectrum.read_bitstream(CASES / name)
    assert spectrum.main([str(CASES / name), "--signal-bin", str(SIGNAL_BIN)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


def test_command_exit_code():
    result = run(CASES / "bitstream_truncated.txt", "--signal-bin", SIGNAL_BIN)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "bitstream_truncated.txt:52" in result.stderr


def test_short_record_fails(capsys):
    assert spectrum.main([str(CASES / "bitstream_density.txt"), "--signal-bin", "1"]) == 1
    assert "main lobe" in capsys.readouterr().err


def test_garbled_line_ends_fail(tmp_path):
    path = write_bitstream(tmp_path / "crlf.txt", modulate(tone(SIGNAL_BIN, AMPLITUDE, 256)))
    path.write_bytes(path.read_bytes().replace(b"\n", b"\r\n"))
    with pytest.raises(spectrum.BitstreamError, match=r"crlf\.txt:1: header"):
        spectrum.read_bitstream(path)
