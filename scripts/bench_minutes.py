#!/usr/bin/env python3
"""Minutes of every bench of a sign-off run, from the elapsed times that its simulator logs print.

Each run (a bench at one corner, supply or sample) runs one simulation at a time on one
thread, so the elapsed times of its ngspice runs add up to its core time. A run whose logs
print none (AC decks without rusage, the flows, Icarus) is timed by the span of its files
instead, which includes any wait in signoff's queue. Fault reruns are folded into their bench.
"""
import argparse
import re
import sys
from pathlib import Path

ITERATIONS = re.compile(r"(?m)^\s*Transient iterations\s*=\s*(\d+)\s*$")
ELAPSED = re.compile(r"(?m)^\s*Total elapsed time \(seconds\)\s*=\s*(\S+)\s*$")


def run_span(folder):
    """Seconds from the command that started a run to the last file it changed."""
    # Copied or linked inputs keep their source's times, so the start is signoff's own
    # command file, which it writes as it starts the run.
    files = [path for path in Path(folder).rglob("*") if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name.endswith(".cmd")]
    if not starts:
        raise ValueError(f"{folder} holds no command file, so its start is not known")
    return max(path.stat().st_mtime for path in files) - min(starts)


def run_elapsed(folder):
    """Seconds of a run's ngspice runs, the last elapsed time that each log prints, or None where none prints one."""
    # ngspice's elapsed time counts from its own start, so a log's last report covers the whole run
    found = [ELAPSED.findall(path.read_text(errors="replace")) for path in Path(folder).rglob("*.log") if path.is_file()]
    found = [values for values in found if values]
    if not found:
        return None
    try:
        return sum(float(values[-1]) for values in found)
    except ValueError:
        raise ValueError(f"{folder}: an elapsed time that is not a number") from None


def run_seconds(folder):
    elapsed = run_elapsed(folder)
    return run_span(folder) if elapsed is None else elapsed


def run_iterations(folder):
    """Transient Newton iterations of a run, summed over the ngspice logs in its folder that print them."""
    return sum(int(value) for path in Path(folder).rglob("*.log") if path.is_file()
               for value in ITERATIONS.findall(path.read_text(errors="replace")))


def bench_minutes(run):
    """{bench: (runs, minutes, iterations)} over the spec folder of a run and of its faults' copies."""
    run = Path(run)
    spec = run / "spec"
    if not spec.is_dir():
        raise ValueError(f"{run} holds no spec folder")
    folders = [spec] + sorted(path for path in run.glob("faults/*/run/spec") if path.is_dir())
    totals = {}
    for folder in folders:
        for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
            runs = [path for path in bench.iterdir() if path.is_dir()]
            count, minutes, iterations = totals.get(bench.name, (0, 0.0, 0))
            totals[bench.name] = (count + len(runs), minutes + sum(run_seconds(path) for path in runs) / 60,
                                  iterations + sum(run_iterations(path) for path in runs))
    if not totals:
        raise ValueError(f"{spec} holds no bench folders")
    return totals


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="run folders of signoff, such as build/signoff/modulator")
    args = parser.parse_args(argv)
    try:
        totals = {}
        for run in args.runs:
            for bench, value in bench_minutes(run).items():
                totals[f"{Path(run).name}.{bench}"] = value
    except (OSError, ValueError) as error:
        print(f"bench_minutes.py: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Core-minutes | Transient Newton iterations |")
    print("|---|---|---|---|")
    for name, (count, minutes, iterations) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {count} | {minutes:.1f} | {iterations} |")
    print(f"| total | {sum(value[0] for value in totals.values())} | {sum(value[1] for value in totals.values()):.1f} | "
          f"{sum(value[2] for value in totals.values())} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
