#!/usr/bin/env python3
"""Sheu-Hu argument B of each S1 switch at every point of the injection deck, beside the point's residual."""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import injection  # noqa: E402

SIDES = {"p": ("gatep", "inpsrc"), "n": ("gaten", "innsrc")}
TURN_OFF_HALF_WINDOW = 0.05
FALL_SEARCH = 50e-9


class TableError(RuntimeError):
    pass


def load_fits(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no fit file at {path}")
    try:
        fits = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"unreadable fit file {path}: {error}") from None
    needed = {"vt0", "gamma", "phi_b", "vdd", "sources", "betas", "channel_cap", "cap_inputs_p", "caps_p",
              "cap_inputs_n", "caps_n"}
    for corner, fit in fits.items():
        missing = needed - set(fit)
        if missing:
            raise TableError(f"the fit of {corner} lacks {', '.join(sorted(missing))}")
    return fits


def threshold(fit, source):
    """V_TE at a source voltage, from the body-effect fit."""
    return fit["vt0"] + fit["gamma"] * (math.sqrt(fit["phi_b"] + source) - math.sqrt(fit["phi_b"]))


def argument(overdrive, beta, rate, capacitance):
    """B = V_HT sqrt(beta / (2 U C_s))."""
    if rate <= 0 or capacitance <= 0 or beta <= 0:
        raise TableError("U, C_s and beta must be positive")
    return overdrive * math.sqrt(beta / (2 * rate * capacitance))


def sheu_hu_error(channel_cap, capacitance, rate, beta, b):
    """Error left on C_s when the channel vanishes: -(C_G / 2 C_s) sqrt(pi U C_s / 2 beta) erf(B)."""
    return -channel_cap / (2 * capacitance) * math.sqrt(math.pi * rate * capacitance / (2 * beta)) * math.erf(b)


def slope_through(time, wave, upper, lower, start, end):
    """Mean slope of a falling wave from upper to lower, first crossings inside (start, end)."""
    if not upper > lower:
        raise TableError(f"window {upper:.3f} to {lower:.3f} V does not fall")
    times = []
    for level in (upper, lower):
        crossings = injection.falling_edges(time, wave, level)
        crossings = crossings[(crossings >= start) & (crossings < end)]
        if len(crossings) == 0:
            raise TableError(f"the fall from {start:.4g} s never crosses {level:.3f} V before {end:.4g} s")
        times.append(crossings[0])
    return (upper - lower) / (times[1] - times[0])


def gate_fall(waves, gate, vdd, sample_time):
    """Start of the gate fall that belongs to the ph1 fall at sample_time, and the s1off rise after it."""
    time = waves["t"]
    starts = injection.falling_edges(time, waves[gate], vdd - injection.FALL_START_DROP)
    near = starts[np.abs(starts - sample_time) < FALL_SEARCH]
    if len(near) != 1:
        raise TableError(f"{len(near)} {gate} falls lie within {FALL_SEARCH * 1e9:.0f} ns of the ph1 fall at "
                         f"{sample_time:.4g} s")
    offs = injection.rising_edges(time, waves["s1off"], vdd / 2)
    offs = offs[offs > near[0]]
    if len(offs) == 0:
        raise TableError(f"s1off never rises after the {gate} fall at {near[0]:.4g} s")
    return near[0], offs[0]


def side_rates(waves, gate, vdd, sample_times, centre):
    """Mean fall rates over the measured cycles, through centre +- TURN_OFF_HALF_WINDOW (capped below the
    fall's start level) and through the deck's U_WINDOW, and the mean time from the ph1 fall to the gate
    passing centre."""
    top = min(centre + TURN_OFF_HALF_WINDOW, vdd - injection.FALL_START_DROP)
    turn_off, usual, delays = [], [], []
    for sample_time in sample_times:
        start, end = gate_fall(waves, gate, vdd, sample_time)
        turn_off.append(slope_through(waves["t"], waves[gate], top, centre - TURN_OFF_HALF_WINDOW, start, end))
        usual.append(slope_through(waves["t"], waves[gate], *injection.U_WINDOW, start, end))
        crossings = injection.falling_edges(waves["t"], waves[gate], centre)
        delays.append(crossings[(crossings >= start) & (crossings < end)][0] - sample_time)
    return float(np.mean(turn_off)), float(np.mean(usual)), float(np.mean(delays))


def sign_step(inputs, residual):
    """Size k of a step k sgn(x) in the sampled input that best explains the residual from the line, and
    the largest part of the residual that it leaves."""
    step = np.sign(inputs)
    shape = step - np.polyval(np.polyfit(inputs, step, 1), inputs)
    size = float(np.dot(shape, residual) / np.dot(shape, shape))
    return size, float(np.max(np.abs(residual - size * shape)))


