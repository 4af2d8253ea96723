"""Tests of the counter cross-check on synthetic counter waveforms."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import count_check  # noqa: E402

VDD = 1.8
PERIOD = 390.625e-9
CYCLES = 300
EDGE = 1e-9


def pattern(cycles, ones_per_32=19):
    """A 32-cycle bit pattern with the given number of ones, repeated."""
    base = np.zeros(32, dtype=int)
    base[np.round(np.linspace(0, 31, ones_per_32)).astype(int)] = 1
    return np.resize(base, cycles)


def synthetic(path, bits, count=None, done_edge=288, shift=0.0, header=None):
    """Counter waveforms: the bit changes 2 ns after each modulator edge, the counter clock rises 100 ns later."""
    bits = np.asarray(bits)
    if count is None:
        count = int(bits[33:289].sum())
    times = []
    for k in range(CYCLES):
        start = 50e-9 + k * PERIOD
        times += [start + offset for offset in (0, 2e-9, 3e-9, 100e-9, 101e-9, 150e-9, 290e-9, 291e-9)]
    time = np.unique(np.concatenate([[0, 5e-9, 30e-9, 31e-9], times]))

    def square(rises, width):
        wave = np.zeros_like(time)
        for rise in rises:
            wave = np.maximum(wave, np.clip((time - rise) / EDGE, 0, 1) * np.clip((rise + width - time) / EDGE + 1, 0, 1))
        return VDD * wave

    clock_rises = 150e-9 + shift + PERIOD * np.arange(CYCLES)
    countclk = square(clock_rises, 190e-9)
    startsrc = VDD * np.clip((time - 30e-9) / EDGE, 0, 1)
    cycle = np.clip(np.floor((time - 52e-9) / PERIOD).astype(int), -1, CYCLES - 1)
    level = np.where(cycle >= 0, bits[np.maximum(cycle, 0)], 0)
    bit = VDD * level.astype(float)
    # the edge of edge 0 is the first after start, so edge k of the counter is clock_rises[k]
    if done_edge is None:
        done = np.zeros_like(time)
    else:
        done = np.clip((time - clock_rises[done_edge] - 0.2e-9) / 0.1e-9, 0, 1)
    columns = {"vdd": np.full_like(time, VDD), "countclk": countclk, "startsrc": startsrc, "bit": bit, "done": done}
    for k in range(9):
        columns[f"a{k}"] = np.full_like(time, float((count >> k) & 1))
    names = header or ["time"] + [f"v({name})" for name in count_check.SIGNALS]
    table = np.column_stack([time] + [columns[name] for name in count_check.SIGNALS])
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, table, fmt="%.12e")
    return path


def test_known_count(tmp_path, capsys):
    bits = pattern(CYCLES)
    path = synthetic(tmp_path / "counter.txt", bits, count=152)
    figures = count_check.check(count_check.load(path))
    assert figures == {"counter_count": 152, "bitstream_ones": 152, "count_error": 0}
    assert count_check.main(["count_check.py", str(path)]) == 0
    assert "count_error = 0" in capsys.readouterr().out


@pytest.mark.parametrize("count, error", [(153, 1), (151, -1), (304, 152), (76, -76)])
def test_counter_error_sign_and_size(tmp_path, count, error):
    path = synthetic(tmp_path / "counter.txt", pattern(CYCLES), count=count)
    assert count_check.check(count_check.load(path))["count_error"] == error


def test_falling_edges_are_not_taken(tmp_path):
    # the counter clock rises before the bit changes and falls after it, so its two
    # edges see different bitstreams
    bits = np.random.default_rng(0).integers(0, 2, CYCLES)
    rising, falling = int(bits[33:289].sum()), int(bits[34:290].sum())
    assert rising != falling
    path = synthetic(tmp_path / "counter.txt", bits, shift=200e-9)
    assert count_check.check(count_check.load(path))["bitstream_ones"] == rising


def test_counted_window_starts_after_settling(tmp_path):
    bits = np.zeros(CYCLES, dtype=int)
    bits[:33] = 1
    bits[288] = 1
    bits[289:] = 1
    path = synthetic(tmp_path / "counter.txt", bits, count=1)
    assert count_check.check(count_check.load(path))["bitstream_ones"] == 1


def test_done_at_the_wrong_edge_fails(tmp_path):
    path = synthetic(tmp_path / "counter.txt", pattern(CYCLES), done_edge=280)
    with pytest.raises(ValueError, match="done rises"):
        count_check.check(count_check.load(path))


def test_short_run_fails(tmp_path):
    path = synthetic(tmp_path / "counter.txt", pattern(CYCLES))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError):
        count_check.check(count_check.load(path))


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    assert count_check.main(["count_check.py", str(tmp_path / "absent.txt")]) == 1
    path = synthetic(tmp_path / "counter.txt", pattern(CYCLES))
    path.write_text(path.read_text().replace("e-", "x-", 50))
    assert count_check.main(["count_check.py", str(path)]) == 1
    renamed = synthetic(tmp_path / "renamed.txt", pattern(CYCLES), header=["time"] + [f"v(n{k})" for k in range(14)])
    assert count_check.main(["count_check.py", str(renamed)]) == 1
    assert "count_error" not in capsys.readouterr().out


# Second counter on the bitstream of known count

KNOWN_HEADER = ["time"] + [f"v({name})" for name in count_check.KNOWN_SIGNALS]


def known_waves(folder, count=152, ones_per_32=19, done_edge=288):
    """The test-mode deck's two files: the modulator's counter on its own bits and the second counter on 19
    ones in every 32 cycles, in the same column order as the first."""
    synthetic(folder / "counter.txt", pattern(CYCLES, 20))
    synthetic(folder / "known.txt", pattern(CYCLES, ones_per_32), count=count, done_edge=done_edge,
              header=KNOWN_HEADER)
    return folder / "counter.txt"


def test_second_counter_on_the_known_bitstream(tmp_path, capsys):
    path = known_waves(tmp_path)
    assert count_check.known_check(tmp_path / "known.txt") == {"known_count": 152, "known_error": 0}
    assert count_check.main(["count_check.py", "--known", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "known_error = 0" in printed and "count_error = 0" in printed


@pytest.mark.parametrize("count, error", [(153, 1), (151, -1), (0, -152)])
def test_known_count_error_sign_and_size(tmp_path, capsys, count, error):
    path = known_waves(tmp_path, count=count)
    assert count_check.main(["count_check.py", "--known", str(path)]) == 0
    assert f"known_error = {error}\n" in capsys.readouterr().out


def test_missing_or_unfinished_known_counter_fails(tmp_path, capsys):
    path = synthetic(tmp_path / "counter.txt", pattern(CYCLES))
    assert count_check.main(["count_check.py", str(path)]) == 0
    capsys.readouterr()
    assert count_check.main(["count_check.py", "--known", str(path)]) == 1
    assert "no waveform file" in capsys.readouterr().out
    # a known counter that never finishes, or finishes at the wrong edge
    for done_edge in (None, 280):
        path = known_waves(tmp_path, done_edge=done_edge)
        assert count_check.main(["count_check.py", "--known", str(path)]) == 1
        printed = capsys.readouterr().out
        assert "done rises" in printed and "known_error" not in printed


def test_garbled_or_unnamed_known_file_fails(tmp_path, capsys):
    path = known_waves(tmp_path)
    known = tmp_path / "known.txt"
    known.write_text(known.read_text().replace("e-", "x-", 50))
    assert count_check.main(["count_check.py", "--known", str(path)]) == 1
    # the modulator's counter columns in place of the second counter's
    synthetic(known, pattern(CYCLES), count=152)
    assert count_check.main(["count_check.py", "--known", str(path)]) == 1
    printed = capsys.readouterr().out
    assert "lacks known" in printed and "known_error" not in printed


def test_known_bitstream_of_another_count_fails(tmp_path, capsys):
    # 20 ones in every 32 cycles give 160 at the counted edges, which the counter may count right
    path = known_waves(tmp_path, count=160, ones_per_32=20)
    assert count_check.main(["count_check.py", "--known", str(path)]) == 1
    assert "has 160 ones at the counted edges, 152 expected" in capsys.readouterr().out


def test_latch_check_needs_its_file(tmp_path, capsys):
    path = synthetic(tmp_path / "counter.txt", pattern(CYCLES))
    assert count_check.main(["count_check.py", str(path)]) == 0
    assert count_check.main(["count_check.py", "--latch", str(path)]) == 1
    assert "no waveform file" in capsys.readouterr().out


def test_latch_check_counts_a_flipped_hold(tmp_path, capsys):
    # a strobe 10 ns after each edge, falling 100 ns later, the latch following the bit
    path = synthetic(tmp_path / "counter.txt", pattern(CYCLES))
    waves = count_check.load(path)
    time = waves["t"]
    since = (time - 50e-9) % PERIOD
    strobe = np.where((since > 1e-9) & (since < 100e-9), VDD, 0.0)
    q = waves["bit"].copy()
    qb = VDD - q
    # one counted hold flips after its sample and back, before the next strobe
    counted = count_check.counted_edges(waves)
    flipped = (time > counted[100] + 40e-9) & (time < counted[100] + 60e-9)
    assert np.count_nonzero(flipped) > 0
    high = np.interp(counted[100], time, q) > VDD / 2
    (q if high else qb)[flipped] = 0.0
    with open(tmp_path / "latch.txt", "w") as file:
        file.write(" time v(vdd) v(xdut.strobe) v(xdut.xcomp.ql) v(xdut.xcomp.qbl)\n")
        np.savetxt(file, np.column_stack([time, waves["vdd"], strobe, q, qb]), fmt="%.12e")
    assert count_check.main(["count_check.py", "--latch", str(path)]) == 0
    assert "latch_disturbed = 1" in capsys.readouterr().out


def chop_waves(path, counter, rises, glitch=None):
    waves = count_check.load(counter)
    time = np.unique(np.concatenate([waves["t"], np.arange(0, waves["t"][-1], 2e-9)]))
    vdd = np.full_like(time, VDD)
    chop = np.zeros_like(time)
    for rise in list(rises) + ([glitch] if glitch is not None else []):
        width = 10e-9 if rise == glitch else PERIOD
        chop = np.maximum(chop, np.clip((time - rise) / 1e-9, 0, 1) * np.clip((rise + width - time) / 1e-9 + 1, 0, 1))
    with open(path, "w") as file:
        file.write(" time v(vdd) v(xdut.chop)\n")
        np.savetxt(file, np.column_stack([time, vdd, VDD * chop]), fmt="%.12e")


def test_chop_check_needs_a_toggle_every_two_edges(tmp_path, capsys):
    path = synthetic(tmp_path / "counter.txt", pattern(CYCLES))
    assert count_check.main(["count_check.py", "--chop", str(path)]) == 1
    assert "no waveform file" in capsys.readouterr().out
    # chop rises 1 ns after every second modulator edge, from the first
    edges = 50e-9 + PERIOD * np.arange(CYCLES)
    chop_waves(tmp_path / "chop.txt", path, edges[::2] + 1e-9)
    assert count_check.main(["count_check.py", "--chop", str(path)]) == 0
    assert "chop_rises = 128" in capsys.readouterr().out
    # a divider that toggles on every fourth edge only, or not at all
    chop_waves(tmp_path / "chop.txt", path, edges[::4] + 1e-9)
    assert count_check.main(["count_check.py", "--chop", str(path)]) == 1
    assert "chop rises 64 times" in capsys.readouterr().out
    chop_waves(tmp_path / "chop.txt", path, [])
    assert count_check.main(["count_check.py", "--chop", str(path)]) == 1
    assert "chop rises 0 times" in capsys.readouterr().out
    # a 10 ns pulse while chop should stay low, with one full period fewer to keep the count
    chop_waves(tmp_path / "chop.txt", path, np.delete(edges[::2], 60) + 1e-9, glitch=edges[101] + PERIOD / 2)
    assert count_check.main(["count_check.py", "--chop", str(path)]) == 1
    assert "chop changes twice within" in capsys.readouterr().out


# Co-simulated decimator

def decimator_waves(path, bits, corrupt=None, ratio=64):
    """Decimator waveforms: edge k takes bit k (from 1 after the reset), and the word of the bits up to edge
    e - 2 comes with valid from edge e = 3R, 4R and so on, as the RTL puts them out."""
    bits = np.asarray(bits)
    count = len(bits)
    taps = count_check.weights(ratio)
    rises = 40e-9 + PERIOD * np.arange(count)
    times = [0, 5e-9, 20e-9, 21e-9]
    for rise in rises:
        times += [rise - 30e-9, rise, rise + 1e-9, rise + 2e-9, rise + 190e-9, rise + 191e-9]
    time = np.unique(np.array(times))
    edge = np.searchsorted(rises, time, side="right")
    countclk = VDD * np.isin(time, np.concatenate([rises + 1e-9, rises + 2e-9, rises + 190e-9]))
    reset = VDD * ((time < 5e-9) | (time >= 21e-9))
    level = np.where(edge >= 1, bits[np.clip(edge - 1, 0, count - 1)], 0)
    valid = np.zeros_like(time)
    word_of = np.zeros((len(time), 22))
    ends = np.arange(3 * ratio, count + 1, ratio)
    for index, end in enumerate(ends):
        word = int(np.dot(taps[::-1], bits[end - 2 - len(taps):end - 2]))
        if corrupt == index:
            word += 1
        after = time >= rises[end - 1] + 2e-9
        valid = np.where(after & (time < rises[end - 1] + PERIOD), 1.0, valid)
        word_of[after] = [(word >> k) & 1 for k in range(22)]
    columns = {"vdd": np.full_like(time, VDD), "countclk": countclk, "resetsrc": reset, "bit": VDD * level,
               "wordvalid": valid}
    columns.update({f"q{k}": word_of[:, k] for k in range(22)})
    names = ["time"] + [f"v({name})" for name in count_check.DECIMATOR_SIGNALS]
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, np.column_stack([time] + [columns[name] for name in count_check.DECIMATOR_SIGNALS]), fmt="%.12e")
    return path


def test_decimator_words_and_density(tmp_path):
    bits = pattern(300, 20)
    figures = count_check.decimator_check(decimator_waves(tmp_path / "decimator.txt", bits))
    assert figures["decimated_words"] == 2
    assert figures["decimator_wrong_words"] == 0
    assert figures["decimator_error"] == 0
    assert figures["decimated_density"] == pytest.approx(20 / 32, abs=0.002)


def test_decimator_wrong_word_is_counted(tmp_path):
    figures = count_check.decimator_check(decimator_waves(tmp_path / "decimator.txt", pattern(300, 20), corrupt=1))
    assert figures["decimator_wrong_words"] == 1
    assert figures["decimator_error"] == 1


def test_decimator_without_words_or_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no valid word"):
        count_check.decimator_check(decimator_waves(tmp_path / "decimator.txt", pattern(150, 20)))
    with pytest.raises(ValueError, match="no waveform file"):
        count_check.decimator_check(tmp_path / "absent.txt")


def test_decimator_words_one_edge_off_are_wrong(tmp_path, monkeypatch):
    bits = np.random.default_rng(5).integers(0, 2, 300)
    path = decimator_waves(tmp_path / "decimator.txt", bits)
    assert count_check.decimator_check(path)["decimator_wrong_words"] == 0
    monkeypatch.setattr(count_check, "LATENCY", 1)
    assert count_check.decimator_check(path)["decimator_wrong_words"] == 2
