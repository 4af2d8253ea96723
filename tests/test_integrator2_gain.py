"""Tests of the second integrator's gain fit on synthetic waveforms of its gain deck."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import integrator2_gain  # noqa: E402

VDD = 1.8
PERIOD = 390.625e-9
FIRST_EDGE = 50e-9


def synthetic(path, a2, b2, constant=0.0, cycles=24, signs=None):
    """Waves of the deck's timing: ph1d ends 197 ns after each edge, ph2 ends at the next edge, the
    output steps during ph2 by a2 times the input sampled in ph1d minus b2 times the reference."""
    time = np.arange(0.0, FIRST_EDGE + cycles * PERIOD, 0.5e-9)
    since = (time - FIRST_EDGE) % PERIOD
    cycle = np.floor((time - FIRST_EDGE) / PERIOD).astype(int)
    ph1d = np.where((time >= FIRST_EDGE) & (since > 3e-9) & (since < 197e-9), VDD, 0.0)
    ph2 = np.where((time < FIRST_EDGE) | (since > 199e-9), VDD, 0.0)
    pattern = np.array([-1.0, 1.0, 1.0, -1.0])
    # the input changes 300 ns after an edge, to the level that the next cycle samples
    level_of = lambda k: 0.2 * pattern[k % 4]  # noqa: E731
    applied = np.array([level_of(k + 1) if k >= 0 and late else level_of(max(k, 0))
                        for k, late in zip(cycle, since >= 300e-9)])
    decisions = np.array([1.0 if k % 2 == 0 else -1.0 for k in range(cycles + 1)]) if signs is None else signs
    out = np.zeros_like(time)
    level = 0.0
    for k in range(cycles):
        start = FIRST_EDGE + k * PERIOD + 199e-9
        stop = FIRST_EDGE + (k + 1) * PERIOD - 10e-9
        sampled = level_of(k)
        step = a2 * sampled - b2 * decisions[k] * integrator2_gain.REFERENCE + constant
        ramp = np.clip((time - start) / (stop - start), 0.0, 1.0)
        out = np.where((time >= start) & (cycle == k), level + step * ramp, out)
        out = np.where(cycle > k, level + step, out)
        level += step
    dp = np.where((ph2 > 0) & (decisions[np.clip(cycle, 0, cycles)] > 0), VDD, 0.0)
    dn = np.where((ph2 > 0) & (decisions[np.clip(cycle, 0, cycles)] < 0), VDD, 0.0)
    columns = [0.9 + out / 2, 0.9 - out / 2, 0.9 + applied / 2, 0.9 - applied / 2, dp, dn, ph1d, ph2]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table)
    return path


@pytest.mark.parametrize("a2, b2", [(0.5, 0.25), (1.0, 0.25), (0.25, 0.5)])
def test_known_gains(tmp_path, a2, b2, capsys):
    path = synthetic(tmp_path / "integrator2_gain.txt", a2, b2, constant=0.3e-3)
    assert integrator2_gain.main(["integrator2_gain.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert f"a2 = {a2:.5f}" in printed
    assert f"b2 = {b2:.5f}" in printed
    assert "step_constant_mv = 0.3000" in printed


def test_swapped_decision_sign_reads_negative(tmp_path, capsys):
    path = synthetic(tmp_path / "integrator2_gain.txt", 0.5, -0.25)
    assert integrator2_gain.main(["integrator2_gain.py", str(path)]) == 0
    assert "b2 = -0.25000" in capsys.readouterr().out


def test_stuck_dac_fails(tmp_path):
    path = synthetic(tmp_path / "integrator2_gain.txt", 0.5, 0.25, signs=np.ones(25))
    with pytest.raises(ValueError, match="both decisions"):
        waves = integrator2_gain.injection.load(path, integrator2_gain.SIGNALS)
        integrator2_gain.gains(integrator2_gain.steps(waves, VDD))


def test_short_run_fails(tmp_path):
    # twelve steps after the first ph2 fall are the four settling and eight fitted ones, eleven are too few
    path = synthetic(tmp_path / "integrator2_gain.txt", 0.5, 0.25, cycles=13)
    assert integrator2_gain.main(["integrator2_gain.py", str(path)]) == 0
    path = synthetic(tmp_path / "integrator2_gain.txt", 0.5, 0.25, cycles=12)
    assert integrator2_gain.main(["integrator2_gain.py", str(path)]) == 1


def test_missing_or_garbled_file_fails(tmp_path):
    assert integrator2_gain.main(["integrator2_gain.py", str(tmp_path / "absent.txt")]) == 1
    path = synthetic(tmp_path / "integrator2_gain.txt", 0.5, 0.25)
    path.write_text(path.read_text().replace("e-", "x-", 50))
    assert integrator2_gain.main(["integrator2_gain.py", str(path)]) == 1
