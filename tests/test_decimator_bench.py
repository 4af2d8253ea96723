"""Tests of the sinc3 decimator's bench on the design, its planted fault and broken copies."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FILES = ("rtl/sinc3_decimator.sv", "rtl/sinc3_decimator_bench.sv", "benches/decimator_bench.sh")
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.M)


@pytest.fixture(scope="session", autouse=True)
def tools():
    for tool in ("iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def copy_project(folder):
    for name in FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)


def apply(folder, patch):
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)


def run_bench(folder):
    result = subprocess.run(["benches/decimator_bench.sh"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "SIGNOFF_DIR": str(folder / "work")})
    return result.returncode, {name: int(value) for name, value in FIGURE.findall(result.stdout)}


def test_design_passes(tmp_path):
    copy_project(tmp_path)
    status, figures = run_bench(tmp_path)
    assert status == 0
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    for ratio in (32, 64, 128):
        assert figures[f"words_r{ratio}"] >= 200


def test_planted_fault_fails(tmp_path):
    copy_project(tmp_path)
    apply(tmp_path, ROOT / "tests" / "faults" / "comb_delay.patch")
    status, figures = run_bench(tmp_path)
    assert status == 0
    assert figures["failures"] > 0


@pytest.mark.parametrize("case", ["flush_one", "valid_in_hold", "ratio_at_once", "wide_valid", "late_word",
                                  "hold_no_step", "sync_reset"])
def test_broken_design_fails(tmp_path, case):
    copy_project(tmp_path)
    apply(tmp_path, CASES / f"decimator_{case}.patch")
    status, figures = run_bench(tmp_path)
    assert status == 0
    assert figures["failures"] > 0


def test_unreset_output_is_unknown(tmp_path):
    copy_project(tmp_path)
    apply(tmp_path, CASES / "decimator_unreset_data.patch")
    status, figures = run_bench(tmp_path)
    assert status == 0
    assert figures["unknown_outputs"] > 0


@pytest.mark.parametrize("case", ["short", "garbled", "fatal"])
def test_bench_without_figures_fails(tmp_path, case):
    copy_project(tmp_path)
    shutil.copy2(CASES / f"decimator_bench_{case}.sv", tmp_path / "rtl" / "sinc3_decimator_bench.sv")
    status, _ = run_bench(tmp_path)
    assert status != 0


def test_missing_design_fails(tmp_path):
    copy_project(tmp_path)
    (tmp_path / "rtl" / "sinc3_decimator.sv").unlink()
    status, figures = run_bench(tmp_path)
    assert status != 0
    assert figures == {}
