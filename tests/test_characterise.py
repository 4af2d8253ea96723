"""Tests of the characterisation's parsing and reductions, on logs and synthetic waveforms with known answers."""
import math
import re
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import characterise as c  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SWITCH_NAMES = ["on_gate_f", "overlap_f", "hold_f", "unit_f"]


# Simulator output

def test_printed_values_are_read():
    values = c.read_printed((CASES / "characterise_printed.log").read_text(), SWITCH_NAMES, "switch.sp")
    assert values["on_gate_f"] == pytest.approx(4.7223687016e-14)
    assert values["unit_f"] == pytest.approx(2.499848e-13)


def test_missing_measure_fails():
    with pytest.raises(c.CharacterisationError, match="unit_f"):
        c.read_printed((CASES / "characterise_missing.log").read_text(), SWITCH_NAMES, "switch.sp")


def test_unparsed_value_fails():
    with pytest.raises(c.CharacterisationError, match="not a number"):
        c.read_printed((CASES / "characterise_unparsed.log").read_text(), SWITCH_NAMES, "switch.sp")


def test_value_printed_twice_fails():
    text = (CASES / "characterise_printed.log").read_text() + "unit_f = 2.5e-13\n"
    with pytest.raises(c.CharacterisationError, match="twice"):
        c.read_printed(text, SWITCH_NAMES, "switch.sp")


def test_aborted_run_fails():
    with pytest.raises(c.CharacterisationError, match="Timestep too small"):
        c.check_log((CASES / "characterise_crash.log").read_text(), "sampling.sp")


def test_fallback_in_measured_run_fails():
    with pytest.raises(c.CharacterisationError, match="fallback"):
        c.check_log((CASES / "characterise_fallback.log").read_text(), "sampling.sp")


def test_fallback_in_seeding_run_passes():
    c.check_log((CASES / "characterise_seed_fallback.log").read_text(), "sampling.sp")


def test_crashed_simulator_fails(tmp_path):
    with pytest.raises(c.CharacterisationError, match="exited with 134"):
        c.run_deck(tmp_path, "crash", "crash test\n.end\n", time.monotonic() + 60,
                   simulator=str(CASES / "crashing_simulator.sh"))


def test_deck_stops_at_the_deadline(tmp_path):
    with pytest.raises(c.CharacterisationError, match="did not finish within the 1 s left"):
        c.run_deck(tmp_path, "slow", "slow test\n.end\n", time.monotonic() + 1,
                   simulator=str(CASES / "slow_simulator.sh"))


def test_deck_after_the_deadline_does_not_start(tmp_path):
    with pytest.raises(c.CharacterisationError, match="used up"):
        c.run_deck(tmp_path, "late", "late test\n.end\n", time.monotonic() - 1,
                   simulator=str(CASES / "crashing_simulator.sh"))
    assert not (tmp_path / "late.sp").exists()


def test_iterations_summed_over_the_reports():
    log = ("Total iterations = 337\nTransient iterations = 117\nTransient iterations for the last time point = 0\n"
           "Total iterations = 30680\nTransient iterations = 30460\nTransient iterations for the last time point = 2\n")
    assert c.iterations(log, "sampling.sp") == (30577, 31017)


def test_deck_without_iterations_fails():
    with pytest.raises(c.CharacterisationError, match="no iterations"):
        c.iterations("Transient iterations for the last time point = 0\n", "switch.sp")


def test_spice_init_written_once(tmp_path):
    c.write_spice_init(tmp_path)
    first = (tmp_path / ".spiceinit").stat().st_ino
    c.write_spice_init(tmp_path)
    assert (tmp_path / ".spiceinit").stat().st_ino == first
    assert (tmp_path / ".spiceinit").read_text() == c.SPICE_INIT
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]


