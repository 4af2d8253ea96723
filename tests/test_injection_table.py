"""Tests of the measured injection curve: the table made from the bench's points and its reading for the model."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import injection_table  # noqa: E402


def test_residuals_of_a_printed_run():
    inputs, errors = injection_table.residuals(*injection_table.read_points(CASES / "injection_post.log"))
    assert list(inputs) == sorted(inputs)
    assert len(inputs) == 11
    # the printed deviation of that run is 44.773 uV, at zero input
    assert np.max(np.abs(errors)) == pytest.approx(44.773e-6, abs=0.01e-6)
    assert inputs[np.argmax(np.abs(errors))] == 0.0


def test_residuals_remove_a_line_and_keep_a_bow():
    inputs = np.array([0.4, -0.6, 0.0, 0.6, -0.4])
    sampled = 0.99 * inputs + 1e-4 + 2e-5 * inputs**2
    x, errors = injection_table.residuals(inputs, sampled)
    expected = 2e-5 * x**2 - np.polyval(np.polyfit(x, 2e-5 * x**2, 1), x)
    assert errors == pytest.approx(expected, abs=1e-12)


def test_unfinished_run_fails():
    with pytest.raises(ValueError, match="points printed|did not finish"):
        injection_table.read_points(CASES / "injection_post_unfinished.log")


def test_table_round_trip(tmp_path):
    inputs, errors = injection_table.residuals(*injection_table.read_points(CASES / "injection_post.log"))
    (tmp_path / "ss_hot.txt").write_text(injection_table.table(inputs, errors, "ss_hot", "a test run"))
    points, _ = characterise.measured_injection("ss_hot", tmp_path)
    assert [x for x, _ in points] == pytest.approx(list(inputs))
    assert [e for _, e in points] == pytest.approx(list(errors), abs=1e-9)
    assert characterise.measured_injection("tt", tmp_path) is None


@pytest.mark.parametrize("case", ["injection_table_unordered.txt", "injection_table_garbled.txt"])
def test_bad_table_fails(tmp_path, case):
    (tmp_path / "tt.txt").write_text((CASES / case).read_text())
    with pytest.raises(characterise.CharacterisationError):
        characterise.measured_injection("tt", tmp_path)
