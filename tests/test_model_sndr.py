"""Tests of the model SNDR bench's signal bins, its worst-bin figures and its time limit."""
import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_sndr  # noqa: E402


# Signal bins

def test_bins_are_the_odd_bins_nearest_the_rule():
    # 39.0625 Hz a bin: 1 kHz is bin 25.6, 2 kHz 51.2 and 3.3 kHz 84.48
    assert model_sndr.SIGNAL_BINS == (25, 51, 85)
    assert model_sndr.odd_bin(1e3) == 25
    assert model_sndr.odd_bin(1.1e3) == 29
    assert model_sndr.odd_bin(2.3e3) == 59


def test_third_harmonic_of_every_bin_stays_in_band():
    for signal_bin in model_sndr.SIGNAL_BINS:
        assert signal_bin % 2 == 1
        assert 3 * signal_bin * model_sndr.RATE / model_sndr.RECORD < 10e3


# Worst bin

MEASURED = {25: {"sndr_db": 80.1, "sfdr_db": 88.0}, 51: {"sndr_db": 79.2, "sfdr_db": 91.5},
            85: {"sndr_db": 81.7, "sfdr_db": 86.4}}


@pytest.mark.parametrize("order", [(25, 51, 85), (85, 51, 25), (51, 85, 25)])
def test_worst_bin_whatever_the_order(order):
    measured = {signal_bin: MEASURED[signal_bin] for signal_bin in order}
    assert model_sndr.worst(measured, "sndr_db", order) == 79.2
    assert model_sndr.worst(measured, "sfdr_db", order) == 86.4


def test_missing_bin_fails():
    measured = {25: MEASURED[25], 85: MEASURED[85]}
    with pytest.raises(ValueError, match="no sndr_db at bin 51"):
        model_sndr.worst(measured, "sndr_db", (25, 51, 85))


def test_missing_or_broken_figure_fails():
    measured = {**MEASURED, 51: {"sndr_db": 79.2}}
    with pytest.raises(ValueError, match="no sfdr_db at bin 51"):
        model_sndr.worst(measured, "sfdr_db", (25, 51, 85))
    measured = {**MEASURED, 85: {"sndr_db": math.nan, "sfdr_db": 86.4}}
    with pytest.raises(ValueError, match="finite"):
        model_sndr.worst(measured, "sndr_db", (25, 51, 85))


# Time limits of the model benches

def model_benches():
    for path in (ROOT / "signoff" / "modulator.toml", ROOT / "postlayout" / "modulator_postlayout.toml"):
        for bench in tomllib.loads(path.read_text()).get("bench", []):
            if re.search(r"benches/model(_sndr|_agreement)?\.py", bench.get("command", "")):
                yield path.name, bench


def test_every_model_bench_passes_its_own_limit():
    benches = list(model_benches())
    assert {name for name, _ in benches} == {"modulator.toml", "modulator_postlayout.toml"}
    for name, bench in benches:
        given = re.findall(r"--minutes (\d+)", bench["command"])
        assert given == [str(bench["minutes"])], f"{name} {bench['name']}"


def test_model_sndr_has_fifty_minutes_or_more():
    limits = [bench["minutes"] for _, bench in model_benches() if bench["name"] in ("model_sndr", "model")]
    assert len(limits) == 2 and min(limits) >= 50


def test_bench_without_its_limit_is_refused(capsys):
    with pytest.raises(SystemExit):
        model_sndr.main(["model_sndr.py"])
    assert "--minutes" in capsys.readouterr().err


# Largest decimation loss

LOSSES = {25: {"decimation_loss_db": 0.12}, 51: {"decimation_loss_db": -0.3}, 85: {"decimation_loss_db": 0.41}}


@pytest.mark.parametrize("order", [(25, 51, 85), (85, 51, 25)])
def test_largest_loss_whatever_the_order(order):
    measured = {signal_bin: LOSSES[signal_bin] for signal_bin in order}
    assert model_sndr.largest(measured, "decimation_loss_db", order) == pytest.approx(0.41)


def test_missing_loss_fails():
    measured = {25: LOSSES[25], 51: {}, 85: LOSSES[85]}
    with pytest.raises(ValueError, match="no decimation_loss_db at bin 51"):
        model_sndr.largest(measured, "decimation_loss_db", (25, 51, 85))


# Figures with chop_en high

def test_chopped_names_keep_their_unit():
    assert model_sndr.chopped("sndr_db") == "sndr_chop_db"
    assert model_sndr.chopped("sfdr_db") == "sfdr_chop_db"
    assert model_sndr.chopped("signal_dbfs") == "signal_chop_dbfs"


@pytest.mark.parametrize("order", [(25, 51, 85), (85, 25, 51)])
def test_worst_chopped_bin_is_its_own(order):
    measured = {25: {"sndr_db": 80.1, "sndr_chop_db": 79.0}, 51: {"sndr_db": 79.2, "sndr_chop_db": 81.3},
                85: {"sndr_db": 81.7, "sndr_chop_db": 80.4}}
    measured = {signal_bin: measured[signal_bin] for signal_bin in order}
    assert model_sndr.worst(measured, "sndr_chop_db", order) == 79.0
    assert model_sndr.worst(measured, "sndr_db", order) == 79.2
