"""Tests of the offset bench's measurement on synthetic integrator waveforms."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import injection  # noqa: E402
import offset  # noqa: E402
from test_injection import PERIOD, VDD, synthetic  # noqa: E402


def zero_input(path, sampled, leakage=0.0):
    return synthetic(path, points=[0.0], sampled=sampled, start=6, per=6, leakage=leakage, signals=offset.SIGNALS)


@pytest.mark.parametrize("value", [3e-3, -1.5e-3])
def test_known_offset(tmp_path, value, capsys):
    path = zero_input(tmp_path / "offset.txt", lambda x: value + 0.98 * x)
    assert offset.offset(injection.load(path, offset.SIGNALS), VDD) == pytest.approx(value, abs=1e-8)
    assert offset.main(["offset.py", str(path)]) == 0
    assert f"offset_mv = {value * 1e3:.4f}" in capsys.readouterr().out


def test_leakage_error_is_small(tmp_path):
    path = zero_input(tmp_path / "offset.txt", lambda x: 3e-3, leakage=2e-3)
    assert offset.offset(injection.load(path, offset.SIGNALS), VDD) == pytest.approx(3e-3, abs=0.3e-3)


def test_stuck_dac_fails(tmp_path):
    path = zero_input(tmp_path / "offset.txt", lambda x: 0.7)
    with pytest.raises(ValueError, match="one sign"):
        offset.offset(injection.load(path, offset.SIGNALS), VDD)


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    assert offset.main(["offset.py", str(tmp_path / "absent.txt")]) == 1
    path = zero_input(tmp_path / "offset.txt", lambda x: 1e-3)
    path.write_text(path.read_text().replace("e-", "x-", 50))
    assert offset.main(["offset.py", str(path)]) == 1
    assert "offset_mv" not in capsys.readouterr().out


# Chopped deck

CHOP_PATTERN = [-1, 1, 1, -1]


def chopped(path, residual, alternating, pattern=CHOP_PATTERN, cycles=18, toggles=True, dac=0.6):
    """Waveforms of the chopped offset deck: a fixed DAC pattern, and the chopped offset whose sign
    turns over with chop, which toggles just after each ph1 rise from the straight state."""
    edges = 50e-9 + PERIOD * np.arange(cycles + 1)
    ramp = 0.5e-9
    out, chop = 0.0, 0.0
    times, rows = [], []
    state = dict(outp=0.9, outn=0.9, inpsrc=0.45, innsrc=0.45, dp=0.0, ph1=0.0, ph2=VDD, chop=0.0)

    def add(time):
        times.append(time)
        rows.append([state[name] for name in offset.CHOP_SIGNALS])

    add(0.0)
    for k in range(cycles):
        edge, following = edges[k], edges[k + 1]
        sign = pattern[k % len(pattern)]
        add(edge)
        state.update(ph2=0.0, dp=0.0)
        add(edge + ramp)
        state.update(ph1=VDD)
        add(edge + 3e-9)
        if toggles:
            chop = VDD - chop
        state.update(chop=chop)
        add(edge + 4e-9)
        add(edge + 190e-9)
        state.update(ph1=0.0)
        add(edge + 190e-9 + ramp)
        add(edge + 219e-9)
        state.update(ph2=VDD, dp=VDD if sign > 0 else 0.0)
        add(edge + 220e-9)
        straight = 1.0 if chop < VDD / 2 else -1.0
        out += 0.25 * (residual + straight * alternating - dac * sign)
        state.update(outp=0.9 + out / 2, outn=0.9 - out / 2)
        add(edge + 240e-9)
        add(following - 1e-9)
    add(edges[-1])
    state.update(ph2=0.0, dp=0.0)
    add(edges[-1] + ramp)
    add(edges[-1] + 5e-9)

    times = np.array(times)
    rows = np.array(rows)
    grid = np.union1d(np.linspace(0, times[-1], 40 * cycles), times)
    columns = []
    for k in range(len(offset.CHOP_SIGNALS)):
        columns += [grid, np.interp(grid, times, rows[:, k])]
    np.savetxt(path, np.column_stack(columns))
    return path


@pytest.mark.parametrize("residual, alternating", [(0.15e-3, 3e-3), (-0.08e-3, -2e-3), (2e-3, 0.05e-3)])
def test_known_chopped_residual(tmp_path, residual, alternating, capsys):
    path = chopped(tmp_path / "offset_chop.txt", residual, alternating)
    waves = injection.load(path, offset.CHOP_SIGNALS)
    found, swing = offset.offset_chop(waves, VDD)
    assert found == pytest.approx(residual, abs=1e-8)
    assert swing == pytest.approx(alternating, abs=1e-8)
    assert offset.main(["offset.py", "--chop", str(path)]) == 0
    printed = capsys.readouterr().out
    assert f"offset_chop_mv = {residual * 1e3:.4f}" in printed
    assert f"offset_chop_alternating_mv = {alternating * 1e3:.4f}" in printed


def test_dac_that_follows_the_chop_fails(tmp_path):
    # a DAC alternating with the chop sign would take the chopped offset into its level
    path = chopped(tmp_path / "offset_chop.txt", 0.1e-3, 3e-3, pattern=[1, -1])
    with pytest.raises(ValueError, match="correlated with the chop sign"):
        offset.offset_chop(injection.load(path, offset.CHOP_SIGNALS), VDD)


def test_chop_that_does_not_toggle_fails(tmp_path, capsys):
    path = chopped(tmp_path / "offset_chop.txt", 0.1e-3, 3e-3, toggles=False)
    with pytest.raises(ValueError, match="does not alternate"):
        offset.offset_chop(injection.load(path, offset.CHOP_SIGNALS), VDD)
    assert offset.main(["offset.py", "--chop", str(path)]) == 1
    assert "offset_chop_mv" not in capsys.readouterr().out


def test_unbalanced_dac_fails(tmp_path):
    path = chopped(tmp_path / "offset_chop.txt", 0.1e-3, 3e-3, pattern=[1, 1, -1])
    with pytest.raises(ValueError, match="balance|correlated"):
        offset.offset_chop(injection.load(path, offset.CHOP_SIGNALS), VDD)


def test_partial_chop_periods_fail(tmp_path):
    path = chopped(tmp_path / "offset_chop.txt", 0.1e-3, 3e-3)
    with pytest.raises(ValueError, match="whole periods"):
        offset.offset_chop(injection.load(path, offset.CHOP_SIGNALS), VDD, measured=6)


def test_missing_garbled_or_unchopped_file_fails(tmp_path, capsys):
    assert offset.main(["offset.py", "--chop", str(tmp_path / "absent.txt")]) == 1
    path = chopped(tmp_path / "offset_chop.txt", 0.1e-3, 3e-3)
    text = path.read_text()
    path.write_text(text.replace("e-", "x-", 50))
    assert offset.main(["offset.py", "--chop", str(path)]) == 1
    # the plain deck's seven signals are not the chopped deck's eight
    plain = zero_input(tmp_path / "offset.txt", lambda x: 1e-3)
    assert offset.main(["offset.py", "--chop", str(plain)]) == 1
    assert "offset_chop_mv" not in capsys.readouterr().out
