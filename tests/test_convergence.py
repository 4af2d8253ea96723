"""Tests of the convergence study's deck, rawfile reader and log figures."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import convergence  # noqa: E402

LOG = """Transient timepoints = 428594
Accepted timepoints = 400000
Transient iterations = 2070000
Transient analysis time = 2520.5
"""


def rawfile(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[0]}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype(np.float64).tobytes())
    return path


def test_rawfile_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-6, 50), np.linspace(0, 1.8, 50), np.full(50, 0.45)])
    waves = convergence.read_raw(rawfile(tmp_path / "w.raw", ["time", "v(xdut.ph2)", "inp"], table))
    assert set(waves) == {"time", "xdut.ph2", "inp"}
    assert waves["xdut.ph2"] == pytest.approx(table[:, 1])


def test_short_or_text_rawfile_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-6, 50), np.zeros(50)])
    with pytest.raises(ValueError, match="values"):
        convergence.read_raw(rawfile(tmp_path / "w.raw", ["time", "bit"], table, points=60))
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(ValueError, match="binary"):
        convergence.read_raw(text)


def test_log_figures_and_a_log_without_them():
    figures = convergence.log_figures(LOG)
    assert figures == {"points": 428594, "iterations": 2070000, "seconds": 2520.5}
    with pytest.raises(ValueError, match="iterations"):
        convergence.log_figures(LOG.replace("Transient iterations", "Transient steps"))


def test_window_has_no_breakpoint_and_is_open_only_inside():
    source = convergence.window_source((20e-9, 140e-9, 200e6))
    assert "pwl" not in source.lower() and "pulse" not in source.lower()
    assert "sin(1256637061" in source
    # the envelope of the burst, evaluated from the source's own expression with ngspice's
    # pwr, which keeps the sign of its base, at a few times since the edge
    envelope = source.split("v = ", 1)[1].split(" * sin(", 1)[0]
    functions = {"exp": np.exp, "abs": abs, "floor": np.floor,
                 "pwr": lambda base, power: np.sign(base) * abs(base) ** power}
    for since, open_ in ((80e-9, True), (30e-9, True), (5e-9, False), (300e-9, False)):
        value = eval(envelope, functions, {"time": convergence.FIRST_EDGE + 3 * convergence.PERIOD + since})
        assert 0 <= value <= 1
        assert (value > 0.5) == open_


def test_study_deck_takes_the_setting_and_the_input(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* run at tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n.include cells.spice\nvdd vdd 0 1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt integrator1 a b\nxrefpn vdd vss vrefp topn dn boot_switch\n.ends\n")
    deck = convergence.write_deck(tmp_path, header, cells, 0.35, convergence.SETTINGS["reference"], 72)
    text = deck.read_text()
    assert "v(xdut.xint1.xrefpn.top)" in text
    assert "input_diff=0.21" in text
    assert "option reltol=1e-4 chgtol=1e-16 bypass=0" in text
    assert ".options bypass=1" not in text
    # 73 periods after the first edge, so the 72nd decision is held to its sample
    assert "tran 0.1n 2.8565625e-05 0 2.5e-10" in text
    # the corner header stops at its supply, and the deck's own includes are inlined
    assert "vdd vdd 0 1.8" not in text and ".include benches/" not in text
    assert (tmp_path / ".spiceinit").read_text().startswith("set ngbehavior=hsa")


def test_study_deck_on_the_drawn_core_names_the_start_values_as_its_netlist(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* run at tt\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* integrator1, extracted by Magic\n.subckt integrator1 a b\nc1 xrefpn_top 0 1f\n.ends\n")
    text = convergence.write_deck(tmp_path, header, cells, 0.35, convergence.SETTINGS["reference"], 72).read_text()
    assert "v(xdut.xint1.xrefpn_top)" in text and "v(xdut.xint1.xcmfb_xoutn_top)" in text
    assert "v(xdut.xint1.xrefpn.top)" not in text
    # the second integrator stays a schematic
    assert "v(xdut.xint2.xcmfb.xoutp.top)" in text


def test_input_taken_from_known_steps():
    # a first-order loop at 0.35 of full scale: step = 0.25 (0.21 - 0.6 sign) - 2e-3 out1, plus 1 mV rms at the input
    generator = np.random.default_rng(3)
    out, rows = 0.0, []
    for _ in range(400):
        sign = 1.0 if out > 0 else -1.0
        noise = 1e-3 * generator.standard_normal()
        step = 0.25 * (0.21 + noise - 0.6 * sign) - 2e-3 * out
        rows.append((sign, out, step))
        out += step
    taken, scatter = convergence.input_taken(np.array(rows))
    assert taken == pytest.approx(0.35, abs=2e-4)
    assert scatter == pytest.approx(1e-3, rel=0.1)
    # the DAC sign the other way round gives a negative DAC term, which must fail
    flipped = np.array(rows) * np.array([-1.0, 1.0, 1.0])
    with pytest.raises(ValueError, match="DAC term"):
        convergence.input_taken(flipped)


def test_table_compares_each_run_with_its_reference_over_the_same_cycles(tmp_path, capsys):
    def result(setting, steps, cycles):
        return {"corner": "tt", "fraction": 0.35, "setting": setting, "cycles": cycles, "counted": len(steps),
                "steps": steps, "bits": "1" * len(steps), "latch_disturbed": 0, "points": 10, "iterations": 20,
                "seconds": 60.0}
    out, reference, longer = 0.0, [], []
    for k in range(64):
        sign = 1.0 if out > 0 else -1.0
        step = 0.25 * ((0.21 if k < 32 else 0.30) - 0.6 * sign)
        (reference if k < 32 else []).append([sign, out, step])
        longer.append([sign, out, step])
        out += step
    paths = []
    for name, item in (("reference", result("reference", reference, 64)), ("other", result("landed", longer, 96))):
        path = tmp_path / f"{name}.json"
        path.write_text(__import__("json").dumps(item))
        paths.append(str(path))
    convergence.table(type("Arguments", (), {"results": paths}))
    lines = capsys.readouterr().out.splitlines()
    # the longer run is judged over the reference's 32 cycles, where both took 0.35 of full scale
    landed = next(line for line in lines if "| landed |" in line)
    assert "| 0.35000 | +0.000 |" in landed


def agreement_deck(folder):
    """An agreement deck as the bench writes it, with its fixture, on a made-up header and netlist."""
    import model_agreement
    folder.mkdir()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist.write_text(".subckt integrator1 a b\nxrefpn vdd vss vrefp topn dn boot_switch\n.ends\n")
    fixture = model_agreement.write_fixture(folder, netlist)
    return model_agreement.write_deck(folder, "plus_0p35", 0.35, header, netlist, fixture)


def test_agreement_deck_runs_again_with_the_setting_and_the_project_on_the_source_path(tmp_path):
    source = agreement_deck(tmp_path / "bench")
    deck = convergence.prepare_deck(source, tmp_path / "again", convergence.SETTINGS["step_1ns_reltol_1e-3_gear"])
    init = (tmp_path / "again" / ".spiceinit").read_text().splitlines()
    assert "set whole_circuit_step=1e-09" in init
    assert "set whole_circuit_options=( reltol=1e-3 chgtol=1e-16 bypass=0 method=gear )" in init
    assert f"setcs sourcepath = ( $sourcepath '{ROOT}' )" in init
    assert "set ngbehavior=hsa" in init
    # the deck is the bench's own, and its fixture names the project's top level by its whole path
    assert deck.read_text() == source.read_text()
    assert (tmp_path / "again" / "fixture.spice").is_file()
    assert f'.include "{ROOT / "spice" / "modulator.spice"}"' in (tmp_path / "bench" / "fixture.spice").read_text()


def test_bench_deck_that_does_not_read_the_setting_fails(tmp_path):
    source = tmp_path / "run.sp"
    source.write_text("Whole circuit\n.control\ntran 2n 113u 0 5n\n.endc\n.end\n")
    with pytest.raises(ValueError, match="does not read"):
        convergence.prepare_deck(source, tmp_path / "again", convergence.SETTINGS["landed"])
    with pytest.raises(ValueError, match="window"):
        convergence.deck_init(convergence.SETTINGS["window_200mhz_reltol_2e-3"])


def test_every_whole_circuit_deck_reads_the_setting():
    for name in ("modulator_dc.sp", "modulator_chop.sp", "test_count.sp"):
        assert convergence.reads_setting("\n".join(convergence.inlined(ROOT / "benches" / name)))


def test_edge_gate_is_open_between_the_rails_only():
    source = convergence.gate_source({"nodes": ["xdut.ph2", "xdut.strobe"], "frequency": 1e9})
    assert "pwl" not in source.lower() and "v(xdut.ph2)" in source and "v(xdut.strobe)" in source
    assert "sin(6283185307" in source
    assert "pwr(abs(v(xdut.ph2)" in source and "pwr(abs(v(xdut.strobe)" in source
    # the gate of one node, as the B source computes it, at shares of vdd
    for share, open_ in ((0.5, True), (0.3, True), (0.75, True), (0.05, False), (0.97, False)):
        gate = np.exp(-((share - 0.5) / 0.35) ** 8)
        assert (gate > 0.5) == open_


def test_reference_check_compares_the_same_early_cycles(monkeypatch, capsys):
    signs = np.array([1.0, -1.0, -1.0, 1.0, -1.0, 1.0, -1.0, -1.0, 1.0, -1.0, 1.0, -1.0])
    levels = np.linspace(-0.1, 0.1, len(signs))
    reference = np.column_stack([signs, levels, 0.25 * (0.21 - 0.6 * signs) - 2e-3 * levels])
    tighter = reference.copy()
    tighter[:, 2] += 0.25 * 0.0006
    runs = {"ref": reference, "half": tighter}
    monkeypatch.setattr(convergence, "early_cycles", lambda folder, first, count: runs[folder])
    arguments = type("Arguments", (), {"reference": "ref", "tighter": "half", "first": 8, "count": 12})
    convergence.check(arguments)
    figures = __import__("json").loads(capsys.readouterr().out)
    # 0.6 mV more at the input is 0.1 % of full scale
    assert figures["input_fs"] == pytest.approx(0.35)
    assert figures["difference_pct_fs"] == pytest.approx(0.1, abs=1e-6)
    assert figures["largest_step_difference_mv"] == pytest.approx(0.6, rel=1e-3)
    runs["half"] = np.column_stack([-signs, levels, tighter[:, 2]])
    with pytest.raises(ValueError, match="different DAC signs"):
        convergence.check(arguments)


def test_density_deck_integrates_by_gear_in_the_regression_only():
    deck = "\n".join(convergence.inlined(ROOT / "benches" / "modulator_dc.sp")) + "\n"
    assert "if $?whole_circuit_options\n  option $whole_circuit_options\nelse\n" in deck
    branch = deck.split("else\n", 1)[1].split("end\n", 1)[0]
    assert "  option method=gear\n" in branch
    assert "method=gear" not in (ROOT / "benches" / "test_count.sp").read_text()
    # the chopped density deck runs the same control section at the density deck's own setting
    chopped = "\n".join(convergence.inlined(ROOT / "benches" / "modulator_chop.sp")) + "\n"
    assert chopped.rsplit(".control\n", 1)[1] == deck.rsplit(".control\n", 1)[1]
    assert "set whole_circuit_step" not in chopped and chopped.count(".control\n") == 1
    assert "vchopen chopsrc 0 {vdd}\n" in chopped and "vchopen chopsrc 0 0\n" in deck
