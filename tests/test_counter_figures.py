"""Tests of the counter flow's figures on trimmed copies of its reports."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "counter_flow"


def run(capsys, route="route_clean.log", sta="sta_clean.log",
        setup=("setup_wide.rpt", "setup_narrow.rpt"), hold=("hold_met.rpt",)):
    arguments = ["--route-log", str(CASES / route), "--sta-log", str(CASES / sta),
                 "--setup", *[str(CASES / name) for name in setup],
                 "--hold", *[str(CASES / name) for name in hold]]
    status = flow_figures.main(arguments)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def test_clean_run(capsys):
    status, figures = run(capsys)
    assert status == 0
    assert figures == {"route_violations": 0, "setup_slack_ns": 2.5, "hold_slack_ns": 0.165}


def test_last_router_pass_counts(capsys):
    status, figures = run(capsys, route="route_left.log")
    assert status == 0
    assert figures["route_violations"] == 3


def test_antenna_nets_count(capsys):
    status, figures = run(capsys, sta="sta_antenna.log")
    assert status == 0
    assert figures["route_violations"] == 2


@pytest.mark.parametrize("order", [("setup_wide.rpt", "setup_narrow.rpt"), ("setup_narrow.rpt", "setup_wide.rpt")])
def test_worst_setup_in_either_order(capsys, order):
    status, figures = run(capsys, setup=order)
    assert status == 0
    assert figures["setup_slack_ns"] == 2.5


@pytest.mark.parametrize("order", [("hold_met.rpt", "hold_violated.rpt"), ("hold_violated.rpt", "hold_met.rpt")])
def test_negative_hold_in_either_order(capsys, order):
    status, figures = run(capsys, hold=order)
    assert status == 0
    assert figures["hold_slack_ns"] == -0.042


@pytest.mark.parametrize("changes", [
    {"route": "route_truncated.log"},
    {"route": "missing.log"},
    {"sta": "route_clean.log"},
    {"setup": ("setup_wide.rpt", "no_path.rpt")},
    {"setup": ("setup_wide.rpt", "missing.rpt")},
    {"hold": ("hold_met.rpt", "garbled.rpt")},
    {"hold": ("mislabelled.rpt",)},
])
def test_bad_report_fails(capsys, changes):
    status, figures = run(capsys, **changes)
    assert status != 0
    assert figures == {}
