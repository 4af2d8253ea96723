"""Missing, extra and misplaced toggles of the chop phase against the registered chop_en."""
import sys

import numpy as np

from latch import crossings
from waves import post_main, read_waves

SIGNALS = ["vdd", "chop_en", "ph1", "ph2", "chop", "chopb"]
# A change of chop_en this close to the ph2 fall that takes it may be taken either way, since
# the register needs about half a nanosecond of setup at ss and 1.62 V.
GUARD = 1.5e-9


def edges(time, wave, level):
    """Every crossing of level, in time order."""
    return np.sort(np.concatenate([crossings(time, wave, level), crossings(time, wave, level, rising=False)]))


def figures(waves):
    """Count the errors cycle by cycle. The cycle after each ph2 fall must hold exactly one chop toggle if
    chop_en was high at the ph2 fall before it, and otherwise one toggle if chop was high (the return to
    the straight state) and none if it was low. Each toggle must lie between that ph2 fall and the next
    ph1 fall, and chopb must end every cycle opposite to chop."""
    vdd = float(np.median(waves["vdd"]))
    if not vdd > 0.5:
        raise ValueError(f"supply of {vdd:.3g} V")
    half = vdd / 2
    time = waves["t"]

    takes = crossings(time, waves["ph2"], half, rising=False)
    ph1_falls = crossings(time, waves["ph1"], half, rising=False)
    if len(takes) < 4:
        raise ValueError(f"{len(takes)} falls of ph2 in the run, at least 4 needed")
    if waves["chop_en"][0] > half or waves["chop"][0] > half:
        raise ValueError("chop_en and chop must start low")
    enable_changes = edges(time, waves["chop_en"], half)
    toggles = edges(time, waves["chop"], half)

    def level(name, instant):
        return bool(np.interp(instant, time, waves[name]) > half)

    # nothing may toggle before chop_en is first taken
    errors = {"missing": 0, "extra": int(np.count_nonzero(toggles < takes[1])), "misplaced": 0, "complement": 0}
    enabled_cycles = 0
    unclear = 0
    delays = []
    for index in range(1, len(takes) - 1):
        start, end = takes[index], takes[index + 1]
        taken = takes[index - 1]
        close = np.any(np.abs(enable_changes - taken) < GUARD)
        unclear += int(close)
        enabled = {level("chop_en", taken)} if not close else {False, True}
        enabled_cycles += int(True in enabled and not close)
        was_high = level("chop", start)
        allowed = sorted({1 if state else int(was_high) for state in enabled})
        seen = toggles[(toggles >= start) & (toggles < end)]
        if len(seen) < allowed[0]:
            errors["missing"] += allowed[0] - len(seen)
        elif len(seen) > allowed[-1]:
            errors["extra"] += len(seen) - allowed[-1]
        later = ph1_falls[ph1_falls > start]
        if len(later) == 0:
            raise ValueError(f"no fall of ph1 after the ph2 fall at {start * 1e6:.4g} us")
        errors["misplaced"] += int(np.count_nonzero(seen > later[0]))
        delays += list(seen - start)
        if level("chop", end) == level("chopb", end):
            errors["complement"] += 1

    if len(enable_changes) < 2 or enabled_cycles == 0:
        raise ValueError(f"chop_en changed {len(enable_changes)} times and was taken high in {enabled_cycles} cycles")
    return {"toggle_errors": sum(errors.values()),
            "missing_toggles": errors["missing"],
            "extra_toggles": errors["extra"],
            "misplaced_toggles": errors["misplaced"],
            "complement_errors": errors["complement"],
            "toggles": len(toggles),
            "enabled_cycles": enabled_cycles,
            "unclear_takes": unclear,
            "enable_changes": len(enable_changes),
            "toggle_delay_max_ns": 1e9 * max(delays) if delays else 0.0}


def main(argv):
    return post_main(argv, "chop_divider.py", "chop_divider.txt", figures, SIGNALS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
