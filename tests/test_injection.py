"""Tests of the injection bench's measurement on synthetic integrator waveforms."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import injection  # noqa: E402

PERIOD = 390.625e-9
VDD = 1.8
POINTS = [0.6, -0.6, 0.55, -0.55, 0.5, -0.5, 0.4, -0.4, 0.2, 0.0, -0.2, 0.0]
START = injection.START_CYCLES


def sampled_input(x):
    return 0.98 * x + 1e-3 + 1e-3 * x**3


def synthetic(path, points=POINTS, sampled=sampled_input, start=START, per=4, leakage=2e-3, dac=0.6, gates=None,
              signals=injection.SIGNALS, plate_error=None, s1off_at=211e-9, offset=None, fine=None):
    """Waveforms of an ideal first-order loop around a leaky integrator, written as the deck writes them."""
    schedule = [0.0] * start + [x for x in points for _ in range(per)]
    edges = 50e-9 + PERIOD * np.arange(len(schedule) + 1)
    ramp = 0.5e-9
    out, sign = 0.0, 1.0
    knots = {name: [] for name in injection.SIGNALS}
    times = []

    def add(time, **values):
        times.append(time)
        for name in injection.SIGNALS:
            knots[name].append(values[name])

    state = dict(outp=0.9, outn=0.9, inpsrc=0.45, innsrc=0.45, dp=0.0, ph1=0.0, ph1d=0.0, ph2=VDD, gatep=0.0, gaten=0.0,
                 topp=0.6, botp=0.2, topn=0.6, botn=0.2, s1off=VDD)
    add(0.0, **state)
    for k, x in enumerate(schedule):
        edge, following = edges[k], edges[k + 1]
        gate = gates[k] if gates is not None else (0.01, 0.02)
        taken = sampled(x) + (offset[k] if offset is not None else 0.0)
        held = taken + (plate_error[k] if plate_error is not None else 0.0)

        # ph2 ends, ph1 samples the input
        add(edge, **state)
        state.update(ph2=0.0, dp=0.0)
        add(edge + ramp, **state)
        state.update(inpsrc=0.45 + x / 2, innsrc=0.45 - x / 2)
        add(edge + 2e-9, **state)
        state.update(ph1=VDD, ph1d=VDD, gatep=VDD, gaten=VDD, topp=0.45 + x / 2, topn=0.45 - x / 2, s1off=0.0)
        add(edge + 3e-9, **state)
        add(edge + 190e-9, **state)
        state.update(ph1=0.0)
        add(edge + 190e-9 + ramp, **state)
        state.update(gatep=gate[0], gaten=gate[1], topp=0.45 + held / 2, topn=0.45 - held / 2)
        add(edge + 210e-9, **state)
        add(edge + s1off_at - ramp, **state)
        state.update(s1off=VDD)
        add(edge + s1off_at + ramp, **state)
        state.update(ph1d=0.0)
        add(edge + 215e-9 + ramp, **state)

        # ph2 moves the sampled charge, with the DAC sign from the previous decision
        state.update(ph2=VDD, dp=VDD if sign > 0 else 0.0)
        add(edge + 220e-9, **state)
        step = 0.25 * (taken - dac * sign) - 0.25 * leakage * out
        out += step
        state.update(outp=0.9 + out / 2, outn=0.9 - out / 2, topp=0.6, topn=0.6)
        add(edge + 240e-9, **state)
        sign = 1.0 if out > 0 else -1.0
        add(following - 1e-9, **state)

    add(edges[-1], **state)
    state.update(ph2=0.0, dp=0.0)
    add(edges[-1] + ramp, **state)
    add(edges[-1] + 5e-9, **state)

    grid = np.linspace(0, edges[-1] + 5e-9, 40 * len(schedule))
    grid = np.union1d(grid, np.array(times))
    if fine is not None:
        steps = [edge + np.arange(185e-9, 216e-9, fine) for edge in edges[:-1]]
        grid = np.union1d(grid, np.concatenate(steps))
    columns = []
    for name in signals:
        columns += [grid, np.interp(grid, times, knots[name])]
    np.savetxt(path, np.column_stack(columns))
    return path


def expected_deviation():
    x = np.array(POINTS)
    u = sampled_input(x)
    return np.max(np.abs(u - np.polyval(np.polyfit(x, u, 1), x)))


def test_known_cubic(tmp_path):
    waves = injection.load(synthetic(tmp_path / "injection.txt"))
    runs = injection.points(injection.cycles(waves, VDD))
    worst, sampled, dac, leakage = injection.deviation(runs)
    assert [x for x, _ in runs] == pytest.approx(POINTS)
    assert sampled == pytest.approx(sampled_input(np.array(POINTS)), abs=1e-9)
    assert worst == pytest.approx(expected_deviation(), rel=1e-4)
    assert 40e-6 < worst < 60e-6
    assert dac == pytest.approx(0.6, rel=1e-6)
    assert leakage == pytest.approx(2e-3, rel=1e-4)


def test_gain_and_sign(tmp_path):
    waves = injection.load(synthetic(tmp_path / "injection.txt"))
    runs = injection.points(injection.cycles(waves, VDD))
    worst, sampled, _, _ = injection.deviation(runs, gain=0.5)
    assert worst == pytest.approx(expected_deviation() / 2, rel=1e-3)
    swapped = dict(waves, outp=waves["outn"], outn=waves["outp"])
    _, sampled, _, _ = injection.deviation(injection.points(injection.cycles(swapped, VDD)))
    assert sampled[POINTS.index(0.6)] == pytest.approx(-sampled_input(0.6), abs=1e-9)


def test_highest_gate_in_either_order(tmp_path):
    cycles = START + 4 * len(POINTS)
    for high_side in (0, 1):
        gates = [(0.01, 0.02)] * cycles
        pair = [0.05, 0.05]
        pair[high_side] = 0.21
        gates[20] = tuple(pair)
        gates[30] = (0.12, 0.15)
        waves = injection.load(synthetic(tmp_path / f"gates{high_side}.txt", gates=gates))
        assert injection.gate_at_s2_open(waves, VDD, after=0) == pytest.approx(0.21, abs=1e-6)


def test_missing_file_fails(tmp_path, capsys):
    assert injection.main(["injection.py", str(tmp_path / "absent.txt")]) == 1
    assert "deviation_uv" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = synthetic(tmp_path / "injection.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n1.0 nan\n")
    assert injection.main(["injection.py", str(path)]) == 1
    truncated = tmp_path / "short.txt"
    truncated.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    assert injection.main(["injection.py", str(truncated)]) == 1
    assert "deviation_uv" not in capsys.readouterr().out


def test_plate_deviation_known_and_scaled(tmp_path):
    waves = injection.load(synthetic(tmp_path / "injection.txt"))
    rows = injection.plate_charges(waves, VDD)
    positive = rows[np.argmin(np.abs(rows[:, 0] - 0.6))]
    assert positive[1] == pytest.approx(sampled_input(0.6), abs=1e-9)
    worst, spread = injection.plate_deviation(rows)
    assert worst == pytest.approx(expected_deviation(), rel=1e-4)
    assert spread == pytest.approx(0.0, abs=1e-9)
    doubled = injection.load(synthetic(tmp_path / "doubled.txt", sampled=lambda x: 0.98 * x + 2e-3 * x**3))
    assert injection.plate_deviation(injection.plate_charges(doubled, VDD))[0] == pytest.approx(
        2 * expected_deviation(), rel=1e-3)
    swapped = dict(waves, topp=waves["topn"], topn=waves["topp"])
    flipped = injection.plate_charges(swapped, VDD)
    assert flipped[np.argmin(np.abs(flipped[:, 0] - 0.6)), 1] == pytest.approx(-sampled_input(0.6), abs=1e-9)


def test_cycle_spread_in_either_order(tmp_path):
    cycles = START + 4 * len(POINTS)
    for first in (0, 1):
        error = np.zeros(cycles)
        error[START + 4 * 3 + 2 + first] = 30e-6
        error[START + 4 * 5 + 3] = -12e-6
        waves = injection.load(synthetic(tmp_path / f"spread{first}.txt", plate_error=error))
        _, spread = injection.plate_deviation(injection.plate_charges(waves, VDD))
        assert spread == pytest.approx(30e-6, rel=1e-3)


def test_gate_difference_in_either_order(tmp_path):
    cycles = START + 4 * len(POINTS)
    for high_side in (0, 1):
        gates = [(0.01, 0.02)] * cycles
        pair = [0.05, 0.05]
        pair[high_side] = 0.21
        gates[20] = tuple(pair)
        gates[30] = (0.12, 0.15)
        waves = injection.load(synthetic(tmp_path / f"difference{high_side}.txt", gates=gates))
        highest, difference = injection.gates_at_s2_open(waves, VDD, after=0)
        assert highest == pytest.approx(0.21, abs=1e-6)
        assert difference == pytest.approx(0.16, abs=1e-6)


def test_fall_timing_known(tmp_path):
    for delay in (211e-9, 214e-9):
        waves = injection.load(synthetic(tmp_path / f"fall{delay:.0e}.txt", s1off_at=delay))
        longest, gate, rate = injection.fall_timing(waves, VDD, after=0)
        start = 190.5e-9 + (injection.FALL_START_DROP / (VDD - 0.01)) * 19.5e-9
        assert longest == pytest.approx(delay - start, abs=20e-12)
        assert gate == pytest.approx(0.02, abs=1e-6)
    slow_p = (VDD - 0.01) / 19.5e-9
    slow_n = (VDD - 0.02) / 19.5e-9
    assert rate == pytest.approx((slow_p + slow_n) / 2, rel=1e-3)


def test_start_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    assert pytest.raises(ValueError, injection.start_note, log)
    seed = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\n"
    log.write_text(seed + "Note: Starting source stepping\nNote: Source stepping completed\nInitial Transient Solution\n")
    assert injection.start_note(log) == "operating point reached by source stepping"
    log.write_text(seed + "Warning: source stepping failed\nNote: Transient op started\nInitial Transient Solution\n")
    with pytest.raises(ValueError, match="transient"):
        injection.start_note(log)
    log.write_text("Note: Transient op started\nInitial Transient Solution\nInitial Transient Solution\n")
    assert injection.start_note(log) == "operating point reached directly; the seeding run needed the transient fallback"
    log.write_text("Circuit: injection\n")
    with pytest.raises(ValueError, match="no initial"):
        injection.start_note(log)


def test_missing_signal_fails(tmp_path, capsys):
    path = synthetic(tmp_path / "short.txt", signals=injection.SIGNALS[:-1])
    assert injection.main(["injection.py", str(path)]) == 1
    assert "plate_deviation_uv" not in capsys.readouterr().out


def test_startup_is_not_a_point(tmp_path):
    offset = np.zeros(START + 4 * len(POINTS))
    offset[:START] = 200e-6
    waves = injection.load(synthetic(tmp_path / "injection.txt", offset=offset))
    rows = injection.cycles(waves, VDD)
    runs = injection.points(rows)
    assert [x for x, _ in runs] == pytest.approx(POINTS)
    assert min(measured[0, 0] for _, measured in runs) > rows[START, 0] - 1e-9
    worst, _, _, _ = injection.deviation(runs)
    assert worst == pytest.approx(expected_deviation(), rel=1e-4)
    plates, _ = injection.plate_deviation(injection.plate_charges(waves, VDD))
    assert plates == pytest.approx(expected_deviation(), rel=1e-4)


def test_two_zero_runs_are_two_points(tmp_path):
    for late in (30e-6, -30e-6):
        offset = np.zeros(START + 4 * len(POINTS))
        offset[START + 4 * (len(POINTS) - 1):] = late
        waves = injection.load(synthetic(tmp_path / f"zeros{late:+.0e}.txt", offset=offset))
        runs = injection.points(injection.cycles(waves, VDD))
        zeros = [p for p, (x, _) in enumerate(runs) if x == 0.0]
        assert zeros == [POINTS.index(0.0), len(POINTS) - 1]
        _, sampled, _, _ = injection.deviation(runs)
        assert sampled[zeros[0]] == pytest.approx(sampled_input(0.0), abs=1e-9)
        assert sampled[zeros[1]] - sampled[zeros[0]] == pytest.approx(late, abs=1e-9)


def test_sequence_lacking_a_zero_point_fails(tmp_path, capsys):
    for points in (POINTS[:-1], POINTS[:9] + POINTS[10:], [0.6, -0.6, 0.4, 0.0, -0.4, 0.2, 0.0, -0.2]):
        path = synthetic(tmp_path / "injection.txt", points=points)
        with pytest.raises(ValueError, match="zero point"):
            injection.points(injection.cycles(injection.load(path), VDD))
        assert injection.main(["injection.py", str(path)]) == 1
    assert "deviation_uv" not in capsys.readouterr().out


def test_sequence_without_startup_fails(tmp_path):
    path = synthetic(tmp_path / "injection.txt", start=0)
    with pytest.raises(ValueError, match="start-up"):
        injection.points(injection.cycles(injection.load(path), VDD))


def test_fall_step_known(tmp_path):
    for step in (0.25e-9, 0.4e-9):
        waves = injection.load(synthetic(tmp_path / "injection.txt", fine=step))
        assert injection.fall_step(waves, VDD, after=0) == pytest.approx(step, rel=1e-3)
    coarse = injection.load(synthetic(tmp_path / "coarse.txt"))
    assert injection.fall_step(coarse, VDD, after=0) > 5e-9


def test_printed_points_and_fall_step(tmp_path, capsys):
    path = synthetic(tmp_path / "injection.txt", fine=0.25e-9)
    assert injection.main(["injection.py", str(path)]) == 0
    out = capsys.readouterr().out
    printed = [line.split() for line in out.splitlines() if line.startswith("point ")]
    assert [float(words[1]) for words in printed] == pytest.approx(POINTS)
    assert float(next(line.split()[-1] for line in out.splitlines() if line.startswith("deviation_uv"))) == \
        pytest.approx(expected_deviation() * 1e6, rel=1e-3)
    assert "s1_fall_step_ns = 0.250" in out


def test_coarse_fall_step_fails(tmp_path, capsys):
    path = synthetic(tmp_path / "injection.txt", fine=0.8e-9)
    assert injection.main(["injection.py", str(path)]) == 1
    assert "time step" in capsys.readouterr().err


def test_sequence_of_the_deck(tmp_path):
    path = synthetic(tmp_path / "injection.txt", per=injection.MEASURED_CYCLES, fine=0.25e-9)
    runs = injection.points(injection.cycles(injection.load(path), VDD))
    assert [x for x, _ in runs] == pytest.approx(POINTS)
    assert all(len(measured) == injection.MEASURED_CYCLES for _, measured in runs)
    worst, sampled, dac, leakage = injection.deviation(runs)
    assert sampled == pytest.approx(sampled_input(np.array(POINTS)), abs=1e-9)
    assert worst == pytest.approx(expected_deviation(), rel=1e-4)
    assert dac == pytest.approx(0.6, rel=1e-6)
    assert leakage == pytest.approx(2e-3, rel=1e-4)


def test_short_startup_fails(tmp_path, capsys):
    path = synthetic(tmp_path / "injection.txt", start=injection.START_CYCLES - 1, fine=0.25e-9)
    with pytest.raises(ValueError, match="start-up run"):
        injection.points(injection.cycles(injection.load(path), VDD))
    assert injection.main(["injection.py", str(path)]) == 1
    assert "deviation_uv" not in capsys.readouterr().out
