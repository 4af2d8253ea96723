"""The drawn core's extracted netlist with its parallel fingers merged into one device each.

    python3 scripts/merge_fingers.py build/extracted/integrator1.spice build/merged/integrator1.spice
"""
import argparse
import sys

TRANSISTORS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
JUNCTION = ("ad", "pd", "as", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """(name, drain, gate, source, body, model, sizes) of a kit transistor line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "xX" or not words[5].startswith(TRANSISTORS):
        return None
    sizes = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{words[0]}: unexpected word {word!r} after the model")
        key, text = word.split("=", 1)
        sizes[key.lower()] = text
    for key in ("w", "l") + JUNCTION:
        if key not in sizes:
            raise MergeError(f"{words[0]} has no {key}")
    for key in ("m", "mult", "nf"):
        if key in sizes and value(sizes[key]) != 1:
            raise MergeError(f"{words[0]} has {key}={sizes[key]}; Magic writes each finger once")
    return words[0], words[1], words[2], words[3], words[4], words[5], sizes


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    """A SPICE number, with its scale suffix (Magic writes 1.12266k)."""
    lower = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if lower.endswith(suffix):
            try:
                return float(lower[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lower)
    except ValueError:
        raise MergeError(f"{text!r} is not a number") from None


def number(text):
    return f"{value(text):.6g}"


def merge(text):
    """The merged netlist's text and (transistors in, devices out, dummies left out).

    Fingers in parallel share subcircuit, model, gate, body, length and width, and have their
    drains and sources on the same two nets. Each group becomes one device with the widths
    summed and nf the finger count, so the model still bins on the finger's width, and each
    net keeps the sum of its fingers' junctions, on whichever side of a finger it was. A
    device with all four terminals on one net carries nothing and is left out, as LVS leaves
    it out. Every other line, the capacitors among them, is kept as it is.
    """
    lines = logical_lines(text)
    groups, order, out = {}, [], []
    dummies = count = 0
    subcircuit = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1] if len(words) > 1 else ""
        device = transistor(line)
        if device is None:
            out.append(line)
            continue
        count += 1
        name, drain, gate, source, body, model, sizes = device
        if drain == gate == source == body:
            dummies += 1
            continue
        key = (subcircuit, model, gate, body, frozenset((drain, source)), number(sizes["l"]), number(sizes["w"]))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
            order.append(key)
            out.append(key)
        groups[key]["fingers"].append((drain, source, sizes))

    def written(key):
        group = groups[key]
        _, model, gate, body, _, length, width = key
        drain, source = group["drain"], group["source"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger_drain, finger_source, sizes in group["fingers"]:
            area[finger_drain] += value(sizes["ad"])
            perimeter[finger_drain] += value(sizes["pd"])
            area[finger_source] += value(sizes["as"])
            perimeter[finger_source] += value(sizes["ps"])
        fingers = len(group["fingers"])
        if drain == source:
            # a transistor used as a capacitor: both sides on one net, whose junctions are all of them
            drain_area, drain_perimeter = area[drain] / 2, perimeter[drain] / 2
            source_area, source_perimeter = drain_area, drain_perimeter
        else:
            drain_area, drain_perimeter = area[drain], perimeter[drain]
            source_area, source_perimeter = area[source], perimeter[source]
        return (f"{group['name']} {drain} {gate} {source} {body} {model} w={float(width) * fingers:.6g} l={length}"
                f" nf={fingers} ad={drain_area:.6g} pd={drain_perimeter:.6g} as={source_area:.6g}"
                f" ps={source_perimeter:.6g}")

    result = [written(item) if isinstance(item, tuple) else item for item in out]
    return "\n".join(result) + "\n", (count, len(order), dummies)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("extracted", help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("merged", help="where the merged netlist goes")
    args = parser.parse_args(argv)
    with open(args.extracted) as stream:
        text = stream.read()
    try:
        merged, (count, devices, dummies) = merge(text)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if count == 0:
        print(f"merge_fingers: {args.extracted} holds no kit transistor", file=sys.stderr)
        return 1
    head = (f"* Generated by scripts/merge_fingers.py from {args.extracted}: {count} extracted transistors "
            f"written as {devices} devices, {dummies} tied-off dummies left out\n")
    with open(args.merged, "w") as stream:
        stream.write(head + merged)
    print(f"{args.merged}: {count} transistors as {devices} devices, {dummies} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
