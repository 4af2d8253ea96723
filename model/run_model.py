#!/usr/bin/env python3
"""Run the behavioural model in Icarus and write its bitstream."""
import argparse
import subprocess
import sys
import time
from pathlib import Path

FULL_SCALE = 0.6
MIN_SINE_CYCLES = 65536
MODEL_DIR = Path(__file__).resolve().parent
SOURCES = [MODEL_DIR / "modulator.sv", MODEL_DIR / "model_run.sv"]
EXECUTABLE = "modulator_model.vvp"


def build(build_dir):
    """Compile the model into build_dir unless the executable there is newer than every source."""
    build_dir.mkdir(parents=True, exist_ok=True)
    executable = build_dir / EXECUTABLE
    if executable.exists() and all(executable.stat().st_mtime >= s.stat().st_mtime for s in SOURCES):
        return executable
    command = ["iverilog", "-g2012", "-Wall", "-o", str(executable)] + [str(s) for s in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + result.stdout + result.stderr)
    return executable


def stimulus_arguments(args):
    if args.sine:
        dbfs, signal_bin, cycles = args.sine
        signal_bin, cycles = int(signal_bin), int(cycles)
        if cycles < MIN_SINE_CYCLES:
            raise ValueError(f"a sine record needs at least {MIN_SINE_CYCLES} cycles, not {cycles}")
        if not 0 < signal_bin < cycles // 2:
            raise ValueError(f"signal bin {signal_bin} must lie between 0 and {cycles // 2}")
        amplitude = FULL_SCALE * 10.0 ** (float(dbfs) / 20.0)
        return cycles, [f"+amplitude={amplitude!r}", f"+bin={signal_bin}"]
    fraction, cycles = args.dc
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("a DC run needs at least one cycle")
    if not -1.0 <= float(fraction) <= 1.0:
        raise ValueError(f"DC input {fraction} lies outside full scale")
    return cycles, [f"+dc={float(fraction) * FULL_SCALE!r}"]


def check_bitstream(path, cycles):
    lines = Path(path).read_text().splitlines()
    header = f"# modulator bitstream cycles={cycles} fs=2560000"
    if not lines or lines[0] != header:
        raise RuntimeError(f"{path}: header is not '{header}'")
    bits = lines[1:]
    if len(bits) != cycles or any(b not in ("0", "1") for b in bits):
        raise RuntimeError(f"{path}: expected {cycles} lines of 0 or 1")
    return sum(b == "1" for b in bits)


def run(args):
    cycles, stimulus = stimulus_arguments(args)
    executable = build(Path(args.build))
    parameters = ["+ideal"] if args.ideal else [f"+params={Path(args.params).resolve()}"]
    if args.chop:
        parameters.append("+chop")
    command = ["vvp", "-n", str(executable)] + parameters + stimulus + [
        f"+cycles={cycles}", f"+settle={args.settle}", f"+out={Path(args.out).resolve()}"]
    if args.all_out:
        command.append(f"+all_out={Path(args.all_out).resolve()}")
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True, timeout=args.timeout)
    elapsed = time.monotonic() - start
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError("model run failed:\n" + result.stdout + result.stderr)
    ones = check_bitstream(args.out, cycles)
    if args.all_out:
        check_bitstream(args.all_out, args.settle + cycles)
    print(f"model_cycles = {cycles}")
    print(f"model_ones = {ones}")
    print(f"model_seconds = {elapsed:.2f}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", required=True, help="folder for the compiled model")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="parameter file of the corner")
    source.add_argument("--ideal", action="store_true", help="quantisation-only loop, no file")
    stimulus = parser.add_mutually_exclusive_group(required=True)
    stimulus.add_argument("--sine", nargs=3, metavar=("DBFS", "BIN", "CYCLES"),
                          help="coherent sine: amplitude in dBFS, signal bin, record length")
    stimulus.add_argument("--dc", nargs=2, metavar=("FRACTION", "CYCLES"),
                          help="DC input as a fraction of full scale, record length")
    parser.add_argument("--chop", action="store_true", help="chop_en high, ota1 chopped every period")
    parser.add_argument("--settle", type=int, default=0,
                        help="cycles run before the record starts (default 0)")
    parser.add_argument("--timeout", type=float, default=600.0, help="seconds (default 600)")
    parser.add_argument("--out", required=True, help="bitstream file to write")
    parser.add_argument("--all-out", help="second bitstream file with the settling cycles ahead of the record")
    args = parser.parse_args(argv[1:])
    if args.settle < 0:
        parser.error("--settle must not be negative")
    try:
        return run(args)
    except (ValueError, RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
