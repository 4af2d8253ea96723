"""Tests of the per-bench minutes of a sign-off run."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_minutes  # noqa: E402


def make_run(folder, start, end, command=True):
    folder.mkdir(parents=True)
    files = {"run.log": end, "cells.spice": start - 3600}
    if command:
        files["run.log.cmd"] = start
    for name, stamp in files.items():
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_minutes_by_bench_with_fault_reruns(tmp_path):
    make_run(tmp_path / "spec" / "density" / "tt", 1000, 1600)
    make_run(tmp_path / "spec" / "density" / "ff_cold", 1000, 1300)
    make_run(tmp_path / "spec" / "slope" / "tt", 1000, 1060)
    make_run(tmp_path / "faults" / "unstarved" / "run" / "spec" / "slope" / "tt", 2000, 2120)
    totals = bench_minutes.bench_minutes(tmp_path)
    # an input older than the command, such as a copied cell file, does not count
    assert totals["density"] == (2, pytest.approx(15.0), 0)
    assert totals["slope"] == (2, pytest.approx(3.0), 0)


def test_iterations_are_summed_over_the_logs_of_each_run(tmp_path):
    run = tmp_path / "spec" / "agreement" / "tt"
    make_run(run, 1000, 1600)
    (run / "run.log").write_text("Transient iterations = 120\nTransient iterations for the last time point = 0\n")
    (run / "characterisation").mkdir()
    (run / "characterisation" / "switch.log").write_text("  Transient iterations = 30\n")
    make_run(tmp_path / "spec" / "agreement" / "ss_hot", 1000, 1300)
    (tmp_path / "spec" / "agreement" / "ss_hot" / "run.log").write_text("Transient iterations = 7\n")
    assert bench_minutes.bench_minutes(tmp_path)["agreement"][2] == 157


def test_run_without_its_command_file_fails(tmp_path):
    make_run(tmp_path / "spec" / "density" / "tt", 1000, 1600, command=False)
    with pytest.raises(ValueError, match="command file"):
        bench_minutes.bench_minutes(tmp_path)
    assert bench_minutes.main([str(tmp_path / "absent")]) == 1


def test_elapsed_times_of_the_logs_before_the_span(tmp_path):
    run = tmp_path / "spec" / "agreement" / "tt"
    make_run(run, 1000, 4600)
    (run / "run.log").write_text("Total elapsed time (seconds) = 10.5 \nTotal elapsed time (seconds) = 120.0 \n")
    (run / "characterisation").mkdir()
    (run / "characterisation" / "injection.log").write_text("Total elapsed time (seconds) = 60.0\n")
    make_run(tmp_path / "spec" / "ota1_ac" / "tt", 1000, 1090)
    totals = bench_minutes.bench_minutes(tmp_path)
    assert totals["agreement"][1] == pytest.approx(3.0)
    assert totals["ota1_ac"][1] == pytest.approx(1.5)


def test_garbled_elapsed_time_fails(tmp_path):
    run = tmp_path / "spec" / "agreement" / "tt"
    make_run(run, 1000, 1600)
    (run / "run.log").write_text("Total elapsed time (seconds) = soon\n")
    with pytest.raises(ValueError, match="not a number"):
        bench_minutes.bench_minutes(tmp_path)
