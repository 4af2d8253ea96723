"""Tests of the sampling-instant bench's fit on synthetic running-loop waveforms."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sampling_instant  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 390.625e-9
VDD = 1.8
LEVELS = [0.24, -0.15, 0.06, -0.27, 0.18]


def loop_signs(count, seed=7):
    return np.where(np.random.default_rng(seed).random(count + 1) > 0.5, 1.0, -1.0)


def orthogonal_noise(inputs, previous, rms, seed=3):
    """Noise with the given rms over the fitted cycles and no share in the fit's columns."""
    columns = np.column_stack([inputs, previous, np.ones(len(inputs))])
    noise = np.random.default_rng(seed).normal(size=len(inputs))
    noise -= columns @ np.linalg.lstsq(columns, noise, rcond=None)[0]
    return noise * rms / np.sqrt(np.mean(noise ** 2))


def synthetic(path, gain=0.98, sign_term=110e-6, constant=1.5e-3, residual=20e-6, cycles=20, current_sign=False):
    """A running loop as the deck writes it, with sign k applied in ph2 of cycle k. Returns the previous
    signs, so that a test can check which one was read."""
    signs = loop_signs(cycles)
    previous = np.concatenate([[signs[-1]], signs[:cycles - 1]])
    applied = signs[:cycles] if current_sign else previous
    inputs = np.array([LEVELS[min(k // 4, len(LEVELS) - 1)] for k in range(cycles)])
    noise = np.zeros(cycles)
    fitted = slice(sampling_instant.SKIP, cycles)
    noise[fitted] = orthogonal_noise(inputs[fitted], applied[fitted], residual)
    plates = gain * inputs + sign_term * applied + constant + noise

    names = ["time"] + sampling_instant.SIGNALS
    rows = []

    def add(time, state):
        rows.append([time] + [state[name] for name in sampling_instant.SIGNALS])

    state = {name: 0.0 for name in sampling_instant.SIGNALS}
    state.update({"xdut.ph2": VDD, "xdut.s1off": VDD, "inpsrc": 0.45 + inputs[0] / 2, "innsrc": 0.45 - inputs[0] / 2,
                  "xdut.xint1.topp": 0.75, "xdut.xint1.topn": 0.15, "xdut.xint1.botp": 0.2, "xdut.xint1.botn": 0.2})
    state["xdut.dp" if previous[0] > 0 else "xdut.dn"] = VDD
    add(0.0, state)
    for k in range(cycles):
        edge = 50e-9 + k * PERIOD
        add(edge + 3e-9, state)
        state.update({"xdut.ph2": 0.0, "xdut.dp": 0.0, "xdut.dn": 0.0})
        add(edge + 3.5e-9, state)
        state.update({"xdut.ph1": VDD, "xdut.s1off": 0.0, "xdut.xint1.gatep": VDD, "xdut.xint1.gaten": VDD,
                      "xdut.xint1.topp": 0.45 + inputs[k] / 2, "xdut.xint1.topn": 0.45 - inputs[k] / 2})
        add(edge + 5e-9, state)
        add(edge + 30e-9, state)
        state["xdut.ph1"] = 0.0
        add(edge + 31e-9, state)
        state.update({"xdut.xint1.gatep": VDD / 2, "xdut.xint1.gaten": VDD / 2})
        add(edge + 45e-9, state)
        state.update({"xdut.xint1.gatep": 0.0, "xdut.xint1.gaten": 0.0})
        add(edge + 60e-9, state)
        state.update({"xdut.s1off": VDD, "xdut.xint1.topp": 0.45 + plates[k] / 2, "xdut.xint1.topn": 0.45 - plates[k] / 2})
        add(edge + 70e-9, state)
        add(edge + 199e-9, state)
        state.update({"xdut.ph2": VDD, "xdut.dp" if signs[k] > 0 else "xdut.dn": VDD,
                      "xdut.xint1.topp": 0.75 if signs[k] > 0 else 0.15, "xdut.xint1.topn": 0.15 if signs[k] > 0 else 0.75})
        add(edge + 200e-9, state)
        add(edge + 250e-9, state)
        following = inputs[min(k + 1, cycles - 1)]
        state.update({"inpsrc": 0.45 + following / 2, "innsrc": 0.45 - following / 2})
        add(edge + 251e-9, state)
    add(50e-9 + cycles * PERIOD + 2e-9, state)

    with open(path, "w") as stream:
        stream.write(" ".join(f"v({name})" if name != "time" else name for name in names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return previous


def run(path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = sampling_instant.main(["sampling_instant.py", str(path)])
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


def test_known_gain_sign_and_residual(tmp_path, capsys, monkeypatch):
    synthetic(tmp_path / "sampling.txt")
    code, figures = run(tmp_path / "sampling.txt", capsys, monkeypatch)
    assert code == 0
    assert figures["cycles_fitted"] == 16
    assert figures["gain"] == pytest.approx(0.98, abs=1e-6)
    assert figures["sign_term_uv"] == pytest.approx(110, abs=0.01)
    assert figures["constant_mv"] == pytest.approx(1.5, abs=1e-4)
    assert figures["residual_uv"] == pytest.approx(20, abs=0.01)


def test_negative_sign_term(tmp_path, capsys, monkeypatch):
    synthetic(tmp_path / "sampling.txt", sign_term=-60e-6, residual=5e-6)
    code, figures = run(tmp_path / "sampling.txt", capsys, monkeypatch)
    assert code == 0
    assert figures["sign_term_uv"] == pytest.approx(-60, abs=0.01)
    assert figures["residual_uv"] == pytest.approx(5, abs=0.01)


def test_previous_sign_is_read(tmp_path):
    previous = synthetic(tmp_path / "sampling.txt")
    rows = sampling_instant.records(sampling_instant.load(tmp_path / "sampling.txt"), VDD)
    assert len(rows) == 20
    assert np.array_equal(rows[:, 2], previous)
    assert np.allclose(rows[:4, 1], 0.24) and np.allclose(rows[4:8, 1], -0.15)


def test_current_sign_is_not_fitted(tmp_path, capsys, monkeypatch):
    synthetic(tmp_path / "sampling.txt", sign_term=200e-6, residual=0.0, current_sign=True)
    code, figures = run(tmp_path / "sampling.txt", capsys, monkeypatch)
    assert code == 0
    assert abs(figures["sign_term_uv"]) < 100
    assert figures["residual_uv"] > 100


def test_fall_steps(tmp_path):
    synthetic(tmp_path / "sampling.txt")
    largest, points = sampling_instant.fall_steps(sampling_instant.load(tmp_path / "sampling.txt"), VDD, after=0)
    assert largest == pytest.approx(15e-9, rel=1e-6)
    assert points == pytest.approx(2)


def test_too_few_cycles_fails(tmp_path, capsys, monkeypatch):
    synthetic(tmp_path / "sampling.txt", cycles=15)
    code, _ = run(tmp_path / "sampling.txt", capsys, monkeypatch)
    assert code == 1


def test_waves_of_the_earlier_40_cycle_deck_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    synthetic(tmp_path / "sampling.txt", cycles=40)
    assert sampling_instant.main(["sampling_instant.py", str(tmp_path / "sampling.txt")]) == 1
    assert "40 cycles found" in capsys.readouterr().err


def test_file_cut_mid_line_fails(tmp_path, capsys, monkeypatch):
    synthetic(tmp_path / "sampling.txt")
    text = (tmp_path / "sampling.txt").read_text()
    (tmp_path / "sampling.txt").write_text(text[:len(text) // 2])
    code, _ = run(tmp_path / "sampling.txt", capsys, monkeypatch)
    assert code == 1


def test_garbled_file_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert sampling_instant.main(["sampling_instant.py", str(CASES / "sampling_garbled.txt")]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_missing_file_and_column_fail(tmp_path, capsys, monkeypatch):
    code, _ = run(tmp_path / "absent.txt", capsys, monkeypatch)
    assert code == 1
    synthetic(tmp_path / "sampling.txt")
    lines = (tmp_path / "sampling.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    code, _ = run(tmp_path / "short.txt", capsys, monkeypatch)
    assert code == 1


def test_degenerate_fit_fails():
    rows = np.column_stack([np.zeros(32), np.full(32, 0.1), np.where(np.arange(32) % 2, 1.0, -1.0), np.zeros(32)])
    with pytest.raises(ValueError, match="degenerate"):
        sampling_instant.fit(rows)


def test_repeated_time_is_kept_once(tmp_path, capsys, monkeypatch):
    synthetic(tmp_path / "sampling.txt")
    lines = (tmp_path / "sampling.txt").read_text().splitlines()
    lines.insert(40, lines[40])
    (tmp_path / "repeated.txt").write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path / "repeated.txt", capsys, monkeypatch)
    assert code == 0
    assert figures["residual_uv"] == pytest.approx(20, abs=0.01)


def test_time_going_back_fails(tmp_path, capsys, monkeypatch):
    synthetic(tmp_path / "sampling.txt")
    lines = (tmp_path / "sampling.txt").read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    (tmp_path / "back.txt").write_text("\n".join(lines) + "\n")
    code, _ = run(tmp_path / "back.txt", capsys, monkeypatch)
    assert code == 1
