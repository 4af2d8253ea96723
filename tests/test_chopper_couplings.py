"""Tests of the chopper coupling table, on a hand-written schematic and extraction with known couplings."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import chopper_couplings as cc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "chopper_couplings_schematic.spice"


def pairs_of(schematic_text):
    pairs = [(name, pair) for name, both in cc.choppers(schematic_text, "ota1", "chop", "chopb") for pair in both]
    taken = {net for _, pair in pairs for net in pair}
    return pairs + [("port", pair) for pair in cc.port_pairs(schematic_text, "ota1", taken)]


def rows_of(extracted):
    nets, capacitance = cc.couplings((CASES / extracted).read_text(), "ota1")
    rows = cc.table(pairs_of(SCHEMATIC.read_text()), nets, capacitance, "chop", "chopb")
    return {(row["first"], row["second"]): row for row in rows}


def test_choppers_are_paired_from_their_switches():
    found = cc.choppers(SCHEMATIC.read_text(), "ota1", "chop", "chopb")
    assert found == [("xmstraightp", (("gatep", "gaten"), ("inp", "inn"))),
                     ("xmfoldp", (("foldp", "foldn"), ("cascsp", "cascsn")))]
    # the output ports are switched by no chopper, so they come as a port pair
    assert [pair for _, pair in pairs_of(SCHEMATIC.read_text())][-1] == ("outp", "outn")


def test_a_chopper_listed_crossed_first_keeps_its_halves():
    # the crossed switch of the fold chopper first: its nets name the first half on both sides
    lines = SCHEMATIC.read_text().splitlines()
    moved = [line for line in lines if line.startswith("xmfoldnx")]
    text = "\n".join([line for line in lines if not line.startswith("xmfoldnx")][:2] + moved +
                     [line for line in lines if not line.startswith("xmfoldnx")][2:])
    found = dict(cc.choppers(text, "ota1", "chop", "chopb"))
    assert found["xmfoldnx"] == (("foldn", "foldp"), ("cascsp", "cascsn"))


def test_known_couplings_side_by_side():
    rows = rows_of("chopper_couplings_extracted.spice")
    gate = rows[("gatep", "gaten")]
    assert gate["chop"] == pytest.approx((2e-16, 5e-17, 1.5e-16), rel=1e-9)
    # 0.125f read with its suffix
    assert gate["chopb"] == pytest.approx((1e-16, 1.25e-16, -2.5e-17), rel=1e-9)
    assert gate["halves"] == pytest.approx(3e-16, rel=1e-9)
    # two lines between foldp and chop, one of them continued, are one coupling of 0.06 fF
    fold = rows[("foldp", "foldn")]
    assert fold["chop"] == pytest.approx((6e-17, 1e-16, -4e-17), rel=1e-9)
    assert fold["chopb"] == (0.0, 0.0, 0.0)
    assert rows[("inp", "inn")]["chopb"] == pytest.approx((8e-17, 8e-17, 0.0), abs=1e-24)
    assert rows[("outp", "outn")]["chop"] == pytest.approx((4e-16, 9e-16, -5e-16), rel=1e-9)
    assert rows[("outp", "outn")]["chopb"] == pytest.approx((3e-16, 0.0, 3e-16), rel=1e-9)


def test_swapped_halves_give_the_opposite_sign():
    straight = rows_of("chopper_couplings_extracted.spice")
    swapped = rows_of("chopper_couplings_swapped.spice")
    for key, row in straight.items():
        for target in ("chop", "chopb"):
            first, second, difference = swapped[key][target]
            assert (first, second) == pytest.approx(row[target][1::-1], abs=1e-24)
            assert difference == pytest.approx(-row[target][2], abs=1e-24)
    assert swapped[("gatep", "gaten")]["chop"][2] == pytest.approx(-1.5e-16, rel=1e-9)
    assert swapped[("outp", "outn")]["chop"][2] == pytest.approx(5e-16, rel=1e-9)


def test_every_coupling_beside_its_mirror():
    nets, capacitance = cc.couplings((CASES / "chopper_couplings_extracted.spice").read_text(), "ota1")
    rows = cc.mirrored(pairs_of(SCHEMATIC.read_text()), nets, capacitance)
    assert rows[0][:4] == ("foldp", "foldn", "vss", "vss")
    assert rows[0][6] == pytest.approx(3e-15, rel=1e-9)
    # foldp to cascsn sits beside foldn to cascsp, and only once although both are chopper nodes
    across = [row for row in rows if {row[2], row[3]} == {"cascsp", "cascsn"}]
    assert len(across) == 1
    assert across[0][4:] == pytest.approx((7e-17, 3e-17, 4e-17), rel=1e-9)


def test_netlist_without_the_nets_fails():
    with pytest.raises(cc.CouplingError, match="gaten"):
        rows_of("chopper_couplings_missing.spice")
    assert cc.main(["chopper_couplings.py", str(CASES / "chopper_couplings_missing.spice"),
                    "--schematic", str(SCHEMATIC)]) == 1


def test_garbled_value_fails():
    with pytest.raises(cc.CouplingError, match="not a number"):
        rows_of("chopper_couplings_garbled.spice")


def test_missing_file_and_cell_fail(tmp_path):
    assert cc.main(["chopper_couplings.py", str(tmp_path / "none.spice"), "--schematic", str(SCHEMATIC)]) == 1
    with pytest.raises(cc.CouplingError, match="no subcircuit"):
        cc.couplings((CASES / "chopper_couplings_extracted.spice").read_text(), "ota2")


def test_three_switches_are_not_a_chopper():
    text = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("xmcrossn"))
    with pytest.raises(cc.CouplingError, match="four switches"):
        cc.choppers(text, "ota1", "chop", "chopb")


def test_table_is_printed(capsys):
    assert cc.main(["chopper_couplings.py", str(CASES / "chopper_couplings_extracted.spice"),
                    "--schematic", str(SCHEMATIC), "--every"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| xmstraightp | gatep | gaten | 0.2000 | 0.0500 | +0.1500 | 0.1000 | 0.1250 | -0.0250 | 0.3000 |"
    assert lines[6] == "| port | outp | outn | 0.4000 | 0.9000 | -0.5000 | 0.3000 | 0.0000 | +0.3000 | 0.0000 |"


def test_asked_pair_must_be_two_nets():
    assert cc.main(["chopper_couplings.py", str(CASES / "chopper_couplings_extracted.spice"),
                    "--schematic", str(SCHEMATIC), "--pair", "outp"]) == 1
