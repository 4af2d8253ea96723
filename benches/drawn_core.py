"""Start values of the whole-circuit fixture on the drawn first integrator."""
import re

# start values below the first integrator's own instances (xdut.xint1.xrefpn.top)
INNER_START = re.compile(r"v\(xdut\.xint1\.(\w+(?:\.\w+)+)\)")


def flattened(fixture_text):
    """The fixture with its start values inside the first integrator under the extracted names.

    The extracted integrator1 is flat, and its nets take the schematic's paths with
    underscores (xrefpn_top). signoff renames the paths below a listed cell that a deck
    instantiates itself, but not below one inside the modulator, and ngspice stops on a
    path that does not exist.
    """
    return INNER_START.sub(lambda match: f"v(xdut.xint1.{match.group(1).replace('.', '_')})", fixture_text)


def is_extracted(netlist_text):
    """Whether the netlist's integrator1 is flat, as signoff writes an extracted cell."""
    inside, found = False, False
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "integrator1"]:
            inside, found = True, True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x") and words[-1] == "boot_switch":
            return False
    if not found:
        raise ValueError("the netlist holds no integrator1")
    return True
