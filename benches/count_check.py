"""Co-simulated ones counter against the analog bitstream of the same run."""
import os
import sys
from pathlib import Path

import numpy as np

from decimation import LATENCY, weights
from latch import disturbances
from waves import read_waves

SIGNALS = ["vdd", "countclk", "startsrc", "bit", "done", "a8", "a7", "a6", "a5", "a4", "a3", "a2", "a1", "a0"]
SETTLE_EDGES = 32
COUNT_EDGES = 256
# dac_bridge levels of the counter outputs
OUTPUT_HIGH = 1.0
# closer than this to the threshold at a counter edge, the bit is not a clean sample
MARGIN = 0.1
LATCH_SIGNALS = ["vdd", "xdut.strobe", "xdut.xcomp.ql", "xdut.xcomp.qbl"]
CHOP_SIGNALS = ["vdd", "xdut.chop"]
WORD_BITS = 22
DECIMATOR_SIGNALS = ["vdd", "countclk", "resetsrc", "bit", "wordvalid"] + [f"q{k}" for k in range(WORD_BITS - 1, -1, -1)]
# the decks run the decimator at R = 64
DECIMATOR_RATIO = 64
# the test-mode deck's second counter and its bitstream of 19 ones in every 32 cycles
KNOWN_SIGNALS = ["vdd", "countclk", "startsrc", "known", "knowndone"] + [f"b{k}" for k in range(8, -1, -1)]
KNOWN_ONES = 152


def load(path):
    """The counter waveforms that the deck wrote, as {signal: array} with the time under 't'."""
    return read_waves(path, SIGNALS)


def rising_edges(time, wave, level):
    """Times at which wave rises through level, interpolated between samples."""
    below = wave < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def counted_edges(waves):
    """Counter clock edges of the counted window."""
    time = waves["t"]
    vdd = float(np.median(waves["vdd"]))
    if not vdd > 0.5:
        raise ValueError(f"supply of {vdd:.3g} V")
    threshold = vdd / 2

    starts = rising_edges(time, waves["startsrc"], threshold)
    if len(starts) != 1:
        raise ValueError(f"start rises {len(starts)} times")
    edges = rising_edges(time, waves["countclk"], threshold)
    edges = edges[edges > starts[0]]

    # edge 0 leaves IDLE, the next 32 settle and the 256 after them are counted
    counted = edges[SETTLE_EDGES + 1:SETTLE_EDGES + 1 + COUNT_EDGES]
    if len(counted) < COUNT_EDGES:
        raise ValueError(f"the run has {len(edges)} counter edges after start, {SETTLE_EDGES + 1 + COUNT_EDGES} needed")
    return counted


def sampled_bits(waves, edges, vdd, what):
    """The analog bit at each edge as 0 or 1. A bit near the threshold is no clean sample."""
    levels = np.interp(edges, waves["t"], waves["bit"])
    unclear = np.abs(levels - vdd / 2) < MARGIN * vdd
    if np.any(unclear):
        raise ValueError(f"the bit is within {MARGIN * vdd:.3g} V of the threshold at {np.count_nonzero(unclear)} {what}")
    return (levels > vdd / 2).astype(np.int64)


def check(waves):
    """The counter's count, the bitstream's ones at the counted edges and their difference."""
    time = waves["t"]
    counted = counted_edges(waves)
    vdd = float(np.median(waves["vdd"]))
    ones = int(np.sum(sampled_bits(waves, counted, vdd, "counted edges")))

    finished = rising_edges(time, waves["done"], OUTPUT_HIGH / 2)
    if len(finished) != 1 or waves["done"][-1] < OUTPUT_HIGH / 2:
        raise ValueError(f"done rises {len(finished)} times and ends at {waves['done'][-1]:.3g} V")
    # an extra or lost edge in the counter moves done off the last counted edge
    half_period = (counted[-1] - counted[0]) / (COUNT_EDGES - 1) / 2
    if abs(finished[0] - counted[-1]) > half_period:
        raise ValueError(f"done rises at {finished[0]:.6g} s, not at the last counted edge at {counted[-1]:.6g} s")
    weights = [256, 128, 64, 32, 16, 8, 4, 2, 1]
    count = sum(weight * int(waves[f"a{8 - k}"][-1] > OUTPUT_HIGH / 2) for k, weight in enumerate(weights))
    return {"counter_count": count, "bitstream_ones": ones, "count_error": count - ones}


def latch_check(path, counted):
    """Counted decisions whose latch left a rail after settling, from the latch nodes of the same run."""
    waves = read_waves(path, LATCH_SIGNALS)
    vdd = float(np.median(waves["vdd"]))
    disturbed, worst = disturbances(waves["t"], waves["xdut.strobe"], waves["xdut.xcomp.ql"],
                                    waves["xdut.xcomp.qbl"], vdd, counted)
    return {"latch_disturbed": disturbed, "latch_excursion_pct": 100 * worst}


