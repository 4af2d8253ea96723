"""Couplings of each half-circuit net of an extracted cell beside its twin on the other half.

    python3 scripts/half_couplings.py build/signoff/integrator1/netlists/integrator1.spice --top 20
"""
import argparse
import fnmatch
import sys
from pathlib import Path

from chopper_couplings import CouplingError, couplings, mirrored

# nets that end in p or n but have no twin
OWN_MIRRORS = ("vrefp", "vrefn", "xota_vbn")

# nets that move with a clock, as glob patterns
SWITCHING = ("ph1", "ph1n", "ph1d", "ph1db", "ph2", "ph2b", "chop", "chopb", "strobe", "dp", "dn",
             "gatep", "gaten", "done[pn]", "xdriver[pn]_*", "sample", "samplemid", "s1off*",
             "isolate*", "teston*", "testoff", "xrefp[pn]_*", "xcmfb_xout[pn]_*", "xcmfb_xvocm[pn]_*")


def twin(net, nets, own=OWN_MIRRORS):
    """The net of the other half: one name part (between underscores) with its last p and n
    exchanged, where exactly one such name is in nets, else the net itself."""
    if net in own:
        return net
    parts = net.split("_")
    found = []
    for index, part in enumerate(parts):
        if part[-1:] in ("p", "n"):
            swapped = part[:-1] + {"p": "n", "n": "p"}[part[-1]]
            name = "_".join(parts[:index] + [swapped] + parts[index + 1:])
            if name in nets and name not in own:
                found.append(name)
    return found[0] if len(found) == 1 else net


def half_pairs(nets, own=OWN_MIRRORS):
    """Every (first, second) pair of twins in nets, the first being the one whose changed name part ends in p."""
    pairs = set()
    for net in nets:
        other = twin(net, nets, own)
        if other != net and twin(other, nets, own) == net:
            first, second = sorted((net, other), key=lambda name: _p_first(name, other if name == net else net))
            pairs.add((first, second))
    return sorted(pairs)


def _p_first(name, partner):
    for mine, theirs in zip(name, partner):
        if mine != theirs:
            return 0 if mine == "p" else 1
    return 0


def switching(net, patterns=SWITCHING):
    return any(fnmatch.fnmatchcase(net, pattern) for pattern in patterns)


def listing(text, cell, own=OWN_MIRRORS, patterns=SWITCHING, only=None):
    """Rows (first, second, net, twin net, first's, second's, difference in F, switched) of every
    coupling of a half-circuit net beside its twin's, largest difference first. A coupling is
    switched where either of its nets moves with a clock. only limits the pairs to those whose
    first net is in it."""
    nets, capacitance = couplings(text, cell)
    pairs = half_pairs(nets, own)
    if only is not None:
        missing = sorted(set(only) - {first for first, _ in pairs})
        if missing:
            raise CouplingError(f"no twin found for {', '.join(missing)}")
        pairs = [pair for pair in pairs if pair[0] in only]
    if not pairs:
        raise CouplingError(f"{cell} has no pair of twin nets")

    # chopper_couplings takes a net in no pair as its own mirror, so pairs carry every twin
    every = [("half", pair) for pair in half_pairs(nets, own)]
    wanted = {pair for pair in pairs}
    rows = []
    for row in mirrored(every, nets, capacitance):
        first, second, net, partner = row[:4]
        if (first, second) not in wanted and (net, partner) not in wanted and (partner, net) not in wanted:
            continue
        rows.append(row + (any(switching(name, patterns) for name in (first, second, net, partner)),))
    return rows


def markdown(rows):
    heading = ["First half", "Second half", "To (first)", "To (second)", "First (fF)", "Second (fF)",
               "Difference (fF)", "Switching"]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for first, second, net, partner, ours, theirs, difference, switched in rows:
        lines.append(f"| {first} | {second} | {net} | {partner} | {ours * 1e15:.4f} | {theirs * 1e15:.4f} "
                     f"| {difference * 1e15:+.4f} | {'yes' if switched else ''} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="extracted netlist of the cell")
    parser.add_argument("--cell", default="integrator1")
    parser.add_argument("--top", type=int, default=0, help="list only the largest differences")
    parser.add_argument("--net", action="append", metavar="NET",
                        help="list only the pairs whose first half is NET (sump, topp)")
    args = parser.parse_args(argv[1:])
    try:
        rows = listing(Path(args.extracted).read_text(), args.cell, only=args.net)
    except (OSError, CouplingError) as error:
        print(f"half_couplings.py: {error}", file=sys.stderr)
        return 1
    if args.top:
        rows = rows[: args.top]
    sys.stdout.write(markdown(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