def corner_rows(waves, fit):
    """One row per point and side: input, rates, V_TE, V_HT, B, erf(B), the Sheu-Hu error, the measured
    residual from the deck's own solve and the residual that the Sheu-Hu errors alone would leave."""
    vdd = fit["vdd"]
    runs = injection.points(injection.cycles(waves, vdd))
    _, sampled, _, _ = injection.deviation(runs)
    inputs = np.array([x for x, _ in runs])
    residual = sampled - np.polyval(np.polyfit(inputs, sampled, 1), inputs)

    rows = []
    for (x, measured), left in zip(runs, residual):
        sample_times = measured[:, 0]
        errors = {}
        for side, (gate, source) in SIDES.items():
            level = float(np.mean(np.interp(sample_times, waves["t"], waves[source])))
            vte = threshold(fit, level)
            rate, usual, delay = side_rates(waves, gate, vdd, sample_times, level + vte)
            beta = float(np.interp(level, fit["sources"], fit["betas"]))
            capacitance = float(np.interp(level, fit[f"cap_inputs_{side}"], fit[f"caps_{side}"]))
            overdrive = vdd - level - vte
            b = argument(overdrive, beta, rate, capacitance)
            errors[side] = sheu_hu_error(fit["channel_cap"], capacitance, rate, beta, b)
            rows.append({"point": x, "side": side, "vin": level, "vh": vdd, "rate": rate, "usual": usual,
                         "delay": delay,
                         "vte": vte, "vht": overdrive, "beta": beta, "cap": capacitance, "b": b,
                         "erf": math.erf(b), "error": errors[side], "residual": float(left)})
        rows[-1]["difference"] = rows[-2]["difference"] = errors["p"] - errors["n"]

    differences = np.array([row["difference"] for row in rows[::2]])
    predicted = differences - np.polyval(np.polyfit(inputs, differences, 1), inputs)
    for index, row in enumerate(rows):
        row["predicted"] = float(predicted[index // 2])
    return rows


COLUMNS = [
    ("Point", "V", lambda r: f"{r['point']:+.3f}"),
    ("Side", "", lambda r: r["side"]),
    ("V_in", "V", lambda r: f"{r['vin']:.3f}"),
    ("V_H", "V", lambda r: f"{r['vh']:.2f}"),
    ("U off", "V/us", lambda r: f"{r['rate'] * 1e-6:.1f}"),
    ("U 1.3-1.0", "V/us", lambda r: f"{r['usual'] * 1e-6:.1f}"),
    ("t off", "ns", lambda r: f"{r['delay'] * 1e9:.2f}"),
    ("V_TE", "V", lambda r: f"{r['vte']:.3f}"),
    ("V_HT", "V", lambda r: f"{r['vht']:.3f}"),
    ("beta", "mA/V^2", lambda r: f"{r['beta'] * 1e3:.1f}"),
    ("C_s", "pF", lambda r: f"{r['cap'] * 1e12:.3f}"),
    ("B", "", lambda r: f"{r['b']:.2f}"),
    ("erf(B)", "", lambda r: f"{r['erf']:.6f}"),
    ("v_L", "uV", lambda r: f"{r['error'] * 1e6:.1f}"),
    ("Residual", "uV", lambda r: f"{r['residual'] * 1e6:+.2f}"),
    ("S-H resid.", "uV", lambda r: f"{r['predicted'] * 1e6:+.3f}"),
]


def rst_table(rows):
    cells = [[name for name, _, _ in COLUMNS], [unit for _, unit, _ in COLUMNS]]
    cells += [[form(row) for _, _, form in COLUMNS] for row in rows]
    widths = [max(len(line[i]) for line in cells) for i in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule]
    for index, line in enumerate(cells):
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
        if index == 1:
            text.append(rule)
    text.append(rule)
    return "\n".join(text)


def fit_line(corner, fit):
    return (f"{corner}: V_T0 {fit['vt0']:.3f} V, g {fit['gamma']:.3f} V^0.5, Phi_B {fit['phi_b']:.3f} V, "
            f"largest fit error {fit['fit_error'] * 1e3:.2f} mV, beta {fit['betas'][0] * 1e3:.1f} mA/V^2 at 0 V "
            f"and {np.interp(0.75, fit['sources'], fit['betas']) * 1e3:.1f} at 0.75 V, "
            f"C_G {fit['channel_cap'] * 1e15:.1f} fF, vdd {fit['vdd']:.2f} V.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="+", metavar="CORNER=INJECTION_TXT")
    parser.add_argument("--fits", default=str(ROOT / "build" / "sheu_hu" / "fits.json"))
    args = parser.parse_args(argv)
    try:
        fits = load_fits(args.fits)
        sections = []
        for item in args.waves:
            corner, _, path = item.partition("=")
            if not path:
                raise TableError(f"'{item}' is not CORNER=INJECTION_TXT")
            if corner not in fits:
                raise TableError(f"{args.fits} has no fit for {corner}")
            rows = corner_rows(injection.load(path), fits[corner])
            points = rows[::2]
            size, left = sign_step(np.array([row["point"] for row in points]),
                                   np.array([row["residual"] for row in points]))
            sections.append("\n".join([corner, "-" * len(corner), "", fit_line(corner, fits[corner]), "",
                                       rst_table(rows), "",
                                       f"A step k sgn(x) in the sampled input fits the residual with k = "
                                       f"{size * 1e6:+.1f} uV and leaves at most {left * 1e6:.1f} uV."]))
    except (TableError, ValueError) as error:
        print(f"sheu_hu_table.py: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(sections))
    return 0


if __name__ == "__main__":
    sys.exit(main())
