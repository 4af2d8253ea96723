"""Tests of the model agreement bench: waveform reading, counted window, logs and the comparison."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import model_agreement  # noqa: E402

# ones of agreement_waves.txt sampled 10 ns before clock edges 33 to 288, the decisions of
# edges 32 to 287; the decisions of edges 33 to 288 give 176
WINDOW_ONES = 175


def test_ones_over_the_counted_window():
    waves = model_agreement.load(CASES / "agreement_waves.txt")
    assert model_agreement.counted_ones(waves)[0] == WINDOW_ONES


def test_truncated_waveform_file_fails():
    with pytest.raises(ValueError, match="unreadable"):
        model_agreement.load(CASES / "agreement_waves_truncated.txt")


def test_run_that_stopped_early_fails():
    waves = model_agreement.load(CASES / "agreement_waves_early.txt")
    with pytest.raises(ValueError, match="before its stop time"):
        model_agreement.counted_ones(waves)


def test_too_few_clock_edges_fail_even_at_the_stop_time():
    waves = model_agreement.load(CASES / "agreement_waves_early.txt")
    with pytest.raises(ValueError, match="rising clock edges"):
        model_agreement.counted_ones(waves, stop=waves["t"][-1])


def test_missing_waveform_file_and_signal_fail(tmp_path):
    with pytest.raises(ValueError, match="no waveform file"):
        model_agreement.load(tmp_path / "absent.txt")
    lines = (CASES / "agreement_waves.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(bit)", "v(q)")
    path = tmp_path / "renamed.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="lacks bit"):
        model_agreement.load(path)


def test_bit_between_levels_at_a_counted_edge_fails():
    waves = model_agreement.load(CASES / "agreement_waves.txt")
    middle = (waves["t"] > 60e-6) & (waves["t"] < 61e-6)
    waves["bit"][middle] = 0.9
    with pytest.raises(ValueError, match="threshold"):
        model_agreement.counted_ones(waves)


def test_aborted_transient_log_fails():
    model_agreement.check_log(CASES / "agreement_clean.log")
    with pytest.raises(ValueError, match="Timestep too small"):
        model_agreement.check_log(CASES / "agreement_aborted.log")


def test_short_model_bitstream_fails():
    with pytest.raises(ValueError, match="160 lines"):
        model_agreement.read_bitstream(CASES / "agreement_model_short.txt")


def test_missing_runner_figure_fails():
    with pytest.raises(ValueError, match="model_ones"):
        model_agreement.runner_figures((CASES / "agreement_runner_no_ones.txt").read_text())


def test_density_error_is_the_largest_difference():
    transistors = {"minus_0p45": 0.2734375, "plus_0p05": 0.5234375, "plus_0p35": 0.67578125}
    model = {"minus_0p45": 0.27734375, "plus_0p05": 0.5234375, "plus_0p35": 0.6640625}
    assert model_agreement.density_error(transistors, model) == pytest.approx(0.01171875)


@pytest.mark.parametrize("density", [None, float("nan")])
def test_missing_density_fails(density):
    transistors = {"minus_0p45": 0.2734375, "plus_0p05": 0.5234375, "plus_0p35": 0.67578125}
    model = dict(transistors)
    if density is None:
        del model["plus_0p05"]
    else:
        model["plus_0p05"] = density
    with pytest.raises(ValueError, match="model density at plus_0p05"):
        model_agreement.density_error(transistors, model)


def signoff_environment(monkeypatch, folder):
    """The variables that signoff gives a command bench, pointing into a test folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))


