"""Tests of the characterisation's parsing and reductions, on logs and synthetic waveforms with known answers."""
import math
import sys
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
        c.run_deck(tmp_path, "crash", "crash test\n.end\n", simulator=str(CASES / "crashing_simulator.sh"))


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
    deck = c.sampling_deck("header.spice", "cells.spice", netlist_text=extracted)
    assert "v(xdut.xcmfb_xoutp_top)" in deck and "v(xdut.xcmfb.xoutp.top)" not in deck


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
