"""Hold of the comparator's SR latch between its decisions."""
import numpy as np

# a latch node further than this share of vdd off its rail has been disturbed
RAIL_SHARE = 0.1


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, interpolated between samples."""
    sign = 1 if rising else -1
    below = sign * wave < sign * level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def hold_windows(time, strobe, q, qb, vdd, samples):
    """For each sample time: the start and end of the latch's hold, and whether q is high.

    While the strobe is high the StrongARM's outputs set or reset the latch, so the decision
    is the latch's state as the strobe starts to fall (through 90 % of vdd). From there the
    latch holds it alone until the next strobe rises through 10 % of vdd, which covers the ph2
    in which the DAC applies it. Each sample lies in one such hold. A state that is not at
    the rails when the hold starts is undecided (None).
    """
    falls = crossings(time, strobe, (1 - RAIL_SHARE) * vdd, rising=False)
    rises = crossings(time, strobe, RAIL_SHARE * vdd)
    high, low = (1 - RAIL_SHARE) * vdd, RAIL_SHARE * vdd
    windows = []
    for sample in samples:
        earlier = falls[falls < sample]
        if len(earlier) == 0:
            raise ValueError(f"no strobe falls before the sample at {sample * 1e6:.4g} us")
        start = earlier[-1]
        later = rises[rises > start]
        end = later[0] if len(later) else time[-1]
        if end < sample:
            raise ValueError(f"the strobe rises between the hold at {start * 1e6:.4g} us and its sample")
        q_start, qb_start = np.interp(start, time, q), np.interp(start, time, qb)
        if q_start > high and qb_start < low:
            windows.append((start, end, True))
        elif qb_start > high and q_start < low:
            windows.append((start, end, False))
        else:
            windows.append((start, end, None))
    return windows


def disturbances(time, strobe, q, qb, vdd, samples):
    """Counted decisions in which q or qb leaves its rail during the hold, and the worst excursion.

    The excursion is the largest distance of either node from its rail inside a hold, as a
    share of vdd. An undecided hold counts as disturbed with an excursion of one half.
    """
    if not vdd > 0.5:
        raise ValueError(f"supply of {vdd:.3g} V")
    count, worst = 0, 0.0
    for start, end, q_high in hold_windows(time, strobe, q, qb, vdd, samples):
        if q_high is None:
            count += 1
            worst = max(worst, 0.5)
            continue
        inside = (time >= start) & (time <= end)
        high_node, low_node = (q, qb) if q_high else (qb, q)
        excursion = max(float(np.max(vdd - high_node[inside])), float(np.max(low_node[inside]))) / vdd
        worst = max(worst, excursion)
        if excursion > RAIL_SHARE:
            count += 1
    return count, worst