def test_no_density_error_without_the_model(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    densities = {"minus_0p45": 0.2734375, "plus_0p05": 0.5234375, "plus_0p35": 0.67578125}
    seconds = dict.fromkeys(densities, 1.0)
    monkeypatch.setattr(model_agreement, "transistor_densities",
                        lambda *folders: (densities, dict.fromkeys(densities, 0), seconds))
    code = model_agreement.main(["model_agreement.py", "--params", str(tmp_path / "absent.params")])
    assert code == 1
    assert "density_error" not in capsys.readouterr().out


def test_ideal_model_densities(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    names = tuple(model_agreement.INPUTS)
    densities, seconds = model_agreement.model_densities(tmp_path, CASES / "ideal.params", names)
    for name, fraction in model_agreement.INPUTS.items():
        assert abs(densities[name] - (1 + fraction) / 2) < 2 / 256
    assert all(np.isfinite(list(seconds.values())))


def test_no_density_error_without_the_characterisation(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    densities = {"minus_0p45": 0.2734375, "plus_0p05": 0.5234375, "plus_0p35": 0.67578125}
    monkeypatch.setattr(model_agreement, "transistor_densities",
                        lambda *folders: (densities, dict.fromkeys(densities, 0), dict.fromkeys(densities, 1.0)))
    monkeypatch.setitem(sys.modules, "characterise", None)
    assert model_agreement.main(["model_agreement.py"]) == 1
    captured = capsys.readouterr()
    assert "density_error" not in captured.out
    assert "characterisation cannot be loaded" in captured.err


# Transistor runs

SCHEMATIC = ".subckt integrator1 a b\nxrefpn vdd vss vrefp topn dn boot_switch\n.ends\n"
EXTRACTED = "* integrator1, extracted by Magic\n.subckt integrator1 a b\nc1 xrefpn_top 0 1f\n.ends\n"


def test_runs_go_one_after_another_in_the_given_order(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    order = []

    def run(folder, name, header, path, fixture):
        order.append(name)
        return 0, folder / f"{name}.log", 1.0

    monkeypatch.setattr(model_agreement, "run_transistors", run)
    results = model_agreement.run_decks(tmp_path, "h", netlist, ("plus_0p35", "minus_0p45"))
    assert order == ["plus_0p35", "minus_0p45"]
    assert set(results) == {"plus_0p35", "minus_0p45"}


def test_a_failed_run_is_reported_by_its_input(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    monkeypatch.setattr(model_agreement, "run_transistors",
                        lambda folder, name, *rest: (3 if name == "plus_0p05" else 0, folder / f"{name}.log", 1.0))
    with pytest.raises(ValueError, match=r"\+0\.05 of full scale: ngspice exited with 3"):
        model_agreement.transistor_densities(tmp_path, "h", netlist)


def test_fixture_names_the_start_values_as_the_netlist_does(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    text = model_agreement.write_fixture(tmp_path, netlist).read_text()
    assert "v(xdut.xint1.xrefpn.top)" in text and "xrefpn_top" not in text
    netlist.write_text(EXTRACTED)
    text = model_agreement.write_fixture(tmp_path, netlist).read_text()
    assert "v(xdut.xint1.xrefpn_top)" in text and "v(xdut.xint1.xcmfb_xoutp_top)" in text
    assert "v(xdut.xint1.xrefpn.top)" not in text and "v(xdut.xint2.xrefpn.top)" in text
    netlist.write_text(".subckt integrator2 a b\n.ends\n")
    with pytest.raises(ValueError, match="no integrator1"):
        model_agreement.write_fixture(tmp_path, netlist)


def test_one_input_alone(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    asked = []

    def transistors(folder, header, netlist, names):
        asked.append(names)
        return {"plus_0p35": 0.67578125}, {"plus_0p35": 0}, {"plus_0p35": 1.0}

    monkeypatch.setattr(model_agreement, "transistor_densities", transistors)
    monkeypatch.setattr(model_agreement, "model_densities",
                        lambda folder, parameters, names: ({"plus_0p35": 0.6640625}, {"plus_0p35": 0.5}))
    code = model_agreement.main(["model_agreement.py", "--params", str(CASES / "ideal.params"), "--input", "plus_0p35"])
    out = capsys.readouterr().out
    assert code == 0 and asked == [("plus_0p35",)]
    assert "density_error = 0.01171875" in out and "minus_0p45" not in out


def test_agreement_decks_integrate_by_gear_in_the_regression_only():
    deck = model_agreement.DECK
    assert "if $?whole_circuit_options\n  option $whole_circuit_options\nelse\n" in deck
    branch = deck.split("else\n", 1)[1].split("end\n", 1)[0]
    assert "  option method=gear\n" in branch


def test_characterisation_cost_is_printed_by_the_bench(tmp_path, monkeypatch, capsys):
    import characterise
    result = characterise.Characterisation("tt")
    result.seconds = {"injection": 380.0, "characterisation": 460.0}
    result.iterations = {"injection": (429638, 430078), "switch": (0, 26403)}
    result.notes = ["injection curve: a test run"]
    monkeypatch.setattr(characterise, "parameter_file", lambda folder, deadline: (tmp_path / "model_tt.params", result))
    assert model_agreement.corner_parameters(tmp_path, None, deadline=1.0) == tmp_path / "model_tt.params"
    printed = capsys.readouterr().out
    assert "injection curve: a test run" in printed
    assert "injection_transient_iterations = 429638" in printed
    assert "characterisation_iterations = 456481" in printed
    assert "characterisation_seconds = 460.0" in printed
    with pytest.raises(ValueError, match="--minutes"):
        model_agreement.corner_parameters(tmp_path, None)


# The density deck as the agreement's input at +0.25

def test_density_deck_takes_the_bench_netlist_and_the_logic(tmp_path, monkeypatch):
    logic = tmp_path / "logic.vvp"
    logic.write_text("#! vvp\n")
    monkeypatch.setattr(model_agreement, "LOGIC", logic)
    folder = tmp_path / "density"
    deck = model_agreement.write_density_deck(folder, "/h/header.spice", "/h/cells.spice", tmp_path / "fixture.spice")
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("Modulator at +0.25 of full scale")
    assert lines[1:3] == ['.include "/h/header.spice"', '.include "/h/cells.spice"']
    assert f'.include "{tmp_path / "fixture.spice"}"' in lines
    assert "input_diff=0.15" in deck.read_text()
    run = (folder / "density_run.spice").read_text()
    assert f'.include "{folder / "counter_fixture.spice"}"' in run and "power_mw" in run
    counter = (folder / "counter_fixture.spice").read_text()
    assert 'sim_args=["./logic.vvp"]' in counter and "$ROOT" not in counter
    assert f'.include "{model_agreement.COUNTER_CLOCK}"' in counter
    assert (folder / "logic.vvp").resolve() == logic.resolve()

    # ngspice runs in the folder, so every project file must be named by its whole path
    for written in (deck, folder / "density_run.spice", folder / "counter_fixture.spice"):
        for line in written.read_text().splitlines():
            if line.lower().startswith(".include"):
                name = line.split(None, 1)[1].strip('"')
                assert name.startswith("/")
                assert name.startswith("/h/") or name == str(tmp_path / "fixture.spice") or Path(name).is_file()


def test_density_deck_with_a_relative_include_left_fails(tmp_path, monkeypatch):
    logic = tmp_path / "logic.vvp"
    logic.write_text("#! vvp\n")
    monkeypatch.setattr(model_agreement, "LOGIC", logic)
    fixture = tmp_path / "counter_fixture.spice"
    fixture.write_text(model_agreement.COUNTER_FIXTURE.read_text() + ".include benches/more_sources.spice\n")
    monkeypatch.setattr(model_agreement, "COUNTER_FIXTURE", fixture)
    with pytest.raises(ValueError, match="relative include benches/more_sources.spice"):
        model_agreement.write_density_deck(tmp_path / "d", "/h/header.spice", "/h/cells.spice", tmp_path / "f")


def test_density_deck_at_another_input_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(model_agreement, "LOGIC", tmp_path / "logic.vvp")
    (tmp_path / "logic.vvp").write_text("")
    with pytest.raises(ValueError, match="input_diff to 0.21"):
        model_agreement.write_density_deck(tmp_path / "d", "h", "n", "f", fraction=0.35)


def test_density_deck_without_the_logic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_agreement, "LOGIC", tmp_path / "absent.vvp")
    with pytest.raises(ValueError, match="make rtl"):
        model_agreement.write_density_deck(tmp_path / "d", "h", "n", "f")


def test_density_figures_need_the_power_line(tmp_path):
    (tmp_path / "density.log").write_text("Transient iterations = 10\n")
    with pytest.raises(ValueError, match="power_mw 0 times"):
        model_agreement.density_figures(tmp_path)


def test_density_figures_of_an_aborted_run_fail(tmp_path):
    (tmp_path / "density.log").write_text("Error: simulation(s) aborted\npower_mw = 6.1e-01\n")
    with pytest.raises(ValueError, match="aborted"):
        model_agreement.density_figures(tmp_path)
