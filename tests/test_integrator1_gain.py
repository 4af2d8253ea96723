"""Tests of the first integrator's gain fit on a synthetic record of its gain deck."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import integrator1_gain  # noqa: E402

KNOWN = Path(__file__).resolve().parent / "cases" / "integrator1_gain_known.txt"
COLUMN = {name: 2 * index + 1 for index, name in enumerate(integrator1_gain.SIGNALS)}


def run(path, capsys):
    status = integrator1_gain.main(["integrator1_gain.py", str(path)])
    return status, capsys.readouterr().out


def changed(tmp_path, change):
    table = np.loadtxt(KNOWN)
    change(table)
    path = tmp_path / "integrator1_gain.txt"
    np.savetxt(path, table)
    return path


def swap(table, first, second):
    table[:, [COLUMN[first], COLUMN[second]]] = table[:, [COLUMN[second], COLUMN[first]]]


def test_known_gains(capsys):
    status, printed = run(KNOWN, capsys)
    assert status == 0
    assert "a1 = 0.24700" in printed
    assert "b1 = 0.24750" in printed
    assert "step_constant_mv = 0.4000" in printed


def test_swapped_inputs_read_negative_a1(tmp_path, capsys):
    status, printed = run(changed(tmp_path, lambda table: swap(table, "inpsrc", "innsrc")), capsys)
    assert status == 0
    assert "a1 = -0.24700" in printed
    assert "b1 = 0.24750" in printed


def test_swapped_decisions_read_negative_b1(tmp_path, capsys):
    status, printed = run(changed(tmp_path, lambda table: swap(table, "dp", "dn")), capsys)
    assert status == 0
    assert "a1 = 0.24700" in printed
    assert "b1 = -0.24750" in printed


def test_railed_integrator_reads_no_gain(tmp_path, capsys):
    def rail(table):
        table[:, COLUMN["outp"]] = 1.75
        table[:, COLUMN["outn"]] = 0.05
    status, printed = run(changed(tmp_path, rail), capsys)
    assert status == 0
    assert "a1 = 0.00000" in printed or "a1 = -0.00000" in printed
    assert "b1 = 0.00000" in printed or "b1 = -0.00000" in printed


def test_stuck_dac_fails(tmp_path, capsys):
    def stuck(table):
        table[:, COLUMN["dp"]] = np.maximum(table[:, COLUMN["dp"]], table[:, COLUMN["dn"]])
        table[:, COLUMN["dn"]] = 0.0
    status, _ = run(changed(tmp_path, stuck), capsys)
    assert status == 1


def test_short_record_fails(tmp_path, capsys):
    table = np.loadtxt(KNOWN)
    path = tmp_path / "integrator1_gain.txt"
    np.savetxt(path, table[: len(table) // 2])
    status, _ = run(path, capsys)
    assert status == 1


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    status, _ = run(tmp_path / "absent.txt", capsys)
    assert status == 1
    path = tmp_path / "integrator1_gain.txt"
    path.write_text(KNOWN.read_text().replace("e-07", "x-07", 40))
    status, _ = run(path, capsys)
    assert status == 1
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in KNOWN.read_text().splitlines()))
    status, _ = run(path, capsys)
    assert status == 1
