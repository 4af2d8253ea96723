"""Tests of the behavioural model and its runner, in Icarus."""
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "model" / "run_model.py"
FULL_SCALE = 0.6
SINE_BIN = 17
SINE_CYCLES = 65536


@pytest.fixture(scope="session")
def build_dir(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    return tmp_path_factory.mktemp("model_build")


def run_model(build_dir, out, *arguments):
    command = [sys.executable, str(RUNNER), "--build", str(build_dir), "--out", str(out), *arguments]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def bitstream(build_dir, out, *arguments):
    result = run_model(build_dir, out, *arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = out.read_text().splitlines()
    return np.array([int(bit) for bit in lines[1:]]), lines[0]


def in_band_noise(bits, osr):
    """Quantisation noise below fs / (2 osr), signal bins and the lowest bins left out."""
    samples = (2.0 * bits - 1.0) * FULL_SCALE
    power = np.abs(np.fft.rfft(samples * np.hanning(len(samples)))) ** 2
    power[:4] = 0.0
    power[SINE_BIN - 3:SINE_BIN + 4] = 0.0
    return power[:len(samples) // (2 * osr) + 1].sum()


@pytest.fixture(scope="session")
def ideal_sine(build_dir, tmp_path_factory):
    out = tmp_path_factory.mktemp("ideal_sine") / "bits.txt"
    bits, _ = bitstream(build_dir, out, "--ideal", "--sine", "-6", str(SINE_BIN), str(SINE_CYCLES),
                        "--settle", "1024")
    return bits


# Ideal loop

# The count over a window misses N (1 + x) / 2 by the first integrator's change across the
# window divided by 2 a1 Vref, which stays under 2 counts in the ideal loop.
@pytest.mark.parametrize("fraction", [-0.9, -0.6, -0.37, -0.25, 0.0, 0.05, 0.25, 0.33, 0.61, 0.9])
def test_ideal_density_at_dc(build_dir, tmp_path, fraction):
    bits, header = bitstream(build_dir, tmp_path / "bits.txt", "--ideal", "--dc", str(fraction), "288")
    assert header == "# modulator bitstream cycles=288 fs=2560000"
    assert len(bits) == 288
    count = bits[32:288].sum()
    assert abs(count - 256 * (1 + fraction) / 2) < 2


def test_noise_shaping_is_second_order(ideal_sine):
    osrs = np.array([32, 64, 128, 256])
    noise_db = 10 * np.log10([in_band_noise(ideal_sine, osr) for osr in osrs])
    slope = np.polyfit(np.log2(osrs), noise_db, 1)[0]
    assert -17.0 < slope < -13.0


def test_file_with_every_effect_off_is_the_ideal_loop(build_dir, tmp_path, ideal_sine):
    bits, _ = bitstream(build_dir, tmp_path / "bits.txt", "--params", str(CASES / "ideal.params"),
                        "--sine", "-6", str(SINE_BIN), str(SINE_CYCLES), "--settle", "1024")
    assert np.array_equal(bits, ideal_sine)


# Every effect on

def test_estimate_corner_density(build_dir, tmp_path):
    params = str(CASES / "ss_cold_estimate.params")
    bits, _ = bitstream(build_dir, tmp_path / "bits.txt", "--params", params, "--dc", "0.25", "288")
    ideal, _ = bitstream(build_dir, tmp_path / "ideal.txt", "--ideal", "--dc", "0.25", "288")
    assert abs(bits[32:288].sum() / 256 - 0.625) <= 0.015
    assert not np.array_equal(bits, ideal)


def test_estimate_corner_record_time_and_noise(build_dir, tmp_path, ideal_sine):
    params = str(CASES / "ss_cold_estimate.params")
    run_model(build_dir, tmp_path / "warm.txt", "--params", params, "--dc", "0", "4")
    start = time.monotonic()
    bits, _ = bitstream(build_dir, tmp_path / "bits.txt", "--params", params,
                        "--sine", "-6", str(SINE_BIN), str(SINE_CYCLES), "--settle", "1024")
    assert time.monotonic() - start < 60.0
    assert in_band_noise(bits, 128) > 1.2 * in_band_noise(ideal_sine, 128)


@pytest.mark.parametrize("chop", [[], ["+chop"]])
def test_reset_clears_state_and_noise(build_dir, chop):
    executable = build_dir / "reset_probe.vvp"
    command = ["iverilog", "-g2012", "-o", str(executable), str(ROOT / "model" / "modulator.sv"),
               str(CASES / "reset_probe.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", str(executable), f"+params={CASES / 'ss_cold_estimate.params'}", *chop],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "differences = 0" in result.stdout
    assert "unknown = 0" in result.stdout


# Chopped ota1

# chop_offset.params holds a 30 mV ota1 offset and a residual charge of -18 mV on 1 pF.
# Over 1024 cycles at zero input the count moves by 1024 x / (2 Vref) from 512.
@pytest.mark.parametrize("chop, shift", [([], 30e-3), (["--chop"], -18e-3)])
def test_chopping_leaves_only_the_residual(build_dir, tmp_path, chop, shift):
    bits, _ = bitstream(build_dir, tmp_path / "bits.txt", "--params", str(CASES / "chop_offset.params"),
                        "--dc", "0", "1056", *chop)
    count = bits[32:1056].sum()
    assert abs(count - 512 * (1 + shift / FULL_SCALE)) < 2


def test_chopping_without_offset_is_the_ideal_loop_at_dc(build_dir, tmp_path):
    bits, _ = bitstream(build_dir, tmp_path / "bits.txt", "--ideal", "--dc", "0.25", "288", "--chop")
    assert abs(bits[32:288].sum() - 256 * 1.25 / 2) < 2


def test_chopping_moves_flicker_out_of_band(build_dir, tmp_path, ideal_sine):
    params = str(CASES / "flicker_chop.params")
    noise = {}
    for name, chop in (("straight", []), ("chopped", ["--chop"])):
        bits, _ = bitstream(build_dir, tmp_path / f"{name}.txt", "--params", params,
                            "--sine", "-6", str(SINE_BIN), str(SINE_CYCLES), "--settle", "1024", *chop)
        noise[name] = in_band_noise(bits, 128)
    floor = in_band_noise(ideal_sine, 128)
    assert noise["straight"] > 10 * floor
    assert noise["chopped"] < 2 * floor


# Parameter files

@pytest.mark.parametrize("case, message", [
    ("unknown_name.params", "unknown parameter ota1_dc_gain"),
    ("missing_name.params", "required parameter ota1_slew_rate is missing"),
    ("garbled_value.params", "'54.5MHz' is not a number"),
    ("missing_chop_residual.params", "required parameter chop_residual_charge is missing"),
    ("garbled_offset.params", "'0.2mV' is not a number"),
])
def test_bad_parameter_file_fails(build_dir, tmp_path, case, message):
    result = run_model(build_dir, tmp_path / "bits.txt", "--params", str(CASES / case), "--dc", "0", "16")
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_parameter_file_fails(build_dir, tmp_path):
    result = run_model(build_dir, tmp_path / "bits.txt", "--params", str(CASES / "absent.params"),
                       "--dc", "0", "16")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stderr


def test_model_without_parameters_fails(build_dir, tmp_path):
    run_model(build_dir, tmp_path / "warm.txt", "--ideal", "--dc", "0", "4")
    executable = build_dir / "modulator_model.vvp"
    result = subprocess.run(["vvp", "-n", str(executable), "+cycles=4", "+settle=0", "+dc=0",
                             f"+out={tmp_path / 'bits.txt'}"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no parameters" in result.stdout + result.stderr


def test_short_sine_record_fails(build_dir, tmp_path):
    result = run_model(build_dir, tmp_path / "bits.txt", "--ideal", "--sine", "-6", "17", "4096")
    assert result.returncode != 0
    assert "at least 65536" in result.stderr


# Injection

@pytest.fixture(scope="session")
def probe(build_dir):
    executable = build_dir / "injection_probe.vvp"
    command = ["iverilog", "-g2012", "-o", str(executable), str(ROOT / "model" / "modulator.sv"),
               str(CASES / "injection_probe.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    def query(params, plusarg):
        result = subprocess.run(["vvp", "-n", str(executable), f"+params={params}", plusarg],
                                capture_output=True, text=True, timeout=60)
        output = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in output:
            return None, output
        return float(output.split("=")[1].split()[0]), output
    return query


def test_erf_form_by_hand(probe):
    # S1 at 0.75 V with injection_hand.params:
    # V_TE = 0.7 + 0.17 (sqrt(1.11) - sqrt(0.36)) = 0.7771061 V, V_HT = 1.6 - 0.75 - V_TE = 0.0728939 V
    # B = V_HT sqrt(0.08 / (2 1e8 1e-12)) = 20 V_HT = 1.457878, erf(B) = 0.9607654
    # channel = -(50f / 2p) sqrt(pi 1e8 1e-12 / 0.16) erf(B) = -0.025 x 0.0443113 x 0.9607654 = -1.064324e-3 V
    # overlap = -(8f / 1p) (0.75 + V_TE - 0) = -1.221685e-2 V
    hand = -1.064324e-3 - 1.221685e-2
    vte = 0.7 + 0.17 * (math.sqrt(1.11) - math.sqrt(0.36))
    argument = (1.6 - 0.75 - vte) * math.sqrt(0.08 / (2 * 1e8 * 1e-12))
    exact = (-(50e-15 / 2e-12) * math.sqrt(math.pi * 1e8 * 1e-12 / 0.16) * math.erf(argument)
             - (8e-15 / 1e-12) * (0.75 + vte))
    assert exact == pytest.approx(hand, abs=2e-9)
    value, output = probe(CASES / "injection_hand.params", "+source=0.75")
    assert value is not None, output
    assert value == pytest.approx(exact, abs=1e-9)


def test_erf_form_differential(probe):
    # +0.3 V differential is 0.6 V on the positive side and 0.3 V on the negative side
    def side(source):
        vte = 0.7 + 0.17 * (math.sqrt(0.36 + source) - math.sqrt(0.36))
        argument = (1.6 - source - vte) * 20.0
        return (-0.025 * math.sqrt(math.pi * 1e-4 / 0.16) * math.erf(argument)
                - 8e-3 * (source + vte))
    value, output = probe(CASES / "injection_hand.params", "+input=0.3")
    assert value is not None, output
    assert value == pytest.approx(side(0.6) - side(0.3), abs=1e-9)
    assert value == pytest.approx(-2.627653e-3, abs=1e-9)


@pytest.mark.parametrize("input_voltage, error", [(0.3, 25e-6), (-0.3, -15e-6), (0.6, 50e-6), (0.0, 0.0)])
def test_injection_table(probe, input_voltage, error):
    value, output = probe(CASES / "injection_curve.params", f"+input={input_voltage}")
    assert value is not None, output
    assert value == pytest.approx(error, abs=1e-12)


def test_injection_table_range(probe):
    value, output = probe(CASES / "injection_curve.params", "+input=0.61")
    assert value is None
    assert "outside the injection table" in output
