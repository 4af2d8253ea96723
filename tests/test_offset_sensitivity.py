"""Tests of the offset sensitivity script's decks, names and arithmetic."""
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import offset_sensitivity as sensitivity  # noqa: E402


@pytest.mark.parametrize("deck", list(sensitivity.DECKS))
def test_shift_follows_the_reset(deck):
    text = sensitivity.shifted_deck(deck, "mloadp", 5.0)
    lines = text.splitlines()
    reset = lines.index("reset")
    assert lines[reset + 1] == "let base = @m.xdut.xota.xmloadp.msky130_fd_pr__pfet_01v8[delvto]"
    assert lines[reset + 2].endswith("= $&base + 0.005")
    assert reset + 2 < next(index for index, line in enumerate(lines) if line.startswith("tran 0.") and index > reset)


def test_capacitor_shift_scales_one_unit():
    text = sensitivity.shifted_deck("offset", "cs1p1", 1.0)
    assert "alter @c.xdut.xcs1p1.c1[capacitance] = $&base * 1.01" in text


def test_bench_names_are_plain():
    for name in sensitivity.BY_NAME:
        for shift in (5.0, -5.0, 0.5):
            assert re.fullmatch(r"[A-Za-z0-9_-]+", sensitivity.tag("offset_chop", name, shift))
    assert sensitivity.tag("offset", "minp", -5.0) == "offset_minp_m5mv"


def test_kit_sigma():
    assert sensitivity.sigma("minp") == pytest.approx(5.856 / math.sqrt(150))
    assert sensitivity.sigma("mloadp") == pytest.approx(5.856 / math.sqrt(80))
    assert sensitivity.sigma("cs1p1") == pytest.approx(100 * 4.7e-3 / 11.18)


def test_sensitivity_is_central_where_both_signs_ran():
    table = {("offset", "nominal"): {0.0: 0.5}, ("offset", "minp"): {5.0: -4.5, -5.0: 5.5},
             ("offset", "mloadp"): {5.0: 2.5}}
    assert sensitivity.sensitivity(table, "offset", "minp") == pytest.approx(-1.0)
    assert sensitivity.sensitivity(table, "offset", "mloadp") == pytest.approx(0.4)
    assert sensitivity.sensitivity(table, "offset", "s1p") is None


def test_contribution_counts_every_unit_on_both_sides():
    draw = {f"cs1p1_p{unit}": 0.1 for unit in range(1, 5)} | {f"cs1p1_n{unit}": -0.1 for unit in range(1, 5)}
    assert sensitivity.contribution(draw, "cs1p1", 0.5) == pytest.approx(0.4)
