"""Tests of the model bench: the readings of unclear bits, the density error over them, the names it prints and
what voids it."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import characterise  # noqa: E402
import model  # noqa: E402
import model_agreement  # noqa: E402
import model_sndr  # noqa: E402
from test_injection import synthetic  # noqa: E402

WINDOW_ONES = 175
NAMES = model.AGREEMENT_INPUTS


# Unclear bits

def waves_with_middle_bit(low, high):
    waves = model_agreement.load(CASES / "agreement_waves.txt")
    middle = (waves["t"] > low) & (waves["t"] < high)
    waves["bit"][middle] = 0.9
    return waves


def test_clear_record_reads_one_way():
    waves = model_agreement.load(CASES / "agreement_waves.txt")
    ones, unclear, samples = model_agreement.bit_readings(waves)
    assert (ones, unclear, len(samples)) == (WINDOW_ONES, 0, 256)


def test_bit_at_the_threshold_is_left_out_of_the_ones_and_counted():
    plain = model_agreement.load(CASES / "agreement_waves.txt")
    _, _, samples = model_agreement.bit_readings(plain)
    high = [time for time in samples if model_agreement.np.interp(time, plain["t"], plain["bit"]) > 1.0]
    waves = waves_with_middle_bit(high[10] - 100e-9, high[10] + 100e-9)
    ones, unclear, _ = model_agreement.bit_readings(waves)
    assert (ones, unclear) == (WINDOW_ONES - 1, 1)
    with pytest.raises(ValueError, match="threshold at 1 counted"):
        model_agreement.counted_ones(waves)


@pytest.mark.parametrize("model_density, expected", [(0.70, 0.70 - 0.6796875), (0.66, 0.6875 - 0.66)])
def test_worse_reading_sets_the_error(model_density, expected):
    transistors = {name: (0.5, 0.5) for name in NAMES}
    transistors["minus_0p45"] = (0.6796875, 0.6875)
    models = {name: 0.5 for name in NAMES}
    models["minus_0p45"] = model_density
    assert model_agreement.density_error(transistors, models, NAMES) == pytest.approx(expected)


def test_missing_reading_fails():
    transistors = {name: (0.5, 0.5) for name in NAMES}
    transistors["plus_0p05"] = (0.5, float("nan"))
    with pytest.raises(ValueError, match="transistor density at plus_0p05"):
        model_agreement.density_error(transistors, dict.fromkeys(NAMES, 0.5), NAMES)


# The bench's flow

def fake_characterisation(folder, vdd=1.8):
    folder.mkdir(parents=True, exist_ok=True)
    synthetic(folder / "injection.txt", fine=0.25e-9)
    (folder / "injection.log").write_text("Initial Transient Solution\nInitial Transient Solution\n")
    result = characterise.Characterisation("tt")
    result.figures = {"injection_deviation_uv": 12.5}
    result.seconds = {"characterisation": 400.0}
    result.iterations = {"injection": (400000, 401000)}
    return folder / "model_tt.params", result


def bench_environment(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


MEASURED = {signal_bin: {"sndr_db": 80.0, "sfdr_db": 88.0} for signal_bin in model_sndr.SIGNAL_BINS}
SPECTRA = {"sndr_db": 80.0, "sfdr_db": 88.0}
SECONDS = {"model": 15.0, "chop_model": 15.0, "quantisation_model": 15.0, "decimator": 1.0}


DENSITY = {"counter_count": 160, "bitstream_ones": 160, "count_error": 0, "latch_disturbed": 1,
           "latch_excursion_pct": 3.0, "decimated_words": 10, "decimator_wrong_words": 0, "decimator_error": 0,
           "decimated_density": 0.622, "power_mw": 0.619}


class FakeLanes:
    """Stands in for the two lanes: every deck has run, the density deck and the third in the second lane."""

    def __init__(self, log, failure=None):
        self.log, self.failure, self.closed = log, failure, 0

    def finish(self):
        if self.failure:
            raise model.lanes.LaneError(self.failure)
        lanes = {name: 2 if name in model.SECOND_LANE else 1 for name in NAMES}
        return {name: (0, self.log, 60.0) for name in NAMES}, lanes

    def close(self):
        self.closed += 1


def patch_runs(monkeypatch, tmp_path, unclear=None, failure=None):
    monkeypatch.setattr(characterise, "parameter_file", lambda folder, end: fake_characterisation(folder))
    monkeypatch.setattr(model_sndr, "measure", lambda folder, parameters, end: (MEASURED, SPECTRA, {64: -2.7}, SECONDS))
    monkeypatch.setattr(model_agreement, "model_densities",
                        lambda folder, parameters, names: (dict.fromkeys(names, 0.5), dict.fromkeys(names, 1.0)))
    log = tmp_path / "deck.log"
    log.write_text("Transient iterations = 1000\nTotal iterations = 1010\n")
    runs = FakeLanes(log, failure)
    monkeypatch.setattr(model, "start_decks", lambda folder, header, netlist, pool, deadline, corner: runs)

    def readings(folder, results):
        counts = unclear or dict.fromkeys(NAMES, 0)
        values = {name: (0.5, 0.5 + counts[name] / 256) for name in NAMES}
        return values, counts, dict.fromkeys(NAMES, 0), {name: log for name in NAMES}, DENSITY

    monkeypatch.setattr(model, "read_decks", readings)
    return runs


def printed(out):
    lines = [line.split(" = ") for line in out.splitlines() if " = " in line]
    names = [line[0] for line in lines]
    assert len(names) == len(set(names)), "a figure is printed twice"
    return {name: value for name, value in lines}


def test_unclear_bit_voids_no_row(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    runs = patch_runs(monkeypatch, tmp_path, unclear={"minus_0p45": 1, "plus_0p05": 0, "plus_0p25": 0})
    assert model.main(["model.py", "--minutes", "10"]) == 0
    figures = printed(capsys.readouterr().out)
    assert runs.closed >= 1
    assert figures["unclear_bits"] == "1"
    assert float(figures["density_error"]) == pytest.approx(1 / 256)
    assert figures["sndr_db"] == "80.000"
    assert figures["injection_deviation_uv"] == "12.5"
    assert "s1_gate_difference_at_s2_open_mv" in figures and "deviation_uv" not in figures
    assert figures["whole_circuit_transient_iterations"] == "3000"
    assert figures["transistor_density_plus_0p25"] == "0.50000000"
    assert (figures["count_error"], figures["power_mw"], figures["decimated_density"]) == ("0", "0.619", "0.622")
    assert figures["decimator_wrong_words"] == "0"
    assert (figures["deck_lane_plus_0p25"], figures["deck_lane_plus_0p05"]) == ("2", "1")
    # the first lane holds the characterisation (400,000 iterations) and its own deck
    assert (figures["lane1_transient_iterations"], figures["lane2_transient_iterations"]) == ("401000", "2000")


def test_failed_characterisation_stops_the_second_lane(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    runs = patch_runs(monkeypatch, tmp_path)

    def failing(folder, end):
        raise characterise.CharacterisationError("ota1_dc.sp: ngspice exited with 1")

    monkeypatch.setattr(characterise, "parameter_file", failing)
    assert model.main(["model.py", "--minutes", "10"]) == 1
    assert runs.closed == 1
    assert "ota1_dc.sp" in capsys.readouterr().err


def test_failed_deck_fails_the_bench_after_the_model_rows(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    patch_runs(monkeypatch, tmp_path, failure="lane 2, plus_0p25: density.sp: ngspice exited with 3")
    assert model.main(["model.py", "--minutes", "10"]) == 1
    captured = capsys.readouterr()
    assert "sndr_db = 80.000" in captured.out and "density_error" not in captured.out
    assert "lane 2, plus_0p25" in captured.err and "exited with 3" in captured.err


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["model.py", "--minutes", "10"]) == 1
    assert "environment" in capsys.readouterr().err


def test_characterisation_without_its_injection_run_fails(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    patch_runs(monkeypatch, tmp_path)

    def without_waves(folder, end):
        path, result = fake_characterisation(folder)
        (folder / "injection.txt").unlink()
        return path, result

    monkeypatch.setattr(characterise, "parameter_file", without_waves)
    assert model.main(["model.py", "--minutes", "10"]) == 1
    assert "no waveform file" in capsys.readouterr().err
