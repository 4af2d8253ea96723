"""Coupling of each ota1 chopper node to chop, chopb and its opposite half, from an extracted netlist.

    python3 scripts/chopper_couplings.py build/extracted_ota1/ota1.spice
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

from merge_fingers import logical_lines

ROOT = Path(__file__).resolve().parents[1]
TRANSISTORS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class CouplingError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    lower = text.lower()
    for suffix, scale in SUFFIXES.items():
        if lower.endswith(suffix):
            try:
                return float(lower[: -len(suffix)]) * scale
            except ValueError:
                break
    try:
        return float(lower)
    except ValueError:
        raise CouplingError(f"{text!r} is not a number") from None


def subcircuit(text, name):
    """(ports, body lines as word lists) of one subcircuit of a netlist."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise CouplingError(f"subcircuit {name} is defined twice")
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise CouplingError(f"no subcircuit {name}")
    return ports, body


def switches(body, gates):
    """(instance, first channel net, second channel net, gate) of every transistor driven by one of gates."""
    found = []
    for words in body:
        if words[0][:1] in "xXmM" and len(words) > 5 and words[5].startswith(TRANSISTORS) and words[2] in gates:
            found.append((words[0], words[1], words[3], words[2]))
    return found


def choppers(schematic_text, cell, chop, chopb):
    """Each chopper of the schematic as (name of its first switch, two pairs of nets), in schematic order.
    Each pair is (first half, second half).

    A chopper is four switches on two sides, two straight on one gate and two crossed on the
    other. The first switch listed names the first half on both sides.
    """
    _, body = subcircuit(schematic_text, cell)
    found = switches(body, (chop, chopb))
    if not found:
        raise CouplingError(f"{cell} has no transistor driven by {chop} or {chopb}")

    groups = []
    for switch in found:
        nets = {switch[1], switch[2]}
        joined = [group for group in groups if group["nets"] & nets]
        group = {"nets": set(nets), "switches": [switch]}
        for other in joined:
            group["nets"] |= other["nets"]
            group["switches"] = other["switches"] + group["switches"]
            groups.remove(other)
        groups.append(group)
    groups.sort(key=lambda group: min(found.index(switch) for switch in group["switches"]))

    result = []
    for group in groups:
        listed = sorted(group["switches"], key=found.index)
        names = ", ".join(switch[0] for switch in listed)
        on_gate = defaultdict(list)
        for switch in listed:
            on_gate[switch[3]].append(switch)
        if len(listed) != 4 or len(group["nets"]) != 4 or sorted(len(s) for s in on_gate.values()) != [2, 2]:
            raise CouplingError(f"switches {names} do not form a chopper of four switches on four nets")
        name, first_a, first_b, gate = listed[0]
        straight = [switch for switch in on_gate[gate] if switch is not listed[0]][0]
        crossed = [switch for other, items in on_gate.items() if other != gate for switch in items]
        side_b = {first_b} | {net for switch in crossed for net in switch[1:3] if first_a in switch[1:3]} - {first_a}
        if len(side_b) != 2:
            raise CouplingError(f"switches {names} do not cross between two sides")
        second_b = (side_b - {first_b}).pop()
        second_a = ({straight[1], straight[2]} - {second_b}).pop()
        if second_b not in straight[1:3] or second_a in (first_a, first_b):
            raise CouplingError(f"switches {names} do not cross between two sides")
        result.append((name, ((first_a, second_a), (first_b, second_b))))
    return result


def port_pairs(schematic_text, cell, taken):
    """Pairs of the cell's ports that differ only in a last p and n (outp and outn), less those in taken."""
    ports, _ = subcircuit(schematic_text, cell)
    return [(port, port[:-1] + "n") for port in ports
            if port.endswith("p") and port[:-1] + "n" in ports and port not in taken]


def couplings(extracted_text, cell):
    """(nets of the extracted cell, {frozenset of two nets: capacitance in F}), repeated pairs added up."""
    ports, body = subcircuit(extracted_text, cell)
    nets = set(ports)
    capacitance = defaultdict(float)
    for words in body:
        if words[0].startswith("."):
            continue
        if words[0][:1] in "cC":
            if len(words) < 4:
                raise CouplingError(f"capacitor {words[0]} has no value")
            first, second = words[1], words[2]
            farads = value(words[3].split("=", 1)[-1])
            nets.update((first, second))
            if first != second:
                capacitance[frozenset((first, second))] += farads
        elif words[0][:1] in "xXmM":
            nets.update(word for word in words[1:] if "=" not in word)
    return nets, dict(capacitance)


