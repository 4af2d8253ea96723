"""Tests of the half-circuit coupling list, on a hand-written extraction with known couplings."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import half_couplings as hc  # noqa: E402
from chopper_couplings import CouplingError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def rows_of(name, **options):
    return hc.listing((CASES / name).read_text(), "integrator1", **options)


def by_target(rows):
    return {(row[0], row[2]): row for row in rows}


def test_twins_follow_one_name_part():
    nets = {"topp", "topn", "xrefpp_top", "xrefpn_top", "xcmfb_xoutp_gate", "xcmfb_xoutn_gate", "dp", "dn",
            "vrefp", "vrefn", "vss"}
    assert hc.twin("xrefpp_top", nets) == "xrefpn_top"
    assert hc.twin("xcmfb_xoutn_gate", nets) == "xcmfb_xoutp_gate"
    assert hc.twin("dn", nets) == "dp"
    # the references are one net each, whatever their names end in
    assert hc.twin("vrefp", nets) == "vrefp"
    assert hc.twin("vss", nets) == "vss"
    assert ("xrefpp_top", "xrefpn_top") in hc.half_pairs(nets)


def test_known_couplings_beside_their_twins():
    rows = by_target(rows_of("half_couplings_extracted.spice"))
    # two lines, one of them continued, add up to 3 fF against none
    assert rows[("sump", "vss")][4:7] == pytest.approx((3e-15, 0.0, 3e-15), rel=1e-9)
    assert rows[("topp", "vss")][4:7] == pytest.approx((8e-15, 6e-15, 2e-15), rel=1e-9)
    # 0.4f read with its suffix, and ph1 marked as a clock
    assert rows[("topp", "ph1")][4:8] == pytest.approx((1e-15, 4e-16, 6e-16, True), rel=1e-9)
    # outp to topn sits beside outn to topp, once, under the pair that comes first
    assert rows[("outp", "topn")][3] == "topp"
    assert rows[("outp", "topn")][6] == pytest.approx(2e-16, rel=1e-9)
    assert ("topp", "outn") not in rows
    # dp and dn are twins too, and a pair of them comes before sump and sumn
    assert rows[("dp", "sump")][1:4] == ("dn", "sump", "sumn")
    assert rows[("dp", "sump")][6] == pytest.approx(-2e-16, rel=1e-9)
    assert rows[("dp", "sump")][7] is True
    assert rows[("topp", "vrefp")][3] == "vrefp"
    assert rows[("topp", "vrefp")][6] == pytest.approx(0.0, abs=1e-24)
    assert rows[("topp", "vss")][7] is False
    # the coupling between the two halves is its own mirror and is not listed
    assert ("topp", "topn") not in rows


def test_largest_difference_first_in_both_orders():
    straight = rows_of("half_couplings_extracted.spice")
    swapped = rows_of("half_couplings_swapped.spice")
    assert [(row[0], row[2]) for row in straight[:3]] == [("sump", "vss"), ("topp", "vss"), ("topp", "ph1")]
    assert [(row[0], row[2]) for row in swapped[:3]] == [("sump", "vss"), ("topp", "vss"), ("topp", "ph1")]
    for row, other in zip(straight, swapped):
        assert other[6] == pytest.approx(-row[6], abs=1e-24)


def test_only_the_pairs_asked_for():
    rows = rows_of("half_couplings_extracted.spice", only=["topp"])
    assert rows and all("topp" in (row[0], row[1]) or "topp" in (row[2], row[3]) for row in rows)
    with pytest.raises(CouplingError, match="no twin"):
        rows_of("half_couplings_extracted.spice", only=["ph1"])


def test_garbled_value_fails():
    with pytest.raises(CouplingError, match="not a number"):
        rows_of("half_couplings_garbled.spice")


def test_missing_cell_and_file_fail(tmp_path):
    with pytest.raises(CouplingError, match="no subcircuit"):
        hc.listing((CASES / "half_couplings_extracted.spice").read_text(), "ota1")
    assert hc.main(["half_couplings.py", str(tmp_path / "missing.spice")]) == 1
