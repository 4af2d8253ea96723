"""Tests of the spectrum plot's choice of corner, bin and chop state, on model bitstreams."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import plot_spectrum  # noqa: E402
import run_folders  # noqa: E402

BINS = plot_spectrum.SIGNAL_BINS


@pytest.fixture(scope="module")
def bitstreams(tmp_path_factory):
    """Ideal bitstreams at every signal bin, and one at the middle bin with strong flicker unchopped."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("bits")
    runner = [sys.executable, str(ROOT / "model" / "run_model.py"), "--build", str(folder / "model")]

    def run(name, signal_bin, *source):
        out = folder / name
        result = subprocess.run([*runner, *source, "--sine", "-6", str(signal_bin), "65536", "--settle", "1024",
                                 "--out", str(out)], capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        return out

    ideal = {signal_bin: run(f"ideal_{signal_bin}.bits", signal_bin, "--ideal") for signal_bin in BINS}
    noisy = run("noisy.bits", BINS[1], "--params", str(CASES / "flicker_chop.params"))
    return ideal, noisy


def run_folder(root, bitstreams, noisy_at):
    """Two corners of ideal bitstreams with and without chop, the noisy one in place of noisy_at."""
    ideal, noisy = bitstreams
    for corner in ("tt", "ff_cold"):
        folder = root / "spec" / "model_sndr" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* ota1\n.subckt ota1 a\n.ends\n")
        for signal_bin in BINS:
            for chop in (False, True):
                source = noisy if (corner, signal_bin, chop) == noisy_at else ideal[signal_bin]
                shutil.copy(source, folder / plot_spectrum.bits_name(signal_bin, chop))
    return root


@pytest.mark.parametrize("chop", [False, True])
def test_worst_corner_reads_its_own_chop_state(tmp_path, bitstreams, chop):
    run = run_folder(tmp_path, bitstreams, ("ff_cold", BINS[1], chop))
    corner, signal_bin, count, _, bits, figures = plot_spectrum.worst_corner(run, chop)
    assert (corner, signal_bin, count) == ("ff_cold", BINS[1], 2)
    assert bits.name == plot_spectrum.bits_name(BINS[1], chop)
    other = plot_spectrum.worst_corner(run, not chop)
    assert other[5]["sndr_db"] > figures["sndr_db"] + 6


def test_missing_chopped_bitstream_fails(tmp_path, bitstreams, capsys):
    run = run_folder(tmp_path, bitstreams, None)
    (run / "spec" / "model_sndr" / "tt" / plot_spectrum.bits_name(BINS[2], True)).unlink()
    assert plot_spectrum.worst_corner(run, False)[0] in ("tt", "ff_cold")
    with pytest.raises(run_folders.RunFolderError, match="corner_chop_bin"):
        plot_spectrum.worst_corner(run, True)
    assert plot_spectrum.main(["plot_spectrum.py", str(run), str(tmp_path / "out.png"), "--chop"]) == 1
    assert not (tmp_path / "out.png").exists()
    assert "corner_chop_bin" in capsys.readouterr().err