def chop_check(path, counted):
    """Rises of the chop phase between the first and last counted edges, which must come once every two
    edges when chop_en is high."""
    waves = read_waves(path, CHOP_SIGNALS)
    vdd = float(np.median(waves["vdd"]))
    if not vdd > 0.5:
        raise ValueError(f"supply of {vdd:.3g} V")
    rises = rising_edges(waves["t"], waves["xdut.chop"], vdd / 2)
    inside = int(np.count_nonzero((rises > counted[0]) & (rises < counted[-1])))
    expected = (len(counted) - 1) / 2
    if abs(inside - expected) > 1:
        raise ValueError(f"chop rises {inside} times over the counted window, {expected:g} expected")
    # two changes at one ph1 rise keep the count but leave a short pulse
    falls = rising_edges(waves["t"], -waves["xdut.chop"], -vdd / 2)
    edges = np.sort(np.concatenate([rises, falls]))
    period = (counted[-1] - counted[0]) / (len(counted) - 1)
    if len(edges) > 1 and np.min(np.diff(edges)) < period / 2:
        raise ValueError(f"chop changes twice within {1e9 * np.min(np.diff(edges)):.3g} ns")
    return {"chop_rises": inside}


def known_check(path):
    """The second counter's count on the bitstream of known count, minus its 152 ones. The bitstream is
    sampled at the counted edges as the modulator's is, so a stimulus out of place fails too."""
    waves = read_waves(path, KNOWN_SIGNALS)
    renamed = {name: waves[name] for name in ("t", "vdd", "countclk", "startsrc")}
    renamed.update({"bit": waves["known"], "done": waves["knowndone"]})
    renamed.update({f"a{k}": waves[f"b{k}"] for k in range(9)})
    figures = check(renamed)
    if figures["bitstream_ones"] != KNOWN_ONES:
        raise ValueError(f"the known bitstream has {figures['bitstream_ones']} ones at the counted edges, "
                         f"{KNOWN_ONES} expected")
    return {"known_count": figures["counter_count"], "known_error": figures["counter_count"] - KNOWN_ONES}


def decimator_check(path, ratio=DECIMATOR_RATIO):
    """The co-simulated decimator's words against the sinc3 convolution of the analog bitstream at the
    decimator's own edges, and the density of its last valid word."""
    waves = read_waves(path, DECIMATOR_SIGNALS)
    time = waves["t"]
    vdd = float(np.median(waves["vdd"]))
    if not vdd > 0.5:
        raise ValueError(f"supply of {vdd:.3g} V")
    threshold = vdd / 2

    # every clock edge after the reset's release takes one bit
    releases = rising_edges(time, waves["resetsrc"], threshold)
    if len(releases) != 1:
        raise ValueError(f"the reset rises {len(releases)} times")
    edges = rising_edges(time, waves["countclk"], threshold)
    edges = edges[edges > releases[0]]
    bits = sampled_bits(waves, edges, vdd, "decimator edges")

    # each word is read halfway through its valid cycle
    starts = rising_edges(time, waves["wordvalid"], OUTPUT_HIGH / 2)
    if len(starts) == 0:
        raise ValueError("the decimator put out no valid word")
    period = float(np.median(np.diff(edges)))
    taps = weights(ratio)
    words, expected = [], []
    for start in starts:
        clocked = int(np.count_nonzero(edges < start))
        end = clocked - LATENCY
        if end < len(taps):
            raise ValueError(f"a valid word after {clocked} edges, before {len(taps)} bits had come")
        sample = start + period / 4
        word = sum(int(np.interp(sample, time, waves[f"q{k}"]) > OUTPUT_HIGH / 2) << k for k in range(WORD_BITS))
        words.append(word)
        expected.append(int(np.dot(taps[::-1], bits[end - len(taps):end])))
    wrong = sum(word != value for word, value in zip(words, expected))
    return {"decimated_words": len(words), "decimator_wrong_words": wrong,
            "decimator_error": words[-1] - expected[-1], "decimated_density": words[-1] / ratio ** 3}


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    arguments = [argument for argument in argv[1:] if argument not in ("--latch", "--decimator", "--chop", "--known")]
    path = Path(arguments[0]) if arguments else folder / "counter.txt"
    try:
        waves = load(path)
        figures = check(waves)
        # the whole-circuit decks write the latch nodes beside the counter's waveforms
        if "--latch" in argv[1:]:
            figures.update(latch_check(path.with_name("latch.txt"), counted_edges(waves)))
        # and the density deck the co-simulated decimator's words
        if "--decimator" in argv[1:]:
            figures.update(decimator_check(path.with_name("decimator.txt")))
        # and the chopped density deck the chop phase
        if "--chop" in argv[1:]:
            figures.update(chop_check(path.with_name("chop.txt"), counted_edges(waves)))
        # and the test-mode deck its second counter on the bitstream of known count
        if "--known" in argv[1:]:
            figures.update(known_check(path.with_name("known.txt")))
    except ValueError as error:
        print(f"count check failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
