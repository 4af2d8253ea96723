"""Input-referred charge-injection deviation of the first integrator, from the injection deck's waveforms."""
import os
import sys
from pathlib import Path

import numpy as np

SIGNALS = ["outp", "outn", "inpsrc", "innsrc", "dp", "ph1", "ph1d", "ph2", "gatep", "gaten", "topp", "botp", "topn", "botn",
           "s1off"]
GAIN = 0.25
SETTLE_BEFORE_SAMPLE = 2e-9
PLATE_BEFORE_PH2 = 1e-9
MEASURED_CYCLES = 2
START_CYCLES = 4
ZERO_INPUT = 1e-6
FALL_START_DROP = 0.05
U_WINDOW = (1.3, 1.0)
FALL_STEP_LIMIT = 0.5e-9
FALLBACK_NOTE = "Transient op started"
SOLUTION_MARK = "Initial Transient Solution"


def load(path, signals=SIGNALS):
    """The saved waveforms as {signal: array} with a shared time axis under 't'."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"unreadable waveform file {path}: {error}") from None
    if table.shape[1] != 2 * len(signals) or table.shape[0] < 100:
        raise ValueError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, expected pairs for {len(signals)} signals")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path} has non-finite values or a time axis that does not increase")
    waves = {"t": table[:, 0]}
    waves.update({name: table[:, 2 * i + 1] for i, name in enumerate(signals)})
    return waves


def falling_edges(time, wave, level):
    """Times at which wave falls through level, interpolated between samples."""
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def rising_edges(time, wave, level):
    return falling_edges(time, -wave, -level)


def cycles(waves, vdd):
    """One row per integration phase: sampling time, input, DAC sign, output before and output step."""
    time = waves["t"]
    half = vdd / 2
    ends = falling_edges(time, waves["ph2"], half)
    starts = rising_edges(time, waves["ph2"], half)
    samples = falling_edges(time, waves["ph1"], half)
    out = waves["outp"] - waves["outn"]
    held = np.interp(ends - SETTLE_BEFORE_SAMPLE, time, out)

    rows = []
    for k in range(1, len(ends)):
        sampled = samples[(samples > ends[k - 1]) & (samples < ends[k])]
        opened = starts[(starts > ends[k - 1]) & (starts < ends[k])]
        if len(sampled) != 1 or len(opened) != 1:
            raise ValueError(f"cycle ending at {ends[k]:.4g} s has {len(sampled)} ph1 and {len(opened)} ph2 edges")
        middle = (opened[0] + ends[k]) / 2
        sign = 1.0 if np.interp(middle, time, waves["dp"]) > half else -1.0
        x = np.interp(sampled[0], time, waves["inpsrc"] - waves["innsrc"])
        rows.append((sampled[0], x, sign, held[k - 1], held[k] - held[k - 1]))
    return np.array(rows)


def runs_of(inputs, measured=MEASURED_CYCLES):
    """Runs of equal input after the start-up run, as (input, first index, end index). The start-up run
    at zero input is dropped, and the sequence must approach zero input from both signs."""
    runs, start = [], 0
    for k in range(1, len(inputs) + 1):
        if k == len(inputs) or abs(inputs[k] - inputs[start]) > 1e-6:
            runs.append((inputs[start], start, k))
            start = k
    if not runs or abs(runs[0][0]) > ZERO_INPUT:
        raise ValueError("the sequence does not start with its start-up cycles at zero input")
    if runs[0][2] < START_CYCLES:
        raise ValueError(f"the start-up run at zero input holds {runs[0][2]} cycles, {START_CYCLES} needed")
    for x, start, end in runs[1:]:
        if end - start < measured:
            raise ValueError(f"input {x:.4f} V held for {end - start} cycles, {measured} needed")
    approaches = {np.sign(runs[p - 1][0]) for p in range(2, len(runs)) if abs(runs[p][0]) <= ZERO_INPUT}
    if approaches != {-1.0, 1.0}:
        raise ValueError("the sequence lacks a zero point after a positive and one after a negative point")
    if len(runs) - 1 < 5:
        raise ValueError(f"only {len(runs) - 1} input points found")
    return runs[1:]


def points(rows, measured=MEASURED_CYCLES):
    """The last measured cycles of each run of equal input after the start-up cycles, as a list of (x, rows)."""
    return [(x, rows[end - measured:end]) for x, _, end in runs_of(rows[:, 1], measured)]


def solve(runs, gain=GAIN, leakage=True):
    """Sampled input of each point, with the DAC level and the integrator's leakage fitted as common
    unknowns over every measured cycle. Returns (sampled inputs, DAC level, leakage)."""
    count = len(runs)
    columns = count + 2 if leakage else count + 1
    matrix, target = [], []
    for p, (_, rows) in enumerate(runs):
        for _, x, sign, before, step in rows:
            line = np.zeros(columns)
            line[p] = 1.0
            line[count] = -sign
            if leakage:
                line[count + 1] = -before
            matrix.append(line)
            target.append(step / gain)
    solution, *_ = np.linalg.lstsq(np.array(matrix), np.array(target), rcond=None)
    return solution[:count], float(solution[count]), float(solution[count + 1]) if leakage else 0.0


def deviation(runs, gain=GAIN):
    """Largest distance of the sampled inputs from their best-fit line. Returns (deviation, sampled
    inputs, DAC level, leakage)."""
    sampled, dac, leakage = solve(runs, gain)
    inputs = np.array([x for x, _ in runs])
    fit = np.polyfit(inputs, sampled, 1)
    residual = sampled - np.polyval(fit, inputs)
    return float(np.max(np.abs(residual))), sampled, dac, leakage


def gate_at_s2_open(waves, vdd, after):
    """Highest S1 gate voltage where ph1d falls through half the supply, from time after on."""
    return gates_at_s2_open(waves, vdd, after)[0]


def plate_charges(waves, vdd):
    """One row per ph2 rise: input at the preceding ph1 fall and the differential voltage on Cs1 just before."""
    time = waves["t"]
    half = vdd / 2
    samples = falling_edges(time, waves["ph1"], half)
    rises = rising_edges(time, waves["ph2"], half)
    plates = (waves["topp"] - waves["botp"]) - (waves["topn"] - waves["botn"])
    rows = []
    for rise in rises:
        before = samples[samples < rise]
        if len(before) == 0:
            continue
        x = np.interp(before[-1], time, waves["inpsrc"] - waves["innsrc"])
        rows.append((x, np.interp(rise - PLATE_BEFORE_PH2, time, plates)))
    if not rows:
        raise ValueError("no ph2 rise follows a ph1 fall")
    return np.array(rows)


def plate_deviation(rows, measured=MEASURED_CYCLES):
    """Largest distance of the mean plate voltage of each point from the best-fit line, and the largest
    spread between the measured cycles of one point."""
    means, inputs, spread = [], [], 0.0
    for x, _, end in runs_of(rows[:, 0], measured):
        last = rows[end - measured:end, 1]
        inputs.append(x)
        means.append(float(np.mean(last)))
        spread = max(spread, float(np.max(last) - np.min(last)))
    inputs, means = np.array(inputs), np.array(means)
    residual = means - np.polyval(np.polyfit(inputs, means, 1), inputs)
    return float(np.max(np.abs(residual))), spread


def gates_at_s2_open(waves, vdd, after):
    """Highest S1 gate and largest difference between the two gates where ph1d falls, from time after on."""
    opens = falling_edges(waves["t"], waves["ph1d"], vdd / 2)
    opens = opens[opens > after]
    if len(opens) == 0:
        raise ValueError("ph1d never falls in the measured cycles")
    positive = np.interp(opens, waves["t"], waves["gatep"])
    negative = np.interp(opens, waves["t"], waves["gaten"])
    return float(np.max(np.maximum(positive, negative))), float(np.max(np.abs(positive - negative)))


def fall_timing(waves, vdd, after):
    """Longest time from the start of the S1 fall to s1off, the highest gate when s1off rises, and the mean
    fall rate of both gates through U_WINDOW, over the falls from time after on."""
    time = waves["t"]
    first = {g: falling_edges(time, waves[g], vdd - FALL_START_DROP) for g in ("gatep", "gaten")}
    offs = rising_edges(time, waves["s1off"], vdd / 2)
    longest, highest, rates = 0.0, -np.inf, []
    for begin in first["gatep"][first["gatep"] > after]:
        other = first["gaten"][np.abs(first["gaten"] - begin) < 50e-9]
        if len(other) != 1:
            raise ValueError(f"the S1 fall at {begin:.4g} s has no partner on the other side")
        start = min(begin, other[0])
        later = offs[offs > start]
        if len(later) == 0:
            raise ValueError(f"s1off never rises after the S1 fall at {start:.4g} s")
        longest = max(longest, later[0] - start)
        highest = max(highest, float(np.interp(later[0], time, waves["gatep"])),
                      float(np.interp(later[0], time, waves["gaten"])))
        for gate in ("gatep", "gaten"):
            upper = falling_edges(time, waves[gate], U_WINDOW[0])
            lower = falling_edges(time, waves[gate], U_WINDOW[1])
            upper = upper[(upper > start) & (upper < later[0])]
            lower = lower[(lower > start) & (lower < later[0])]
            if len(upper) != 1 or len(lower) != 1:
                raise ValueError(f"the {gate} fall at {start:.4g} s does not cross {U_WINDOW} once each")
            rates.append((U_WINDOW[0] - U_WINDOW[1]) / (lower[0] - upper[0]))
    if not rates:
        raise ValueError("no S1 fall in the measured cycles")
    return longest, highest, float(np.mean(rates))


def fall_step(waves, vdd, after):
    """Longest time step from the start of each S1 fall to s1off, over the falls from time after on."""
    time = waves["t"]
    starts = np.concatenate([falling_edges(time, waves[g], vdd - FALL_START_DROP) for g in ("gatep", "gaten")])
    offs = rising_edges(time, waves["s1off"], vdd / 2)
    longest = 0.0
    for start in np.sort(starts[starts > after]):
        later = offs[offs > start]
        if len(later) == 0:
            raise ValueError(f"s1off never rises after the S1 fall at {start:.4g} s")
        inside = (time >= np.max(time[time <= start])) & (time <= np.min(time[time >= later[0]]))
        longest = max(longest, float(np.max(np.diff(time[inside]))))
    if longest == 0.0:
        raise ValueError("no S1 fall in the measured cycles")
    return longest


def start_note(log):
    """How the run log says the operating point of the measured run was reached. The deck's seeding run
    and the measured run each print an initial transient solution; a transient fallback in the measured run
    fails, one in the seeding run is reported."""
    path = Path(log)
    if not path.is_file():
        raise ValueError(f"no simulator log at {path}")
    parts = path.read_text(errors="replace").split(SOLUTION_MARK)
    if len(parts) < 2:
        raise ValueError(f"{path} shows no initial transient solution")
    measured = parts[-2]
    if FALLBACK_NOTE in measured:
        raise ValueError("the operating point was only reached through the transient fallback")
    if "Source stepping completed" in measured:
        note = "operating point reached by source stepping"
    elif "gmin stepping completed" in measured:
        note = "operating point reached by gmin stepping"
    else:
        note = "operating point reached directly"
    if any(FALLBACK_NOTE in part for part in parts[:-2]):
        note += "; the seeding run needed the transient fallback"
    return note


def analyse(path, vdd, log=None):
    """Figures of one run of the injection deck from its waveforms, with the points and the start note of its log."""
    note = start_note(log) if log is not None else None
    waves = load(path)
    if not np.isfinite(vdd):
        vdd = float(np.max(waves["ph2"]))
    rows = cycles(waves, vdd)
    runs = points(rows)
    worst, sampled, dac, leakage = deviation(runs)
    first = min(measured[0, 0] for _, measured in runs)
    plates, spread = plate_deviation(plate_charges(waves, vdd))
    gate, difference = gates_at_s2_open(waves, vdd, after=first)
    fall, gate_at_off, rate = fall_timing(waves, vdd, after=first - 100e-9)
    step = fall_step(waves, vdd, after=first - 100e-9)
    if step > FALL_STEP_LIMIT:
        raise ValueError(f"a {step * 1e9:.3f} ns time step lies between an S1 fall and s1off, "
                         f"{FALL_STEP_LIMIT * 1e9:.1f} ns at most")
    figures = {
        "dac_level_v": (dac, "{:.6f}"),
        "leakage": (leakage, "{:.3e}"),
        "deviation_uv": (worst * 1e6, "{:.3f}"),
        "plate_deviation_uv": (plates * 1e6, "{:.3f}"),
        "cycle_spread_uv": (spread * 1e6, "{:.3f}"),
        "s1_gate_at_s2_open_v": (gate, "{:.4f}"),
        "s1_gate_difference_at_s2_open_mv": (difference * 1e3, "{:.3f}"),
        "s1_gate_at_s1off_mv": (gate_at_off * 1e3, "{:.3f}"),
        "fall_to_s1off_ns": (fall * 1e9, "{:.2f}"),
        "u_v_per_us": (rate * 1e-6, "{:.2f}"),
        "s1_fall_step_ns": (step * 1e9, "{:.3f}"),
    }
    lines = [f"point {x:+.4f} V sampled {value:+.7f} V" for (x, _), value in zip(runs, sampled)]
    return note, lines, figures


def print_figures(note, lines, figures, names=None):
    """The analysis as the bench prints it; names maps a figure to the name it is printed under."""
    if note:
        print(f"start: {note}")
    for line in lines:
        print(line)
    for name, (value, form) in figures.items():
        print(f"{(names or {}).get(name, name)} = {form.format(value)}")


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "injection.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        log = folder / "run.log" if "SIGNOFF_DIR" in os.environ else None
        note, lines, figures = analyse(path, vdd, log)
    except ValueError as error:
        print(f"injection.py: {error}", file=sys.stderr)
        return 1
    print_figures(note, lines, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
