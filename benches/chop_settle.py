"""Settling of the ota1 bias and both output common modes after chop_en is switched on and off."""
import sys

import numpy as np

from latch import crossings
from waves import post_main, read_waves

SIGNALS = ["vdd", "clk", "chop_en", "xdut.chop", "xdut.iota1", "xdut.out1p", "xdut.out1n", "xdut.out2p", "xdut.out2n"]
# the start-up deck's instant and bands
SAMPLE_LEAD = 50e-9
BIAS_BAND = 1e-3
COMMON_MODE_BAND = 5e-3
# final values come from the last samples of each segment, an even number so that
# the chopped ota1 is seen in both states equally often
WINDOW = 8


def sampled(waves):
    """Sample times, 50 ns before each rising clock edge, and the sampled bias, common modes and out1."""
    vdd = float(np.median(waves["vdd"]))
    if not vdd > 0.5:
        raise ValueError(f"supply of {vdd:.3g} V")
    time = waves["t"]
    instants = crossings(time, waves["clk"], vdd / 2) - SAMPLE_LEAD
    instants = instants[instants >= time[0]]
    if len(instants) < 2:
        raise ValueError(f"{len(instants)} clock edges in the run")

    def at(name):
        return np.interp(instants, time, waves[name])

    values = {"bias": at("xdut.iota1"),
              "cm1": (at("xdut.out1p") + at("xdut.out1n")) / 2,
              "cm2": (at("xdut.out2p") + at("xdut.out2n")) / 2,
              "out1": at("xdut.out1p") - at("xdut.out1n")}
    return instants, values


def changes(waves):
    """The times at which chop_en rises and falls, exactly once each and in that order."""
    vdd = float(np.median(waves["vdd"]))
    rises = crossings(waves["t"], waves["chop_en"], vdd / 2)
    falls = crossings(waves["t"], waves["chop_en"], vdd / 2, rising=False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise ValueError(f"chop_en rises {len(rises)} and falls {len(falls)} times, once each and rise first expected")
    return rises[0], falls[0]


def chop_rises(waves, on, off):
    """Rises of the chop phase, which must all lie between the two changes, about one every two periods.
    Once chop_en is low the next ph1 can only take chop low."""
    vdd = float(np.median(waves["vdd"]))
    clock = crossings(waves["t"], waves["clk"], vdd / 2)
    period = float(np.median(np.diff(clock)))
    rises = crossings(waves["t"], waves["xdut.chop"], vdd / 2)
    stray = np.count_nonzero((rises < on) | (rises > off))
    # chop is low when chop_en rises, so it rises at the first of every two clock edges
    expected = (np.count_nonzero((clock > on) & (clock < off)) + 1) // 2
    if stray or len(rises) != expected:
        raise ValueError(f"chop rises {len(rises)} times, {stray} of them outside chop_en's high time, "
                         f"{expected} expected inside")
    # a divider that turns over twice at one ph1 rise keeps the count but leaves a short pulse
    edges = np.sort(np.concatenate([rises, crossings(waves["t"], waves["xdut.chop"], vdd / 2, rising=False)]))
    if len(edges) > 1 and np.min(np.diff(edges)) < period / 2:
        raise ValueError(f"chop changes twice within {1e9 * np.min(np.diff(edges)):.3g} ns")
    # A single missed toggle only shifts the later rises by a period, which the count can miss,
    # so chop must also change at every ph1 while chop_en is high.
    holds = np.diff(np.concatenate([[on], edges[(edges > on) & (edges < off)], [off]]))
    if np.max(holds) > 1.5 * period:
        raise ValueError(f"chop holds for {1e9 * np.max(holds):.4g} ns while chop_en is high, so the divider missed a toggle")
    return len(rises)


def settling(instants, values, start, end, what):
    """Time from start until the bias and both common modes stay in their bands around the final values
    of the samples between start and end, and those final values. A change that moves nothing settles
    at the first sample after it."""
    inside = np.nonzero((instants > start) & (instants < end))[0]
    if len(inside) < 2 * WINDOW:
        raise ValueError(f"{what}: {len(inside)} samples, at least {2 * WINDOW} needed")
    final = {name: float(np.mean(wave[inside[-WINDOW:]])) for name, wave in values.items()}
    outside = np.zeros(len(inside), dtype=bool)
    for name, band in (("bias", BIAS_BAND), ("cm1", COMMON_MODE_BAND), ("cm2", COMMON_MODE_BAND)):
        outside |= np.abs(values[name][inside] - final[name]) > band
    late = np.nonzero(outside)[0]
    if len(late) and late[-1] >= len(inside) - WINDOW:
        raise ValueError(f"{what}: not settled before the final-value window")
    first = late[-1] + 1 if len(late) else 0
    return instants[inside[first]] - start, final


def window_range(instants, wave, start, end):
    """Range of the WINDOW-sample running mean of wave over the second half of the samples between
    start and end."""
    inside = np.nonzero((instants > start) & (instants < end))[0]
    half = wave[inside[len(inside) // 2:]]
    means = np.convolve(half, np.ones(WINDOW) / WINDOW, mode="valid")
    return float(np.max(means) - np.min(means))


def figures(waves):
    """Settling after each change, the larger of the two, and the moves of the final values."""
    instants, values = sampled(waves)
    on, off = changes(waves)
    toggles = chop_rises(waves, on, off)
    start_settle, before = settling(instants, values, waves["t"][0], on, "before chop_en rises")
    on_settle, chopped = settling(instants, values, on, off, "after chop_en rises")
    off_settle, after = settling(instants, values, off, waves["t"][-1], "after chop_en falls")
    return {"chop_rises": toggles,
            "start_settle_us": 1e6 * start_settle,
            "chop_on_settle_us": 1e6 * on_settle,
            "chop_off_settle_us": 1e6 * off_settle,
            "chop_settle_us": 1e6 * max(on_settle, off_settle),
            "bias_move_on_mv": 1e3 * (chopped["bias"] - before["bias"]),
            "bias_move_off_mv": 1e3 * (after["bias"] - chopped["bias"]),
            "cm1_move_on_mv": 1e3 * (chopped["cm1"] - before["cm1"]),
            "cm1_move_off_mv": 1e3 * (after["cm1"] - chopped["cm1"]),
            "cm2_move_on_mv": 1e3 * (chopped["cm2"] - before["cm2"]),
            "cm2_move_off_mv": 1e3 * (after["cm2"] - chopped["cm2"]),
            "out1_move_on_mv": 1e3 * (chopped["out1"] - before["out1"]),
            "out1_move_off_mv": 1e3 * (after["out1"] - chopped["out1"]),
            # the loop's idle pattern moves the same means within a segment
            "out1_window_range_mv": 1e3 * max(window_range(instants, values["out1"], start, end)
                                              for start, end in ((waves["t"][0], on), (on, off), (off, waves["t"][-1])))}


def main(argv):
    return post_main(argv, "chop_settle.py", "chop_settle.txt", figures, SIGNALS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
