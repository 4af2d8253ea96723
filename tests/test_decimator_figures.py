"""Tests of the decimator flow's figures on reports of one of its routed runs."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "decimator_flow"


def run(capsys, metrics="metrics.json", setup=("setup_slow.rpt", "setup_fast.rpt"),
        hold=("hold_slow.rpt", "hold_fast.rpt")):
    arguments = ["--name", "decimator", "--route-log", str(CASES / "route.log"),
                 "--sta-log", str(CASES / "sta.log"),
                 "--setup", *[str(CASES / name) for name in setup],
                 "--hold", *[str(CASES / name) for name in hold]]
    if metrics:
        arguments += ["--metrics", str(CASES / metrics)]
    status = flow_figures.main(arguments)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def test_routed_run(capsys):
    status, figures, _ = run(capsys)
    assert status == 0
    assert figures == {
        "route_violations": 0,
        "setup_slack_ns": 302.275,
        "hold_slack_ns": 0.115,
        "core_area_um2": 25036.5,
        "cell_area_um2": 11577.4,
        "cell_count": 1319,
    }


def test_without_metrics_only_routing_and_slack(capsys):
    status, figures, _ = run(capsys, metrics=None)
    assert status == 0
    assert set(figures) == {"route_violations", "setup_slack_ns", "hold_slack_ns"}


# The slow corner sets setup and the fast one hold, and the hold figure is a removal check.
@pytest.mark.parametrize("order", [("setup_slow.rpt", "setup_fast.rpt"), ("setup_fast.rpt", "setup_slow.rpt")])
def test_worst_setup_in_either_order(capsys, order):
    status, figures, _ = run(capsys, setup=order)
    assert status == 0
    assert figures["setup_slack_ns"] == 302.275


@pytest.mark.parametrize("order", [("hold_slow.rpt", "hold_fast.rpt"), ("hold_fast.rpt", "hold_slow.rpt")])
def test_worst_hold_in_either_order(capsys, order):
    status, figures, _ = run(capsys, hold=order)
    assert status == 0
    assert figures["hold_slack_ns"] == 0.115


@pytest.mark.parametrize("metrics, message", [
    ("missing.json", "No such file"),
    ("metrics_truncated.json", "not JSON"),
    ("metrics_list.json", "not a table"),
    ("metrics_no_core.json", "no finish__design__core__area"),
    ("metrics_text_count.json", "finish__design__instance__count__stdcell is 'ERR'"),
    ("metrics_zero_area.json", "finish__design__instance__area__stdcell is 0"),
])
def test_bad_metrics_fail(capsys, metrics, message):
    status, figures, error = run(capsys, metrics=metrics)
    assert status == 1
    assert figures == {}
    assert error.startswith("decimator figures: ")
    assert message in error


def test_flow_refuses_unknown_option(tmp_path):
    result = subprocess.run([str(ROOT / "flow" / "run_flow.sh"), "decimator", "sinc3_decimator",
                             str(tmp_path / "work"), "--areas"], capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown option --areas" in result.stderr
    assert not (tmp_path / "work").exists()
