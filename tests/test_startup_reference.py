"""Tests of the start-up comparison on sample files with known differences."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import startup_reference  # noqa: E402

CASES = ROOT / "tests" / "cases"


def figures(capsys, *argv):
    assert startup_reference.main([str(CASES / name) if name.endswith(".txt") else name for name in argv]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {key: tuple(float(word) for word in value.split()[::2]) for key, value in lines.items() if key != "window_us"}, lines


def test_same_file_differs_by_nothing(capsys):
    result, lines = figures(capsys, "startup_reference.txt", "startup_reference.txt")
    assert lines["window_us"] == "0.000 to 19.922, 52 samples"
    for figure in startup_reference.FIGURES:
        assert result[f"{figure}_difference_mv"][0] == 0


# The early candidate moves out1p by 1.4 mV, so cm1 by 0.7 mV, ahead of a smaller step of the
# other sign, and out2n by -3 mV, so cm2 by -1.5 mV. A 6 mV step at 21.5 us lies past the window.
def test_larger_difference_first(capsys):
    result, _ = figures(capsys, "startup_reference.txt", "startup_candidate_early.txt")
    assert result["bias_difference_mv"] == pytest.approx((0.25, 1.953), abs=1e-3)
    assert result["cm1_difference_mv"] == pytest.approx((0.7, 4.688), abs=1e-3)
    assert result["cm2_difference_mv"] == pytest.approx((-1.5, 11.719), abs=1e-3)


def test_larger_difference_last(capsys):
    result, _ = figures(capsys, "startup_reference.txt", "startup_candidate_late.txt")
    assert result["bias_difference_mv"] == pytest.approx((-0.6, 3.516), abs=1e-3)
    assert result["cm1_difference_mv"] == pytest.approx((0.9, 17.578), abs=1e-3)
    assert result["cm2_difference_mv"] == pytest.approx((0.6, 7.813), abs=1e-3)


def test_sign_follows_the_order(capsys):
    result, _ = figures(capsys, "startup_candidate_early.txt", "startup_reference.txt")
    assert result["cm1_difference_mv"][0] == pytest.approx(-0.7, abs=1e-4)
    assert result["cm2_difference_mv"][0] == pytest.approx(1.5, abs=1e-4)


def test_window_bounds(capsys):
    result, lines = figures(capsys, "startup_reference.txt", "startup_candidate_early.txt", "--until", "22e-6")
    assert lines["window_us"] == "0.000 to 21.875, 57 samples"
    assert result["cm1_difference_mv"] == pytest.approx((6.0, 21.484), abs=1e-3)

    result, lines = figures(capsys, "startup_reference.txt", "startup_candidate_early.txt", "--start", "5e-6")
    assert lines["window_us"] == "5.078 to 19.922, 39 samples"
    assert result["cm1_difference_mv"] == pytest.approx((-0.4, 15.625), abs=1e-3)
    assert result["bias_difference_mv"][0] == 0


def test_short_run_judged_over_its_own_length(capsys):
    result, lines = figures(capsys, "startup_reference.txt", "startup_truncated.txt", "--until", "11e-6")
    assert lines["window_us"] == "0.000 to 10.938, 29 samples"
    assert result["cm1_difference_mv"][0] == 0


@pytest.mark.parametrize("name", ["startup_truncated.txt", "startup_garbled.txt", "startup_no_column.txt", "absent.txt"])
def test_bad_input_fails(name):
    with pytest.raises((ValueError, OSError)):
        startup_reference.main([str(CASES / "startup_reference.txt"), str(CASES / name)])
    with pytest.raises((ValueError, OSError)):
        startup_reference.main([str(CASES / name), str(CASES / "startup_reference.txt")])


def test_off_grid_samples_fail(tmp_path):
    lines = (CASES / "startup_reference.txt").read_text().splitlines()
    del lines[10]
    shifted = tmp_path / "missing_sample.txt"
    shifted.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="grid"):
        startup_reference.load(shifted)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        startup_reference.load(empty)