def table(pairs, nets, capacitance, chop, chopb):
    """One row for each (source, (first, second)) of pairs: the source, the two nets, for chop and chopb the
    coupling of each half and the first's minus the second's, then the coupling between the halves, in F."""
    wanted = {chop, chopb} | {net for _, pair in pairs for net in pair}
    missing = sorted(wanted - nets)
    if missing:
        raise CouplingError(f"the extracted netlist has no net {', '.join(missing)}")

    def between(first, second):
        return capacitance.get(frozenset((first, second)), 0.0)

    rows = []
    for source, (first, second) in pairs:
        row = {"source": source, "first": first, "second": second}
        for target in (chop, chopb):
            row[target] = (between(first, target), between(second, target), between(first, target) - between(second, target))
        row["halves"] = between(first, second)
        rows.append(row)
    return rows


def mirrored(pairs, nets, capacitance):
    """Every other coupling of the halves of each (source, (first, second)) of pairs, the second half's taken to
    the mirror of the first's net (foldp's coupling to cascsn beside foldn's to cascsp), as (first, second, net,
    mirror net, first's, second's, difference) in F, largest difference first. A net in no pair is its own
    mirror, chop and chopb among them."""
    pairs = [pair for _, pair in pairs]
    mirror = {}
    for first, second in pairs:
        mirror[first], mirror[second] = second, first
    wanted = {net for pair in pairs for net in pair}
    missing = sorted(wanted - nets)
    if missing:
        raise CouplingError(f"the extracted netlist has no net {', '.join(missing)}")

    neighbours = defaultdict(set)
    for key in capacitance:
        first, second = tuple(key)
        neighbours[first].add(second)
        neighbours[second].add(first)

    # A coupling between two chopper nodes belongs to both their pairs, so it is listed once
    rows, listed = [], set()
    for first, second in pairs:
        others = neighbours[first] | {mirror.get(net, net) for net in neighbours[second]}
        for net in sorted(others - {first, second}):
            partner = mirror.get(net, net)
            if partner in (first, second):
                continue
            key = frozenset((frozenset((first, net)), frozenset((second, partner))))
            if key in listed:
                continue
            listed.add(key)
            ours = capacitance.get(frozenset((first, net)), 0.0)
            theirs = capacitance.get(frozenset((second, partner)), 0.0)
            rows.append((first, second, net, partner, ours, theirs, ours - theirs))
    rows.sort(key=lambda row: -abs(row[6]))
    return rows


def markdown(rows, chop, chopb):
    heading = ["Switched by", "First half", "Second half",
               f"To {chop}, first (fF)", f"To {chop}, second (fF)", f"{chop} difference (fF)",
               f"To {chopb}, first (fF)", f"To {chopb}, second (fF)", f"{chopb} difference (fF)",
               "Between halves (fF)"]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for row in rows:
        cells = [row["source"], row["first"], row["second"]]
        for target in (chop, chopb):
            first, second, difference = row[target]
            cells += [f"{first * 1e15:.4f}", f"{second * 1e15:.4f}", f"{difference * 1e15:+.4f}"]
        cells.append(f"{row['halves'] * 1e15:.4f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def mirrored_markdown(rows):
    heading = ["First half", "Second half", "Net of the first", "Net of the second",
               "First (fF)", "Second (fF)", "Difference (fF)"]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for first, second, net, partner, ours, theirs, difference in rows:
        lines.append(f"| {first} | {second} | {net} | {partner} | {ours * 1e15:.4f} | {theirs * 1e15:.4f} "
                     f"| {difference * 1e15:+.4f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="extracted netlist of the cell")
    parser.add_argument("--schematic", default=str(ROOT / "spice" / "ota1.spice"), help="schematic that names the choppers")
    parser.add_argument("--cell", default="ota1")
    parser.add_argument("--chop", default="chop")
    parser.add_argument("--chopb", default="chopb")
    parser.add_argument("--pair", action="append", default=[], metavar="FIRST,SECOND",
                        help="another pair of nets to list (the cell's port pairs, such as outp and outn, are listed anyway)")
    parser.add_argument("--every", action="store_true",
                        help="also list every other coupling of each half beside its mirror, largest difference first")
    args = parser.parse_args(argv[1:])
    try:
        schematic = Path(args.schematic).read_text()
        pairs = [(name, pair) for name, both in choppers(schematic, args.cell, args.chop, args.chopb) for pair in both]
        taken = {net for _, pair in pairs for net in pair}
        pairs += [("port", pair) for pair in port_pairs(schematic, args.cell, taken)]
        for text in args.pair:
            names = text.split(",")
            if len(names) != 2 or not all(names):
                raise CouplingError(f"--pair {text!r} is not two nets")
            pairs.append(("asked", tuple(names)))
        nets, capacitance = couplings(Path(args.extracted).read_text(), args.cell)
        rows = table(pairs, nets, capacitance, args.chop, args.chopb)
        others = mirrored(pairs, nets, capacitance) if args.every else None
    except (OSError, CouplingError) as error:
        print(f"chopper_couplings.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(rows, args.chop, args.chopb))
    if others is not None:
        sys.stdout.write("\n" + mirrored_markdown(others))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
