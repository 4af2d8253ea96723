"""Tests of the Sheu-Hu table and of the switch fit on synthetic waveforms and sweeps."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sheu_hu_fit  # noqa: E402
import sheu_hu_table  # noqa: E402

VDD = 1.62
RATE = 40e6


def ramp_waves(start=102e-9, rate=RATE):
    """A gate held at vdd that falls linearly to vss from start, with s1off rising 5 ns after it lands."""
    time = np.linspace(0, 300e-9, 30001)
    gate = np.clip(VDD - rate * np.clip(time - start, 0, None), 0, VDD)
    landed = start + VDD / rate
    s1off = np.where(time > landed + 5e-9, VDD, 0.0)
    return {"t": time, "gatep": gate, "gaten": gate, "s1off": s1off}


def test_ramp_gives_its_slope_in_both_windows():
    waves = ramp_waves()
    turn_off, usual, delay = sheu_hu_table.side_rates(waves, "gatep", VDD, [100e-9], 1.02)
    assert turn_off == pytest.approx(RATE, rel=1e-3)
    assert usual == pytest.approx(RATE, rel=1e-3)
    assert delay == pytest.approx(2e-9 + 0.6 / RATE, rel=1e-3)


def test_turn_off_window_is_capped_below_the_start_of_the_fall():
    turn_off, _, _ = sheu_hu_table.side_rates(ramp_waves(), "gatep", VDD, [100e-9], 1.55)
    assert turn_off == pytest.approx(RATE, rel=1e-3)


def test_sign_step_is_found_in_a_residual():
    inputs = np.array([0.6, -0.6, 0.4, -0.4, 0.2, 0.0, -0.2, 0.0])
    sampled = 0.99 * inputs - 50e-6 * np.sign(inputs)
    residual = sampled - np.polyval(np.polyfit(inputs, sampled, 1), inputs)
    size, left = sheu_hu_table.sign_step(inputs, residual)
    assert size == pytest.approx(-50e-6, rel=1e-9)
    assert left < 1e-12


def test_argument_and_error_of_a_known_switch():
    b = sheu_hu_table.argument(0.098, 58e-3, 64e6, 1e-12)
    assert b == pytest.approx(0.098 * math.sqrt(58e-3 / (2 * 64e6 * 1e-12)), rel=1e-12)
    assert b == pytest.approx(2.09, abs=0.01)
    error = sheu_hu_table.sheu_hu_error(40e-15, 1e-12, 64e6, 58e-3, 10.0)
    assert error == pytest.approx(-20e-3 * math.sqrt(math.pi * 64e6 * 1e-12 / (2 * 58e-3)), rel=1e-9)


def test_fall_far_from_the_ph1_edge_fails():
    with pytest.raises(sheu_hu_table.TableError):
        sheu_hu_table.gate_fall(ramp_waves(start=200e-9), "gatep", VDD, 100e-9)


def test_body_fit_recovers_a_known_threshold():
    sources = np.round(np.arange(0, 0.8001, 0.05), 3)
    gate = np.arange(0, 1.5, 0.005)
    thresholds = 0.67 + 0.23 * (np.sqrt(0.39 + sources) - np.sqrt(0.39))
    columns = []
    for source, vte in zip(sources, thresholds):
        # smooth turn-on: a softplus of 40 mV width with a slope of 60 mA/V^2
        conductance = 60e-3 * 0.04 * np.log1p(np.exp((gate - vte) / 0.04))
        conductance -= np.clip(gate - vte - 0.3, 0, None) ** 2 * 30e-3
        columns.append((np.full_like(gate, source), gate, conductance * sheu_hu_fit.DRAIN_STEP))
    source, gate_source, current = (np.concatenate(part) for part in zip(*columns))
    fit = sheu_hu_fit.fit_sweep(source, gate_source, current)
    assert fit["gamma"] == pytest.approx(0.23, abs=0.01)
    assert fit["phi_b"] == pytest.approx(0.39, abs=0.03)
    assert fit["betas"][0] == pytest.approx(60e-3, rel=0.01)
    offset = np.array(fit["thresholds"]) - thresholds
    assert np.ptp(offset) < 1e-3


def test_missing_waves_fail(tmp_path, capsys):
    fits = tmp_path / "fits.json"
    fit = {name: 0.5 for name in ("vt0", "gamma", "phi_b", "vdd", "channel_cap")}
    fit.update({name: [0.0, 1.0] for name in ("sources", "betas", "cap_inputs_p", "caps_p", "cap_inputs_n",
                                               "caps_n")})
    fits.write_text(json.dumps({"tt": fit}))
    assert sheu_hu_table.main([f"tt={tmp_path / 'injection.txt'}", "--fits", str(fits)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_missing_fits_fail(tmp_path, capsys):
    assert sheu_hu_table.main([f"tt={tmp_path / 'injection.txt'}", "--fits", str(tmp_path / "fits.json")]) == 1
    assert "no fit file" in capsys.readouterr().err


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 0.1 0 nan\n")
    with pytest.raises(sheu_hu_fit.FitError):
        sheu_hu_fit.read_sweep(path)
