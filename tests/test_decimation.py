"""Tests of the decimation bench's sinc3 weights, droop, word check and spectrum."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decimation  # noqa: E402


@pytest.mark.parametrize("ratio", [32, 64, 128])
def test_weights(ratio):
    taps = decimation.weights(ratio)
    assert len(taps) == 3 * ratio - 2
    assert taps.sum() == ratio ** 3
    assert taps[0] == 1 and taps[-1] == 1
    assert np.array_equal(taps, taps[::-1])


def test_droop_at_10_khz():
    # |sin(pi f R / fs) / (R sin(pi f / fs))|^3 in dB
    for ratio, expected in [(32, -0.67), (64, -2.74), (128, -11.77)]:
        frequency = np.pi * 10e3 / 2.56e6
        closed = 60 * np.log10(abs(np.sin(frequency * ratio) / (ratio * np.sin(frequency))))
        assert decimation.droop_db(ratio, 10e3) == pytest.approx(closed, abs=1e-9)
        assert decimation.droop_db(ratio, 10e3) == pytest.approx(expected, abs=0.01)


def convolved_words(bits, ratio, first_end, latency=decimation.LATENCY):
    taps = decimation.weights(ratio)
    rows = []
    for end in range(first_end, len(bits) + 1, ratio):
        rows.append((end + latency, int(np.dot(taps[::-1], bits[end - len(taps):end]))))
    return np.array(rows, dtype=np.int64)


def test_check_takes_correct_words():
    bits = np.random.default_rng(3).integers(0, 2, 2000)
    words = convolved_words(bits, 64, 400)
    decimation.check(words, bits, 64)


def test_check_refuses_a_wrong_word_a_shift_and_a_gap():
    bits = np.random.default_rng(4).integers(0, 2, 2000)
    words = convolved_words(bits, 64, 400)
    wrong = words.copy()
    wrong[5, 1] += 1
    with pytest.raises(decimation.DecimationError, match="1 of"):
        decimation.check(wrong, bits, 64)
    shifted = words.copy()
    shifted[:, 0] += 1
    with pytest.raises(decimation.DecimationError, match="differ"):
        decimation.check(shifted[:-1], bits, 64)
    with pytest.raises(decimation.DecimationError, match="apart"):
        decimation.check(np.delete(words, 3, axis=0), bits, 64)


def test_all_ones_and_zeros_read_full_scale():
    words = np.array([[100, 64 ** 3], [164, 0]])
    assert list(decimation.levels(words, 64, count=2)) == [1.0, -1.0]
    with pytest.raises(decimation.DecimationError, match="3 needed"):
        decimation.levels(words, 64, count=3)


def test_words_file(tmp_path):
    path = tmp_path / "x.words"
    path.write_text("# sinc3 words ratio=1: bits clocked in, data\n190 1234\n254 99\n")
    assert decimation.read_words(path).tolist() == [[190, 1234], [254, 99]]
    path.write_text("# sinc3 words ratio=1: bits clocked in, data\n190 12x4\n")
    with pytest.raises(decimation.DecimationError, match=":2:"):
        decimation.read_words(path)
    path.write_text("190 1234\n")
    with pytest.raises(decimation.DecimationError, match="header"):
        decimation.read_words(path)
