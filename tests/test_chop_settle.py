"""Tests of the chop settling measure on synthetic waveforms with known settling."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import chop_settle  # noqa: E402

VDD = 1.8
PERIOD = 390.625e-9
STEP = 2e-9
STOP = 160 * PERIOD
ON = 12.45e-6
OFF = 37.45e-6


def square(time, rises, width):
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.maximum(wave, np.clip((time - rise) / 1e-9, 0, 1) * np.clip((rise + width - time) / 1e-9 + 1, 0, 1))
    return VDD * wave


def decay(time, start, amplitude, tau):
    return np.where(time > start, amplitude * np.exp(-np.clip(time - start, 0, None) / tau), 0.0)


def synthetic(path, on=ON, off=OFF, bias_off=(4e-3, 3e-6), cm1_on=(20e-3, 2e-6), cm2_on=(0.0, 1e-6),
              chop_rises=None, lines=None, out1_ramp=0.0, phase=None, cycles=160):
    """Waves whose bias and common modes step at each change of chop_en and then decay exponentially."""
    time = np.arange(0, cycles * PERIOD + STEP / 2, STEP)
    clock = square(time, 50e-9 + PERIOD * np.arange(cycles), 195e-9)
    if chop_rises is None:
        chop = VDD * (np.clip((time - on) / 2e-9, 0, 1) - np.clip((time - off) / 2e-9, 0, 1))
    else:
        chop = square(time, chop_rises, 5e-6)
    chopped = (time > on) & (time < off)
    # chop toggles 1 ns after each clock edge while chop_en is high
    if phase is None:
        edges = 50e-9 + PERIOD * np.arange(cycles)
        toggles = edges[(edges > on) & (edges < off)]
        phase = square(time, toggles[::2] + 1e-9, PERIOD)
    bias = 0.9 + 0.5e-3 * chopped + decay(time, off, *bias_off)
    cm1 = 0.9 + decay(time, on, *cm1_on)
    cm2 = 0.9 - decay(time, on, *cm2_on)
    # a 20 mV alternation every cycle, changing halfway between samples, 3 mV more while
    # chopped and 1 mV more after
    out1 = 0.02 * np.where(np.floor((time - PERIOD / 2) / PERIOD) % 2 == 0, 1.0, -1.0) + 3e-3 * chopped + 1e-3 * (time > off)
    out1 += out1_ramp * np.clip(time - on, 0, off - on)
    columns = [time, np.full_like(time, VDD), clock, chop, phase, bias,
               cm1 + out1 / 2, cm1 - out1 / 2, cm2 + 0.1, cm2 - 0.1]
    names = ["time"] + [f"v({name})" for name in chop_settle.SIGNALS]
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, np.column_stack(columns), fmt="%.12e")
    if lines:
        text = path.read_text().splitlines()
        for index, line in lines.items():
            text[index] = line
        path.write_text("\n".join(text) + "\n")
    return path


def expected(change, amplitude, tau, band):
    """First sample instant (50 ns before a clock edge) after the decay has entered its band."""
    leaves = change + tau * math.log(amplitude / band)
    instant = math.ceil((leaves - (50e-9 + 0.5e-9 - 50e-9)) / PERIOD) * PERIOD + 0.5e-9
    return (instant - change) * 1e6


def run(path):
    return chop_settle.figures(chop_settle.read_waves(path, chop_settle.SIGNALS))


def test_known_settling_after_each_change(tmp_path):
    figures = run(synthetic(tmp_path / "waves.txt"))
    assert figures["chop_on_settle_us"] == pytest.approx(expected(ON, 20e-3, 2e-6, 5e-3), abs=0.01)
    assert figures["chop_off_settle_us"] == pytest.approx(expected(OFF, 4e-3, 3e-6, 1e-3), abs=0.01)
    assert figures["chop_settle_us"] == figures["chop_off_settle_us"]
    # nothing moved before the first change, so the first sample is settled
    assert figures["start_settle_us"] < PERIOD * 1e6
    # the window after the fall still holds a few uV of its decay
    assert figures["bias_move_on_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["bias_move_off_mv"] == pytest.approx(-0.5, abs=5e-3)
    assert figures["cm1_move_on_mv"] == pytest.approx(0, abs=1e-3)


def test_larger_settling_is_taken_in_either_order(tmp_path):
    figures = run(synthetic(tmp_path / "waves.txt", bias_off=(2e-3, 1e-6), cm1_on=(40e-3, 3e-6)))
    assert figures["chop_on_settle_us"] == pytest.approx(expected(ON, 40e-3, 3e-6, 5e-3), abs=0.01)
    assert figures["chop_off_settle_us"] == pytest.approx(expected(OFF, 2e-3, 1e-6, 1e-3), abs=0.01)
    assert figures["chop_settle_us"] == figures["chop_on_settle_us"]
    assert figures["chop_on_settle_us"] > 2 * figures["chop_off_settle_us"]


def test_second_integrator_common_mode_is_judged_in_its_own_band(tmp_path):
    # 6 mV on cm2 leaves the 5 mV band briefly, 4 mV never does
    wide = run(synthetic(tmp_path / "wide.txt", bias_off=(0.0, 1e-6), cm1_on=(0.0, 1e-6), cm2_on=(6e-3, 2e-6)))
    assert wide["chop_on_settle_us"] == pytest.approx(expected(ON, 6e-3, 2e-6, 5e-3), abs=0.01)
    narrow = run(synthetic(tmp_path / "narrow.txt", bias_off=(0.0, 1e-6), cm1_on=(0.0, 1e-6), cm2_on=(4e-3, 2e-6)))
    assert narrow["chop_on_settle_us"] < PERIOD * 1e6
    assert narrow["chop_off_settle_us"] < PERIOD * 1e6


def test_first_integrator_moves_carry_their_sign(tmp_path):
    figures = run(synthetic(tmp_path / "waves.txt"))
    assert figures["out1_move_on_mv"] == pytest.approx(3, abs=0.01)
    assert figures["out1_move_off_mv"] == pytest.approx(-2, abs=0.01)


def test_first_integrator_window_range_follows_a_drift(tmp_path):
    steady = run(synthetic(tmp_path / "steady.txt"))
    assert steady["out1_window_range_mv"] < 0.01
    # 1 mV/us while chopped, over the second half of the segment less one window
    drifting = run(synthetic(tmp_path / "drifting.txt", out1_ramp=1e3))
    span = (32 - chop_settle.WINDOW) * PERIOD * 1e6
    assert drifting["out1_window_range_mv"] == pytest.approx(span, rel=0.02)


def test_chop_phase_must_toggle_while_chop_en_is_high_only(tmp_path):
    assert run(synthetic(tmp_path / "waves.txt"))["chop_rises"] == 32
    time = np.arange(0, STOP + STEP / 2, STEP)
    with pytest.raises(ValueError, match="chop rises 0 times"):
        run(synthetic(tmp_path / "still.txt", phase=np.zeros_like(time)))
    late = square(time, 50e-9 + PERIOD * np.arange(32, 160, 2) + 1e-9, PERIOD)
    with pytest.raises(ValueError, match="32 of them outside"):
        run(synthetic(tmp_path / "late.txt", phase=late))
    # a 10 ns pulse between two full periods of chop
    rises = 50e-9 + PERIOD * np.arange(32, 96, 2) + 1e-9
    twice = np.maximum(square(time, rises[:-1], PERIOD), square(time, [rises[10] + 1.5 * PERIOD], 10e-9))
    with pytest.raises(ValueError, match="chop changes twice"):
        run(synthetic(tmp_path / "twice.txt", phase=twice))
    # one rise too many, as a divider that turns over twice at one edge and again at the next
    extra = np.maximum(square(time, rises, PERIOD), square(time, [rises[10] + 1.5 * PERIOD], 10e-9))
    with pytest.raises(ValueError, match="chop rises 33 times, 0 of them outside chop_en's high time, 32 expected"):
        run(synthetic(tmp_path / "extra.txt", phase=extra))


# the deck's own timing: 20 cycles, then 32 in each chop state
DECK_CYCLES = 84
DECK_ON = 7.7625e-6
DECK_OFF = 20.2625e-6


def test_deck_timing_reads_settling_up_to_24_cycles(tmp_path):
    deck = {"on": DECK_ON, "off": DECK_OFF, "cycles": DECK_CYCLES, "bias_off": (4e-3, 1.5e-6)}
    figures = run(synthetic(tmp_path / "waves.txt", **deck))
    assert figures["chop_rises"] == 16
    assert figures["chop_on_settle_us"] == pytest.approx(expected(DECK_ON, 20e-3, 2e-6, 5e-3), abs=0.01)
    assert figures["chop_off_settle_us"] == pytest.approx(expected(DECK_OFF, 4e-3, 1.5e-6, 1e-3), abs=0.01)
    # 0.2 V on cm1 decaying with 1.2 us is in its band after 4.4 us, and with 6 us after 22 us,
    # past the 9.4 us that the deck can read
    within = run(synthetic(tmp_path / "within.txt", cm1_on=(0.2, 1.2e-6), **deck))
    assert within["chop_on_settle_us"] == pytest.approx(expected(DECK_ON, 0.2, 1.2e-6, 5e-3), abs=0.01)
    assert within["chop_settle_us"] > 4
    with pytest.raises(ValueError, match="after chop_en rises: not settled"):
        run(synthetic(tmp_path / "late.txt", cm1_on=(0.2, 6e-6), **deck))


def test_deck_timing_refuses_a_missed_toggle(tmp_path):
    time = np.arange(0, DECK_CYCLES * PERIOD + STEP / 2, STEP)
    edges = 50e-9 + PERIOD * np.arange(DECK_CYCLES)
    rises = edges[(edges > DECK_ON) & (edges < DECK_OFF)][::2] + 1e-9
    # The divider holds through one ph1, so chop stays high for two periods once and every later
    # rise comes a period late. The count is still 16.
    missed = np.maximum(square(time, rises[:7], PERIOD), square(time, rises[7:8], 2 * PERIOD))
    missed = np.maximum(missed, square(time, rises[8:] + PERIOD, PERIOD))
    with pytest.raises(ValueError, match="chop holds for 78[0-9] ns while chop_en is high"):
        run(synthetic(tmp_path / "missed.txt", on=DECK_ON, off=DECK_OFF, cycles=DECK_CYCLES, phase=missed))
    # the same on the earlier 160-cycle timing
    time = np.arange(0, STOP + STEP / 2, STEP)
    edges = 50e-9 + PERIOD * np.arange(160)
    rises = edges[(edges > ON) & (edges < OFF)][::2] + 1e-9
    missed = np.maximum(square(time, rises[:20], PERIOD), square(time, rises[20:21], 2 * PERIOD))
    missed = np.maximum(missed, square(time, rises[21:] + PERIOD, PERIOD))
    with pytest.raises(ValueError, match="missed a toggle"):
        run(synthetic(tmp_path / "missed_long.txt", phase=missed))


def test_unsettled_segment_fails(tmp_path):
    with pytest.raises(ValueError, match="after chop_en falls: not settled"):
        run(synthetic(tmp_path / "waves.txt", bias_off=(50e-3, 20e-6)))


def test_chop_enable_must_rise_then_fall_once(tmp_path):
    with pytest.raises(ValueError, match="rise first"):
        run(synthetic(tmp_path / "swapped.txt", on=OFF, off=ON))
    with pytest.raises(ValueError, match="rises 2"):
        run(synthetic(tmp_path / "twice.txt", chop_rises=[ON, OFF]))
    with pytest.raises(ValueError, match="rises 0"):
        run(synthetic(tmp_path / "never.txt", on=2 * STOP, off=3 * STOP))


def test_missing_or_garbled_waves_fail(tmp_path, capsys):
    assert chop_settle.main(["chop_settle.py", str(tmp_path / "absent.txt")]) == 1
    garbled = synthetic(tmp_path / "garbled.txt", lines={500: "1.0e-6 1.8 0.0 x 0.9"})
    assert chop_settle.main(["chop_settle.py", str(garbled)]) == 1
    assert "chop_settle.py:" in capsys.readouterr().err
    good = synthetic(tmp_path / "good.txt")
    assert chop_settle.main(["chop_settle.py", str(good)]) == 0
    assert "chop_settle_us = " in capsys.readouterr().out
