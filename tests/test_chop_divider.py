"""Tests of the chop divider's toggle count on synthetic clock phases and chop waveforms."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import chop_divider  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 390.625e-9
CYCLES = 30
STEP = 0.25e-9
EDGE = 0.2e-9
# phase edges after each rising clock edge at 50.5 ns + k T
PH2_FALL = 0.5e-9
PH1_RISE = 10e-9
PH1_FALL = 43e-9
PH2_RISE = 65e-9
CHOP_DELAY = 1e-9
# chop_en high from cycle 3.5 to 8.5 (five ph2 falls) and from 12.5 to 15.5 (three)
CHANGES = [50.5e-9 + 3.5 * PERIOD, 50.5e-9 + 8.5 * PERIOD, 50.5e-9 + 12.5 * PERIOD, 50.5e-9 + 15.5 * PERIOD]


def edges_at(cycle):
    start = 50.5e-9 + cycle * PERIOD
    return start + PH2_FALL, start + PH1_RISE, start + PH1_FALL, start + PH2_RISE


def level(time, changes):
    """A wave that starts low and changes at each of the given times, with 0.2 ns edges."""
    wave = np.zeros_like(time)
    for index, change in enumerate(sorted(changes)):
        ramp = np.clip((time - change) / EDGE + 0.5, 0, 1)
        wave = wave + (ramp if index % 2 == 0 else -ramp)
    return VDD * wave


def chop_changes(changes, registered=True, skip=(), revert=(), sample_shift=0.0):
    """Times at which a divider behind a register on the ph2 fall toggles, one period after the take.
    Cycles in skip hold their state instead, and those in revert toggle back as ph1 falls."""
    def enabled(instant):
        return sum(change < instant for change in changes) % 2 == 1

    state = False
    toggles = []
    for cycle in range(1, CYCLES):
        taken = edges_at(cycle - 1 if registered else cycle)[0] + sample_shift
        target = not state if enabled(taken) else False
        if target != state and cycle not in skip:
            toggles.append(edges_at(cycle)[1] + CHOP_DELAY)
            state = target
            if cycle in revert:
                toggles.append(edges_at(cycle)[2] + 0.5e-9)
                state = not state
    return toggles


def write(path, changes=CHANGES, chop=None, chopb=None, extra_rows=None):
    time = np.arange(0, CYCLES * PERIOD, STEP)
    ph1 = np.zeros_like(time)
    ph2 = np.zeros_like(time)
    ph2_changes = [0.0]
    ph1_changes = []
    for cycle in range(CYCLES):
        fall2, rise1, fall1, rise2 = edges_at(cycle)
        ph2_changes += [fall2, rise2]
        ph1_changes += [rise1, fall1]
    ph1 = level(time, ph1_changes)
    # ph2 is high from the start, so it changes first at its first fall
    ph2 = VDD - level(time, ph2_changes[1:])
    chop = level(time, chop_changes(changes) if chop is None else chop)
    chopb = VDD - chop if chopb is None else level(time, chopb)
    columns = [time, np.full_like(time, VDD), level(time, changes), ph1, ph2, chop, chopb]
    names = ["time"] + [f"v({name})" for name in chop_divider.SIGNALS]
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, np.column_stack(columns), fmt="%.12e")
    return path


def run(path):
    return chop_divider.figures(chop_divider.read_waves(path, chop_divider.SIGNALS))


def test_known_pattern_has_no_error(tmp_path):
    figures = run(write(tmp_path / "waves.txt"))
    assert figures["toggle_errors"] == 0
    # five toggles and a return from high, three toggles and a return from high
    assert figures["toggles"] == 10
    assert figures["enabled_cycles"] == 8
    assert figures["enable_changes"] == 4
    assert figures["unclear_takes"] == 0
    assert figures["toggle_delay_max_ns"] == pytest.approx(1e9 * (PH1_RISE + CHOP_DELAY - PH2_FALL), abs=0.2)


def test_missing_toggle_is_counted_once(tmp_path):
    figures = run(write(tmp_path / "waves.txt", chop=chop_changes(CHANGES, skip={7})))
    assert figures["missing_toggles"] == 1
    assert figures["toggle_errors"] == 1


def test_glitch_while_disabled_counts_both_edges(tmp_path):
    start = edges_at(20)[1]
    figures = run(write(tmp_path / "waves.txt", chop=chop_changes(CHANGES) + [start + 2e-9, start + 6e-9]))
    assert figures["extra_toggles"] == 2
    assert figures["toggle_errors"] == 2


def test_toggle_back_at_the_ph1_fall_is_extra_and_misplaced(tmp_path):
    # the slave flips back as it closes, in an enabled cycle
    figures = run(write(tmp_path / "waves.txt", chop=chop_changes(CHANGES, revert={6})))
    assert figures["extra_toggles"] == 1
    assert figures["misplaced_toggles"] == 1
    assert figures["toggle_errors"] == 2


def test_toggle_during_ph2_is_misplaced(tmp_path):
    toggles = chop_changes(CHANGES)
    toggles[2] += 100e-9
    figures = run(write(tmp_path / "waves.txt", chop=toggles))
    assert figures["misplaced_toggles"] == 1
    assert figures["toggle_errors"] == 1


def test_unregistered_divider_is_caught(tmp_path):
    # Toggles one period early, as the divider did when chop_en reached it directly. Each
    # enable then brings one toggle before the register could have passed it on, and the
    # early return to the straight state is then what the count expects.
    figures = run(write(tmp_path / "waves.txt", chop=chop_changes(CHANGES, registered=False)))
    assert figures["extra_toggles"] == 2
    assert figures["toggle_errors"] == 2


def test_register_one_period_late_is_caught(tmp_path):
    late = [toggle + PERIOD for toggle in chop_changes(CHANGES)]
    figures = run(write(tmp_path / "waves.txt", chop=late))
    assert figures["toggle_errors"] == 4


def test_change_at_the_take_may_go_either_way(tmp_path):
    close = [CHANGES[0], 50.5e-9 + 8 * PERIOD + PH2_FALL - 0.3e-9] + CHANGES[2:]
    for shift in (-1e-9, 1e-9):
        figures = run(write(tmp_path / "waves.txt", changes=close, chop=chop_changes(close, sample_shift=shift)))
        assert figures["unclear_takes"] == 1
        assert figures["toggle_errors"] == 0


def test_chopb_that_follows_chop_is_counted(tmp_path):
    figures = run(write(tmp_path / "waves.txt", chopb=chop_changes(CHANGES)))
    assert figures["complement_errors"] > 0
    assert figures["toggle_errors"] == figures["complement_errors"]


def test_run_without_enable_fails(tmp_path):
    with pytest.raises(ValueError, match="taken high"):
        run(write(tmp_path / "waves.txt", changes=[], chop=[]))


def test_garbled_file_fails(capsys):
    assert chop_divider.main(["chop_divider.py", str(CASES / "chop_divider_garbled.txt")]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert chop_divider.main(["chop_divider.py", str(tmp_path / "absent.txt")]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = write(tmp_path / "waves.txt")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(chopb)", "v(other)")
    path.write_text("\n".join(lines) + "\n")
    assert chop_divider.main(["chop_divider.py", str(path)]) == 1
    assert "lacks chopb" in capsys.readouterr().err


def test_truncated_run_fails(tmp_path):
    path = write(tmp_path / "waves.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(2.5 * PERIOD / STEP)]) + "\n")
    with pytest.raises(ValueError, match="falls of ph2"):
        run(path)