def test_spice_init_replaces_a_stale_file(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=4\n")
    c.write_spice_init(tmp_path)
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_garbled_table_fails():
    with pytest.raises(c.CharacterisationError, match="unreadable"):
        c.read_table(CASES / "characterise_garbled_sweep.txt", ["outp", "outn", "gate", "sump"], 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(c.CharacterisationError, match="no data file"):
        c.read_table(tmp_path / "absent.txt", ["outp"])


def test_switch_geometry_from_its_own_subcircuit():
    text = (CASES / "characterise_netlist.spice").read_text()
    geometry = c.device_line(text, "integrator1", "xs1p")
    assert geometry["model"] == "sky130_fd_pr__nfet_01v8_lvt"
    assert (geometry["w"], geometry["l"], geometry["nf"], geometry["ps"]) == ("32", "0.15", "4", "49.74")
    with pytest.raises(c.CharacterisationError, match="no xs1q"):
        c.device_line(text, "integrator1", "xs1q")


def test_switch_geometry_from_extracted_fingers():
    # four 8 um fingers, the inp side of each taken as it was extracted, in either orientation
    text = (CASES / "characterise_extracted.spice").read_text()
    geometry = c.s1_geometry(text)
    assert geometry["model"] == "sky130_fd_pr__nfet_01v8_lvt"
    assert (geometry["w"], geometry["l"], geometry["nf"]) == ("32", "0.2", "4")
    assert (geometry["ad"], geometry["pd"], geometry["as"], geometry["ps"]) == ("4.64", "33.16", "6.96", "49.74")


def test_schematic_switch_is_taken_from_its_line():
    text = (CASES / "characterise_netlist.spice").read_text()
    assert c.s1_geometry(text)["l"] == "0.15"


def test_fingers_of_unequal_length_fail():
    text = (CASES / "characterise_extracted.spice").read_text()
    with pytest.raises(c.CharacterisationError, match="differ in length"):
        c.switch_fingers(text, "integrator1_mixed", "gatep", "inp", "topp")
    with pytest.raises(c.CharacterisationError, match="no device from inp to topn"):
        c.switch_fingers(text, "integrator1", "gatep", "inp", "topn")


def test_inner_nodes_named_as_the_netlist_has_them():
    extracted = (CASES / "characterise_extracted.spice").read_text()
    schematic = (CASES / "characterise_netlist.spice").read_text()
    assert c.inner_node(extracted, "integrator1", "xcmfb.xoutp.top") == "xcmfb_xoutp_top"
    assert c.inner_node(schematic, "integrator1", "xcmfb.xoutp.top") == "xcmfb.xoutp.top"
    deck = c.assemble(c.deck_file("characterise_sampling.sp"), "header.spice", "cells.spice", extracted)
    assert "v(xdut.xcmfb_xoutp_top)" in deck and "v(xdut.xcmfb.xoutp.top)" not in deck
    deck = c.assemble(c.INJECTION_DECK.read_text(), "header.spice", "cells.spice", extracted)
    assert "v(xdut.xcmfb_xoutp_top)" in deck and "v(xdut.xcmfb.xoutp.top)" not in deck
    deck = c.assemble(c.deck_file("characterise_sampling.sp"), "header.spice", "cells.spice", schematic)
    assert "v(xdut.xcmfb.xoutp.top)" in deck


def test_capacitor_units_counted_from_the_netlist():
    text = (CASES / "characterise_netlist.spice").read_text()
    assert c.capacitor_units(text, "integrator2", "topsp", "botsp") == 2
    assert c.capacitor_units(text, "integrator2", "topsn", "botsn") == 2
    assert c.capacitor_units(text, "integrator2", "topdn", "botdn") == 1
    assert c.capacitor_units(text, "integrator2", "outp", "sump") == 4


def test_capacitor_that_is_not_the_unit_fails():
    text = (CASES / "characterise_netlist.spice").read_text()
    with pytest.raises(c.CharacterisationError, match="not the 11.03 um unit"):
        c.capacitor_units(text, "integrator2_wide", "topsp", "botsp")
    with pytest.raises(c.CharacterisationError, match="no MIM unit"):
        c.capacitor_units(text, "integrator2", "topsp", "outp")


def test_first_definition_names_its_source():
    text = (CASES / "characterise_netlist.spice").read_text()
    assert c.first_definition_note(text, "ota1") == "ota1, extracted by Magic"


# S1 fit

def synthetic_switch(threshold=0.64, body=0.17, phi=0.59, beta=0.056, degradation=0.3):
    """Linear-region conductance above V_TE with mobility degradation, written as the sweep's columns."""
    rows = []
    for source in np.arange(0, c.SOURCE_TOP + 1e-9, c.SOURCE_STEP):
        turn_off = threshold + body * (math.sqrt(phi + source) - math.sqrt(phi)) + c.DRAIN_OFFSET / 2
        for gate in np.arange(0, c.GATE_TOP + 1e-9, c.GATE_STEP):
            overdrive = max(gate - turn_off, 0.0)
            conductance = beta * overdrive / (1 + degradation * overdrive)
            rows.append((source, gate, -conductance * c.DRAIN_OFFSET))
    rows = np.array(rows)
    return {"source": rows[:, 0], "gate": rows[:, 1], "current": rows[:, 2]}


def test_switch_fit_known_device():
    fit = c.switch_fit(synthetic_switch())
    assert fit["threshold"] == pytest.approx(0.64, abs=2e-3)
    assert fit["body_factor"] == pytest.approx(0.17, rel=0.03)
    assert fit["surface_potential"] == pytest.approx(0.59, abs=0.03)
    assert fit["beta"] == pytest.approx(0.056, rel=0.01)


def test_switch_fit_follows_the_body_factor():
    low = c.switch_fit(synthetic_switch(body=0.1))
    high = c.switch_fit(synthetic_switch(body=0.2))
    assert high["body_factor"] == pytest.approx(2 * low["body_factor"], rel=0.05)


def test_switch_fit_without_channel_fails():
    sweep = synthetic_switch(beta=0.0)
    with pytest.raises(c.CharacterisationError, match="steepest"):
        c.switch_fit(sweep)


# OTA sweep

def synthetic_ota(gain=5000.0, positive=1.0, negative=1.0, common=0.9):
    """Output against input of a tanh stage whose two sides limit at their own levels."""
    inputs = np.linspace(-6 * max(positive, negative) / gain, 6 * max(positive, negative) / gain, 1201)
    limit = np.where(inputs >= 0, positive, negative)
    output = limit * np.tanh(gain * inputs / limit)
    return {"outp": common + output / 2, "outn": common - output / 2, "gate": 0.2 + inputs, "sump": np.full_like(inputs, 0.2)}


def test_ota_gain_and_swing_known_stage():
    figures = c.ota_swing(synthetic_ota())
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(5000), abs=0.05)
    # sech^2 falls to 0.1 where tanh is 0.949
    assert figures["half_swing"] == pytest.approx(0.4743, rel=0.01)


@pytest.mark.parametrize("positive, negative", [(0.8, 1.2), (1.2, 0.8)])
def test_ota_swing_takes_the_narrower_side(positive, negative):
    figures = c.ota_swing(synthetic_ota(positive=positive, negative=negative))
    assert figures["half_swing"] == pytest.approx(0.4743 * 0.8, rel=0.01)


def test_ota_swing_must_end_inside_the_sweep():
    sweep = synthetic_ota()
    inside = np.abs(sweep["outp"] - sweep["outn"]) < 0.5
    with pytest.raises(c.CharacterisationError, match="swing is not found"):
        c.ota_swing({name: values[inside] for name, values in sweep.items()})


def test_flicker_coefficient_known_split():
    white, coefficient = 1.7e-16, 6.1e-12
    band = white * (10e3 - 1) + coefficient * math.log(10e3)
    assert c.flicker_coefficient(white, band) == pytest.approx(coefficient, rel=1e-9)
    with pytest.raises(c.CharacterisationError):
        c.flicker_coefficient(white, 0.5 * white * 10e3)


# Settling

def step_trajectory(time, step, slew, tau):
    """The model's slew-then-settle output for a step starting at time 0."""
    slewing = max(step / slew - tau, 0.0)
    moved = np.where(time < slewing, slew * time, step - min(slew * tau, step) * np.exp(-(time - slewing) / tau))
    return np.where(time < 0, 0.0, moved)


@pytest.mark.parametrize("slew", [10e6, 20e6, 40e6])
def test_slew_inverts_the_model_step(slew):
    tau, step = 4e-9, 0.3
    low, high = (c.progress_time(p, step, slew, tau) for p in c.SLEW_PROGRESS)
    found, limited = c.slew_for(high - low, step, tau)
    assert limited
    assert found == pytest.approx(slew, rel=1e-6)


def test_linear_step_gives_the_least_settling_rate():
    tau, step = 4e-9, 0.3
    found, limited = c.slew_for(tau * math.log(0.7 / 0.3), step, tau)
    assert not limited
    assert found == pytest.approx(step / tau)


def synthetic_sampling(vdd=1.8, tau=4e-9, slew=20e6, fall_rate=70e6, ph2_delay=75e-9):
    """Waveforms of the sampling run: phases, linear S1 gate falls, and output steps of the model's shape."""
    time = np.arange(0, c.FIRST_EDGE + len(c.SAMPLING_INPUTS) * c.PERIOD + 5e-9, 0.1e-9)
    waves = {name: np.zeros_like(time) for name in c.SAMPLING_COLUMNS}
    waves["x"] = time
    waves["vocm"][:] = 0.9
    waves["ph2"][time < c.FIRST_EDGE + 1e-9] = vdd
    output = np.zeros_like(time)
    level = 0.0
    waves["inpsrc"][:] = waves["innsrc"][:] = 0.45
    for k, x in enumerate(c.SAMPLING_INPUTS):
        edge = c.FIRST_EDGE + k * c.PERIOD
        after = time >= edge + 1e-9
        waves["inpsrc"][after] = 0.45 + x / 2
        waves["innsrc"][after] = 0.45 - x / 2
        rise, fall = edge + ph2_delay, edge + c.PERIOD + 1e-9
        waves["ph2"][(time >= rise) & (time < fall)] = vdd
        gate_start = edge + 30e-9
        for gate in ("gatep", "gaten"):
            on = (time >= edge + 5e-9) & (time < gate_start)
            falling = (time >= gate_start) & (time < rise)
            waves[gate][on] = vdd
            waves[gate][falling] = np.maximum(vdd - fall_rate * (time[falling] - gate_start), 0.0)
        step = 0.25 * (x - (c.REFERENCE if k % 2 == 0 else -c.REFERENCE))
        window = time >= rise
        output[window] = level + np.sign(step) * step_trajectory(time[window] - rise, abs(step), 2 * slew, tau)
        level += step
    waves["outp"] = 0.9 + output / 2
    waves["outn"] = 0.9 - output / 2
    return waves


def test_sampling_figures_known_run():
    figures = c.sampling_figures(synthetic_sampling(), 1.8)
    assert figures["ph2_length"] == pytest.approx(c.PERIOD + 1e-9 - 75e-9, abs=0.2e-9)
    assert figures["fall_rate"] == pytest.approx(70e6, rel=1e-3)
    assert figures["tau"] == pytest.approx(4e-9, rel=0.02)
    assert figures["slew_differential"] / 2 == pytest.approx(20e6, rel=0.03)
    assert figures["slew_limited"]
    assert figures["vocm"] == pytest.approx(0.9)


def test_sampling_figures_follow_a_halved_fall_rate():
    figures = c.sampling_figures(synthetic_sampling(fall_rate=35e6), 1.8)
    assert figures["fall_rate"] == pytest.approx(35e6, rel=1e-3)


def test_sampling_without_a_ph2_fails():
    waves = synthetic_sampling()
    waves["ph2"][waves["x"] > c.FIRST_EDGE + 3.5 * c.PERIOD] = 0.0
    with pytest.raises(c.CharacterisationError, match="ph2 windows"):
        c.sampling_figures(waves, 1.8)


# Comparator

def synthetic_comparator(offset, hysteresis, vdd=1.8, resolution=10e-6, chatter=False):
    """Strobes and decisions of a comparator whose threshold moves by the hysteresis toward the last decision."""
    strobes = 2 * round(2 * c.RAMP_SPAN / resolution) + 8
    inputs = np.concatenate([np.linspace(-c.RAMP_SPAN, c.RAMP_SPAN, strobes // 2),
                             np.linspace(c.RAMP_SPAN, -c.RAMP_SPAN, strobes // 2)])
    time, strobe, q, positive, negative = [], [], [], [], []
    last = False
    for k, x in enumerate(inputs):
        threshold = offset + (-hysteresis if last else hysteresis) / 2
        decision = x > threshold
        if chatter and k == strobes // 4 + 3:
            decision = not decision
        last = decision
        start = k * c.PERIOD
        for t, s in ((start, 0.0), (start + 1e-9, vdd), (start + 60e-9, vdd), (start + 61e-9, 0.0)):
            time.append(t)
            strobe.append(s)
            q.append(vdd if (decision if t > start + 2e-9 else q[-1] > vdd / 2 if q else False) else 0.0)
            positive.append(0.9 + x / 2)
            negative.append(0.9 - x / 2)
    return {"x": np.array(time), "strobe": np.array(strobe), "q": np.array(q), "inpsrc": np.array(positive),
            "innsrc": np.array(negative)}


@pytest.mark.parametrize("offset, hysteresis", [(200e-6, 100e-6), (-300e-6, 40e-6), (0.0, 60e-6)])
def test_comparator_offset_and_hysteresis(offset, hysteresis):
    figures = c.comparator_figures(synthetic_comparator(offset, hysteresis), 1.8)
    assert figures["offset"] == pytest.approx(offset, abs=10e-6)
    assert figures["hysteresis"] == pytest.approx(hysteresis, abs=12e-6)


def test_comparator_chatter_fails():
    with pytest.raises(c.CharacterisationError, match="changes"):
        c.comparator_figures(synthetic_comparator(0.0, 0.0, chatter=True), 1.8)


def test_comparator_that_favours_the_other_decision_fails():
    # A threshold that moves away from the last decision toggles within the band, so no single change is seen.
    with pytest.raises(c.CharacterisationError, match="changes"):
        c.comparator_figures(synthetic_comparator(0.0, -60e-6), 1.8)


# Injection, the model's erf form

def test_switch_error_of_a_switch_that_never_conducts():
    parameters = {"s1_threshold": 0.7, "s1_body_factor": 0.0, "s1_surface_potential": 0.6, "s1_beta": 0.05,
                  "s1_fall_rate": 70e6, "cs1": 1e-12, "s1_gate_high": 1.0, "s1_gate_low": 0.0,
                  "s1_gate_capacitance": 50e-15, "s1_overlap_capacitance": 8e-15, "input_common_mode": 0.45}
    # with 0.5 V on the source the gate never reaches the turn-off level, so only the overlap is left
    assert c.switch_error(0.5, parameters) == pytest.approx(-8e-3 * 1.2)


def test_injection_deviation_of_a_linear_error_is_zero():
    parameters = {"s1_threshold": 0.7, "s1_body_factor": 0.0, "s1_surface_potential": 0.6, "s1_beta": 10.0,
                  "s1_fall_rate": 1e6, "cs1": 1e-12, "s1_gate_high": 1.8, "s1_gate_low": 0.0,
                  "s1_gate_capacitance": 50e-15, "s1_overlap_capacitance": 8e-15, "input_common_mode": 0.45}
    assert c.injection_deviation(parameters) < 1e-12
    parameters["s1_body_factor"] = 0.2
    assert c.injection_deviation(parameters) > 1e-6


# Deck files

def subcircuit_count(text, name):
    return sum(1 for line in text.splitlines() if line.split()[:2] == [".subckt", name])


def test_deck_begins_with_its_title_then_the_corner():
    deck = c.assemble("A title\nr1 a 0 1\n.end\n", "/h/header.spice", "/n/cells.spice", "", {"s1_w": "32"})
    assert deck.splitlines()[:4] == ["A title", '.include "/h/header.spice"', '.include "/n/cells.spice"',
                                     ".param s1_w=32"]
    with pytest.raises(c.CharacterisationError, match="title"):
        c.assemble("* no title\n.end\n", "h", "n", "")
    deck = c.assemble('A title\n.model m d_cosim sim_args=["$ROOT/build/a.vvp"]\n', "h", "n", "")
    assert f'["{c.ROOT}/build/a.vvp"]' in deck


def test_cells_in_the_netlist_are_not_defined_again():
    # the injection deck includes bias, clockgen and dac from spice/
    netlist = "* bias\n.subckt bias a b\n.ends\n.subckt vocm_regulator a b\n.ends\n.subckt dac a b\n.ends\n"
    deck = c.assemble(c.INJECTION_DECK.read_text(), "h", "n", netlist)
    assert subcircuit_count(deck, "bias") == 0 and subcircuit_count(deck, "vocm_regulator") == 0
    assert subcircuit_count(deck, "dac") == 0
    assert subcircuit_count(deck, "clockgen") == 1
    assert not re.search(r"(?im)^\.include\s+spice/", deck)


def test_inlined_files_bring_their_own_includes_once(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner a\n.ends\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\n.subckt outer a\nxi a inner\n.ends\n")
    (tmp_path / "other.spice").write_text(".include inner.spice\n.subckt other a\n.ends\n")
    lines = c.inlined(tmp_path / "outer.spice", set()) + c.inlined(tmp_path / "other.spice", {"inner", "outer"})
    text = "\n".join(lines)
    assert [subcircuit_count(text, name) for name in ("inner", "outer", "other")] == [1, 1, 1]
    with pytest.raises(c.CharacterisationError, match="no file"):
        c.inlined(tmp_path / "absent.spice", set())


def test_injection_deck_prints_its_iterations_after_every_run():
    deck = c.with_iterations(c.assemble(c.INJECTION_DECK.read_text(), "h", "n", ""))
    control = deck[deck.index(".control"):deck.index(".endc") + 5].splitlines()
    ends = [k for k, line in enumerate(control) if line.split()[:1] in (["reset"], [".endc"])]
    runs = [k for k, line in enumerate(control) if line.split()[:1] == ["tran"]]
    assert ends and runs
    for run in runs:
        end = min(k for k in ends if k > run)
        assert "rusage all" in control[run + 1:end]


def test_a_deck_without_rusage_gets_one_before_each_reset_and_at_the_end():
    bare = "t\n.control\ntran 1n 10n\nreset\ntran 1n 20n\n.endc\n"
    control = c.with_iterations(bare).splitlines()
    assert control.count("rusage all") == 2
    assert control[control.index("reset") - 1] == "rusage all"
    assert control[control.index(".endc") - 1] == "rusage all"
    own = "t\n.control\ntran 1n 10n\nrusage all\n.endc\n"
    assert c.with_iterations(own) == own


def test_every_block_deck_prints_its_iterations():
    for name in ("switch", "ota1", "ota2", "sampling", "comparator"):
        text = c.deck_file(f"characterise_{name}.sp")
        lines = [line.strip() for line in text.splitlines()]
        analyses = [k for k, line in enumerate(lines) if line.split()[:1] == ["tran"]]
        assert all(lines[k + 1] == "rusage all" for k in analyses), name
        assert "rusage all" in lines, name


def test_sampling_deck_steps_the_script_inputs():
    text = c.deck_file("characterise_sampling.sp")
    for source, sign in (("vinputp", 1), ("vinputn", -1)):
        deck = c.pwl_knots(text, source)
        assert len(deck) == len(c.sampling_knots(sign))
        assert np.allclose(deck, c.sampling_knots(sign), atol=1e-13)


def test_comparator_deck_ramps_as_the_script_reads_it():
    text = c.deck_file("characterise_comparator.sp")
    for source, sign in (("vinputp", 1), ("vinputn", -1)):
        assert np.allclose(c.pwl_knots(text, source), c.comparator_knots(sign), atol=1e-12)
    assert f"{c.STROBE_HIGH * 1e9 - 1:g}n 390.625n" in text


def test_sweeps_of_the_deck_files_are_the_script_steps():
    switch = c.deck_file("characterise_switch.sp")
    assert f"dc vgate 0 {c.GATE_TOP:g} {c.GATE_STEP:g} vsource 0 {c.SOURCE_TOP:g} {c.SOURCE_STEP:g}" in switch
    assert f"vdrain d s {c.DRAIN_OFFSET:g}" in switch
    for ota in ("ota1", "ota2"):
        assert f"dc vtarget {-c.TARGET_SPAN:g} {c.TARGET_SPAN:g} {c.TARGET_STEP:g}" in c.deck_file(f"characterise_{ota}.sp")
    assert f"dec 10 {c.WHITE_FREQUENCY:g}" in c.deck_file("characterise_ota1.sp")


def test_pwl_with_a_garbled_knot_fails():
    with pytest.raises(c.CharacterisationError, match="not a number"):
        c.pwl_knots("t\nvinputp a 0 pwl(0 0.45 5x0n 0.3)\n", "vinputp")
    with pytest.raises(c.CharacterisationError, match="no PWL source"):
        c.pwl_knots("t\nvinputp a 0 0.45\n", "vinputp")


def test_switch_deck_takes_the_size_of_the_netlist():
    geometry = c.s1_geometry((CASES / "characterise_netlist.spice").read_text())
    parameters = c.switch_parameters(geometry)
    assert (parameters["s1_w"], parameters["s1_l"], parameters["s1_nf"]) == ("32", "0.15", "4")
    with pytest.raises(c.CharacterisationError, match="written for"):
        c.switch_parameters({**geometry, "model": "sky130_fd_pr__nfet_01v8"})
    with pytest.raises(c.CharacterisationError, match="no ad"):
        c.switch_parameters({key: value for key, value in geometry.items() if key != "ad"})


# Injection curve from the run

def test_curve_removes_the_line_and_keeps_the_bow():
    inputs = np.array([0.4, -0.6, 0.2, 0.6, -0.4, -0.2])
    sampled = 0.99 * inputs + 1e-4 + 2e-5 * inputs**2
    points, averaged = c.curve_points(inputs, sampled)
    x = np.sort(inputs)
    bow = 2e-5 * x**2
    assert [p[0] for p in points] == pytest.approx(list(x))
    assert [p[1] for p in points] == pytest.approx(list(bow - np.polyval(np.polyfit(x, bow, 1), x)), abs=1e-12)
    assert averaged == []


@pytest.mark.parametrize("early, late", [(+10e-6, -20e-6), (-20e-6, +10e-6)])
def test_both_zero_points_are_averaged(early, late):
    # zero approached from each sign, with unequal errors in both orders
    inputs = np.array([0.0, 0.3, -0.3, 0.0, 0.6, -0.6])
    sampled = inputs.copy()
    sampled[0] += early
    sampled[3] += late
    points, averaged = c.curve_points(inputs, sampled)
    assert [p[0] for p in points] == pytest.approx([-0.6, -0.3, 0.0, 0.3, 0.6])
    # The line through the points keeps slope 1 and rises by (early + late) / 6, so the zero
    # points average (early + late) / 3 off it and every other point -(early + late) / 6.
    assert points[2][1] == pytest.approx(-10e-6 / 3, abs=1e-12)
    assert [p[1] for k, p in enumerate(points) if k != 2] == pytest.approx([10e-6 / 6] * 4, abs=1e-12)
    assert averaged == [0.0]


def test_curve_of_one_input_or_garbled_points_fails():
    with pytest.raises(c.CharacterisationError, match="two or more"):
        c.curve_points([0.2, 0.2, 0.2], [0.1, 0.2, 0.3])
    with pytest.raises(c.CharacterisationError, match="finite"):
        c.curve_points([0.0, 0.2, 0.4], [0.0, float("nan"), 0.4])


def test_missing_or_garbled_injection_waves_fail(tmp_path):
    with pytest.raises(c.CharacterisationError, match="no waveform file"):
        c.injection_curve(tmp_path / "injection.txt", 1.8)
    (tmp_path / "injection.txt").write_text("0 0.1 x\n")
    with pytest.raises(c.CharacterisationError, match="injection.sp"):
        c.injection_curve(tmp_path / "injection.txt", 1.8)


# Offset decks

def offset_waves(folder, plain, residual, alternating):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_offset import chopped, zero_input  # noqa: E402
    zero_input(folder / "offset.txt", lambda x: plain + 0.98 * x)
    chopped(folder / "offset_chop.txt", residual, alternating)


@pytest.mark.parametrize("plain, residual, alternating", [(1.2e-3, -30e-6, 0.9e-3), (-0.4e-3, 12e-6, -1.5e-3)])
def test_offset_figures_known_runs(tmp_path, plain, residual, alternating):
    offset_waves(tmp_path, plain, residual, alternating)
    figures = c.offset_figures(tmp_path, 1.8)
    assert figures["offset"] == pytest.approx(plain, abs=1e-8)
    assert figures["residual"] == pytest.approx(residual, abs=1e-8)
    assert figures["alternating"] == pytest.approx(alternating, abs=1e-8)


def test_missing_or_swapped_offset_waves_fail(tmp_path):
    offset_waves(tmp_path, 1e-3, 10e-6, 1e-3)
    (tmp_path / "offset_chop.txt").unlink()
    with pytest.raises(c.CharacterisationError, match="offset_chop.sp: no waveform file"):
        c.offset_figures(tmp_path, 1.8)
    # the plain deck's file in place of the chopped one has one signal too few
    (tmp_path / "offset_chop.txt").write_text((tmp_path / "offset.txt").read_text())
    with pytest.raises(c.CharacterisationError, match="offset_chop.sp"):
        c.offset_figures(tmp_path, 1.8)
    (tmp_path / "offset.txt").unlink()
    with pytest.raises(c.CharacterisationError, match="offset.sp: no waveform file"):
        c.offset_figures(tmp_path, 1.8)


def test_offset_decks_run_in_both_chop_states():
    decks = c.block_decks("h", "n", "", {"model": c.S1_MODEL, **{key: "1" for key in c.S1_SIZE}})
    assert list(decks)[-3:] == ["offset", "offset_chop", "injection"]
    assert re.search(r"(?m)^vchopen chopsrc 0 0$", decks["offset"])
    assert re.search(r"(?m)^vchopen chopsrc 0 \{vdd\}$", decks["offset_chop"])
    for name in ("offset", "offset_chop"):
        control = decks[name][decks[name].index(".control"):].splitlines()
        runs = [k for k, line in enumerate(control) if line.split()[:1] == ["tran"]]
        assert control[runs[-1] + 1] == "rusage all", name
        assert f"wrdata {c.OFFSET_DECKS[name][1]} " in decks[name]
