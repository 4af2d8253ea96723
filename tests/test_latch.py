"""Tests of the latch hold measurement and the comparator bench's reductions."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import comparator_check  # noqa: E402
import latch  # noqa: E402
import model_agreement  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
PERIOD = 400e-9


def latch_waves(decisions, dips=None, undecided=()):
    """Strobe rising at 10 ns + k PERIOD, the latch settling 5 ns later and holding.

    dips maps a decision to the depth, in V, of a 2 ns dip on its high node 150 ns after the strobe.
    """
    dips = dips or {}
    time = np.arange(0, (len(decisions) + 1) * PERIOD, 0.5e-9)
    phase = time % PERIOD
    strobe = np.where((phase >= 10e-9) & (phase < 150e-9), VDD, 0.0)
    q = np.zeros_like(time)
    for k, one in enumerate(decisions):
        held = (time >= k * PERIOD + 15e-9) & (time < (k + 1) * PERIOD + 15e-9)
        level = VDD if one else 0.0
        q[held] = level
        if k in undecided:
            q[held] = VDD / 2
    qb = VDD - q
    for k, depth in dips.items():
        dip = (time >= k * PERIOD + 160e-9) & (time < k * PERIOD + 162e-9)
        if decisions[k]:
            q[dip] -= depth
        else:
            qb[dip] -= depth
    samples = (np.arange(len(decisions)) + 1) * PERIOD - 5e-9
    return time, strobe, q, qb, samples


def test_clean_hold_counts_nothing():
    time, strobe, q, qb, samples = latch_waves([1, 0, 0, 1, 1, 0])
    count, worst = latch.disturbances(time, strobe, q, qb, VDD, samples)
    assert count == 0
    assert worst == pytest.approx(0.0)


def test_dip_past_a_tenth_of_vdd_counts_and_the_worst_is_taken():
    # a 0.36 V dip (20 %) on q and a 0.09 V one (5 %) on qb, in either order
    for dips in ({1: 0.36, 2: 0.09}, {1: 0.09, 2: 0.36}):
        time, strobe, q, qb, samples = latch_waves([1, 1, 0, 1], dips)
        count, worst = latch.disturbances(time, strobe, q, qb, VDD, samples)
        assert count == 1
        assert worst == pytest.approx(0.2)


def test_dip_just_under_a_tenth_is_not_counted():
    time, strobe, q, qb, samples = latch_waves([0, 1, 0], {0: 0.17})
    count, worst = latch.disturbances(time, strobe, q, qb, VDD, samples)
    assert count == 0
    assert worst == pytest.approx(0.17 / VDD)


def test_undecided_latch_counts():
    time, strobe, q, qb, samples = latch_waves([1, 0, 1], undecided=(1,))
    count, worst = latch.disturbances(time, strobe, q, qb, VDD, samples)
    assert count == 1
    assert worst == pytest.approx(0.5)


def test_only_the_counted_decisions_are_judged():
    time, strobe, q, qb, samples = latch_waves([1, 0, 1, 0], {0: 0.5})
    assert latch.disturbances(time, strobe, q, qb, VDD, samples[1:])[0] == 0
    assert latch.disturbances(time, strobe, q, qb, VDD, samples)[0] == 1


def test_sample_before_any_strobe_fails():
    time, strobe, q, qb, samples = latch_waves([1, 0])
    with pytest.raises(ValueError, match="no strobe"):
        latch.disturbances(time, strobe, q, qb, VDD, np.array([5e-9]))


def test_agreement_case_holds_its_latch():
    waves = model_agreement.load(ROOT / "tests" / "cases" / "agreement_waves.txt")
    ones, samples = model_agreement.counted_ones(waves)
    assert model_agreement.latch_disturbed(waves, samples) == 0


def test_trip_point_of_a_known_gate():
    # an inverter-like curve out = vdd / (1 + exp((in - 0.8) / 0.05)) meets out = in near 0.81 V
    sweep = np.linspace(0, 2, 2001)
    out = VDD / (1 + np.exp((sweep - 0.8) / 0.05))
    trip = comparator_check.trip_point(sweep, out)
    assert out[np.argmin(np.abs(sweep - trip))] == pytest.approx(trip, abs=2e-3)
    assert 0.8 < trip < 0.85


def test_trip_point_of_a_flat_curve_fails():
    sweep = np.linspace(0, 2, 201)
    with pytest.raises(ValueError, match="crosses"):
        comparator_check.trip_point(sweep, np.full_like(sweep, 2.5))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(ValueError, match="no waveform file"):
        waves.read_waves(tmp_path / "absent.txt", ["vdd"])
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(vdd)\n" + "\n".join(f"{k}e-9 1.8" for k in range(150)) + "\n151e-9 x\n")
    with pytest.raises(ValueError, match="unreadable"):
        waves.read_waves(path, ["vdd"])
    with pytest.raises(ValueError, match="lacks strobe"):
        waves.read_waves(path, ["vdd", "strobe"])


def test_time_axis_that_goes_back_fails(tmp_path):
    path = tmp_path / "back.txt"
    rows = [f"{k}e-9 1.8" for k in range(150)]
    rows[80] = "10e-9 1.8"
    path.write_text(" time v(vdd)\n" + "\n".join(rows) + "\n")
    with pytest.raises(ValueError, match="goes back"):
        waves.read_waves(path, ["vdd"])
