"""Tests of the run folder reading behind the datasheet plots."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import run_folders  # noqa: E402

CELLS = """* The cells of bench model_sndr
* ota1, extracted by Magic
.subckt ota1 vdd vss inp inn outp outn cmfb cmref ibias
.ends
* integrator1
.subckt integrator1 vdd vss
* integration phase
.ends
"""


def bench(tmp_path, name, corners):
    for corner in corners:
        (tmp_path / "spec" / name / corner).mkdir(parents=True)
    return tmp_path


def test_missing_run_folder_is_refused(tmp_path):
    with pytest.raises(run_folders.RunFolderError, match="no run folder"):
        run_folders.corner_folders(tmp_path / "absent", "ota1_ac")


def test_missing_bench_is_refused(tmp_path):
    bench(tmp_path, "injection", ["tt"])
    with pytest.raises(run_folders.RunFolderError, match="no ota1_ac bench"):
        run_folders.corner_folders(tmp_path, "ota1_ac")


def test_bench_without_corners_is_refused(tmp_path):
    (tmp_path / "spec" / "ota1_ac").mkdir(parents=True)
    with pytest.raises(run_folders.RunFolderError, match="no corner folders"):
        run_folders.corner_folders(tmp_path, "ota1_ac")


def test_corners_come_in_the_usual_order(tmp_path):
    bench(tmp_path, "injection", ["ff_cold", "tt", "ss_cold", "ss_hot"])
    assert list(run_folders.corner_folders(tmp_path, "injection")) == ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_empty_file_is_refused(tmp_path):
    (tmp_path / "corner.bits").write_text("")
    with pytest.raises(run_folders.RunFolderError, match="missing or empty"):
        run_folders.required(tmp_path / "corner.bits")


def test_netlist_source_from_the_section_titles(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    assert run_folders.netlist_source(tmp_path, "ota1") == "extracted"
    assert run_folders.netlist_source(tmp_path, "integrator1") == "schematic"
    assert run_folders.model_basis(tmp_path) == "ota1 extracted"
    with pytest.raises(run_folders.RunFolderError, match="no section for bias"):
        run_folders.netlist_source(tmp_path, "bias")


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("density = 6.250000e-01\ncount = 1.6e+02\n")
    assert run_folders.printed(log, ["density"]) == {"density": 0.625}
    with pytest.raises(run_folders.RunFolderError, match="no value printed for power_mw"):
        run_folders.printed(log, ["power_mw"])
    log.write_text("density = 6.250000e-01\ndensity = 6.250000e-01\n")
    with pytest.raises(run_folders.RunFolderError, match="printed twice"):
        run_folders.printed(log, ["density"])


def test_model_bench_before_the_sweep_bench(tmp_path):
    bench(tmp_path, "model_sndr", ["tt"])
    assert list(run_folders.model_folders(tmp_path, "model_sndr")) == ["tt"]
    bench(tmp_path, "model", ["ss_hot", "tt"])
    folders = run_folders.model_folders(tmp_path, "model_sndr")
    assert list(folders) == ["tt", "ss_hot"] and folders["tt"].parent.name == "model"


def test_parameters_from_either_folder(tmp_path):
    (tmp_path / "characterisation").mkdir()
    with pytest.raises(run_folders.RunFolderError, match="no model_tt.params"):
        run_folders.parameter_file(tmp_path, "tt")
    (tmp_path / "model_tt.params").write_text("cs1 1e-12\n")
    assert run_folders.parameter_file(tmp_path, "tt") == tmp_path / "model_tt.params"
    (tmp_path / "characterisation" / "model_tt.params").write_text("cs1 1e-12\n")
    assert run_folders.parameter_file(tmp_path, "tt") == tmp_path / "characterisation" / "model_tt.params"
