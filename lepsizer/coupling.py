"""Capacitance that bypasses R8 and R9 in an extracted biquad, and the wiring of its virtual grounds.

Each femtofarad from HP or LP into A1-, or from BP into A2-, moves the band-pass centre gain by about
0.025 %. Rz1 and Rz2 are two kilohms against the megaohms of R8 and R9, so m1 counts as A1- and m2 as
A2-. Magic's "rc" extraction splits a net into pieces named NET__something, which count as NET.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lepsizer import netlist

CELL = "biquad"

# virtual grounds and the nets that count as each
GROUPS = {"n0": ("n0",), "p0": ("p0",), "n1": ("n1", "m1"), "n2": ("n2", "m2")}

# coupling: output, virtual ground, weight in the net, the model's element
COUPLINGS = {
    "hp_n1": ("hp", "n1", -1, "Chn1"),
    "bp_n2": ("bp", "n2", -1, "Cbn2"),
    "lp_n1": ("lp", "n1", +1, "Cln1"),
}

# wiring the model adds to an element or draws as one: net or ground, virtual ground, the model's element
PARALLEL = {
    "bp_n1": ("bp", "n1", "C1"),
    "lp_n2": ("lp", "n2", "C2"),
    "lp_n0": ("lp", "n0", "Cx"),
    "hp_n0": ("hp", "n0", "Chn0"),
    "hp_n2": ("hp", "n2", "Chn2"),
    "n0_n1": ("n0", "n1", "Cn0n1"),
    "n0_n2": ("n0", "n2", "Cn0n2"),
}

# chains whose inner nodes add to the body capacitance: start, end, the model's element
CHAINS = {"r8": ("hp", "n1", "Cp8"), "r9": ("bp", "n2", "Cp9")}

# nodes of a trim cell's segments, as flattened from its instance: the HP end of segment 6 down to segment 0's
TAPS = {"r8": "xt1", "r9": "xt2"}
TAP_NODES = {6: "f", **{bit: f"tap{bit}" for bit in range(6)}}

NEEDED = ("HP", "BP", "LP", "n1", "n2", "m1", "m2", "n0", "p0")

# nodes of the two-terminal and four-terminal elements; other letters read like X lines
TWO_NODES = set("cdilrv")
FOUR_NODES = set("egm")


class CouplingError(ValueError):
    pass


@dataclass
class Couplings:
    """Couplings and wiring capacitance of the virtual grounds, in fF."""
    hp_n1_ff: float
    bp_n2_ff: float
    lp_n1_ff: float
    wiring_n0_ff: float
    wiring_p0_ff: float
    wiring_n1_ff: float
    wiring_n2_ff: float
    bp_n1_ff: float = 0.0
    lp_n2_ff: float = 0.0
    lp_n0_ff: float = 0.0
    hp_n0_ff: float = 0.0
    hp_n2_ff: float = 0.0
    n0_n1_ff: float = 0.0
    n0_n2_ff: float = 0.0
    wiring_r8_ff: float = 0.0
    wiring_r9_ff: float = 0.0
    # wiring of each trim segment's HP end, by chain and bit; the chain's own figure leaves them out
    taps: dict = field(default_factory=dict)

    @property
    def net_ff(self):
        """C(LP, A1-) - C(HP, A1-) - C(BP, A2-), the sum that moves the centre gain."""
        return sum(weight * getattr(self, f"{name}_ff") for name, (_, _, weight, _) in COUPLINGS.items())

    def figures(self):
        figures = {f"c_{name}_ff": getattr(self, f"{name}_ff") for name in COUPLINGS}
        figures["net_ff"] = self.net_ff
        figures.update({f"wiring_{group}_ff": getattr(self, f"wiring_{group}_ff") for group in GROUPS})
        figures.update({f"c_{name}_ff": getattr(self, f"{name}_ff") for name in PARALLEL})
        figures.update({f"wiring_{name}_ff": getattr(self, f"wiring_{name}_ff") for name in CHAINS})
        figures.update({f"wiring_{name}_tap{bit}_ff": value for (name, bit), value in sorted(self.taps.items())})
        return figures


def net_of(node):
    """The net of a node, in lower case as ngspice reads it."""
    net = node.split("__", 1)[0]
    return (net or node).lower()


def nodes_of(words, where):
    letter = words[0][0].lower()
    positional = [word for word in words if "=" not in word]
    if letter in TWO_NODES:
        nodes = words[1:3]
        count = 2
    elif letter in FOUR_NODES:
        nodes = words[1:5]
        count = 4
    else:
        nodes = positional[1:-1]
        count = 1
    if len(nodes) < count:
        raise CouplingError(f"{where}: cannot read the nodes of '{' '.join(words)[:60]}'")
    return nodes


def capacitor(words, where):
    """Nets and value in fF of a C line."""
    if len(words) != 4:
        raise CouplingError(f"{where}: cannot read '{' '.join(words)[:60]}' as NAME NODE NODE VALUE")
    try:
        value = netlist.number(words[3])
    except netlist.NetlistError:
        raise CouplingError(f"{where}: cannot read the value '{words[3]}' of {words[0]}") from None
    if not 0 <= value < math.inf:
        raise CouplingError(f"{where}: {words[0]} = {words[3]} is not a capacitance")
    return net_of(words[1]), net_of(words[2]), value * 1e15


def cell_lines(text, cell, source):
    """Logical lines of .subckt CELL, each with its line number."""
    try:
        lines = netlist.logical_lines(text)
    except netlist.NetlistError as error:
        raise CouplingError(f"{source}: {error}") from None
    found, inside, body = 0, False, []
    for line_number, line in lines:
        words = line.split()
        card = words[0].lower()
        if card == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if inside:
                raise CouplingError(f"{source}:{line_number}: .subckt {cell} inside itself")
            found += 1
            inside = True
            body.append((line_number, line))
        elif inside and card == ".ends":
            inside = False
        elif inside and card.startswith("."):
            raise CouplingError(f"{source}:{line_number}: cannot read '{line[:60]}' inside .subckt {cell}")
        elif inside:
            body.append((line_number, line))
    if found == 0:
        raise CouplingError(f"{source} has no .subckt {cell}")
    if found > 1:
        raise CouplingError(f"{source} holds .subckt {cell} {found} times")
    if inside:
        raise CouplingError(f"{source}: .subckt {cell} has no .ends")
    return body


def couplings(text, cell=CELL, source="netlist"):
    group_of = {net: group for group, nets in GROUPS.items() for net in nets}
    between, wiring, present = {}, dict.fromkeys(GROUPS, 0.0), set()
    resistors, capacitors = [], []

    for line_number, line in cell_lines(text, cell, source):
        words = line.split()
        where = f"{source}:{line_number}"

        # ports and nodes
        if words[0].lower() == ".subckt":
            present.update(net_of(word) for word in words[2:] if "=" not in word)
            continue
        nodes = nodes_of(words, where)
        present.update(net_of(node) for node in nodes)
        positional = [word for word in words if "=" not in word]
        if words[0][0].lower() == "x" and positional[-1].lower() == "rppd":
            resistors.append((net_of(nodes[0]), net_of(nodes[1])))
        if words[0][0].lower() != "c":
            continue

        # capacitors
        first, second, value = capacitor(words, where)
        capacitors.append((first, second, value))
        sides = group_of.get(first, first), group_of.get(second, second)
        if sides[0] == sides[1]:
            continue
        between[sides] = between.get(sides, 0.0) + value
        for side in sides:
            if side in wiring:
                wiring[side] += value

    missing = [net for net in NEEDED if net.lower() not in present]
    if missing:
        raise CouplingError(f"{', '.join(missing)} not in .subckt {cell} of {source}")

    values = {}
    pairs = {name: (output, group) for name, (output, group, *_) in [*COUPLINGS.items(), *PARALLEL.items()]}
    for name, (output, group) in pairs.items():
        values[f"{name}_ff"] = between.get((output, group), 0.0) + between.get((group, output), 0.0)
    values.update({f"wiring_{group}_ff": value for group, value in wiring.items()})
    taps = {}
    for name, (start, end, _) in CHAINS.items():
        inner = chain_nodes(resistors, start, end, set(group_of) | {start, end})
        # a capacitance between two inner nodes lies across part of the chain and counts nowhere
        chain = set(inner)
        for bit, node in TAP_NODES.items():
            net = f"{TAPS[name]}_{node}"
            if net in inner:
                inner.discard(net)
                taps[name, bit] = sum(value for first, second, value in capacitors
                                      if (first == net and second not in chain) or (second == net and first not in chain))
        held = [key for key in taps if key[0] == name]
        if held and len(held) != len(TAP_NODES):
            raise CouplingError(f"the chain of {name.upper()} holds only some of its trim cell's segment nodes")
        values[f"wiring_{name}_ff"] = sum(value for first, second, value in capacitors
                                          if (first in inner and second not in chain)
                                          or (second in inner and first not in chain))
    return Couplings(**values, taps=taps)


def chain_nodes(resistors, start, end, named):
    """Inner nets of the rppd chain from start to end, each joining two resistors and named by no port or group."""
    joined = {}
    for first, second in resistors:
        joined.setdefault(first, []).append(second)
        joined.setdefault(second, []).append(first)
    for first in joined.get(end, []):
        path, previous, net = [], end, first
        while net not in named and len(joined.get(net, [])) == 2:
            path.append(net)
            previous, net = net, next(other for other in joined[net] if other != previous)
        if net == start:
            return set(path)
    raise CouplingError(f"no rppd chain from {start.upper()} to {end}")


def read(path, cell=CELL):
    path = Path(path)
    if not path.exists():
        raise CouplingError(f"netlist {path} not found")
    if not path.is_file():
        raise CouplingError(f"netlist {path} is not a file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read {path}: {error}") from None
    return couplings(text, cell, str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lepsizer.coupling",
                                     description="Couplings that bypass R8 and R9, and the wiring of the "
                                                 "virtual grounds, in fF, from an extracted netlist.")
    parser.add_argument("netlist", nargs="?", help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--cell", default=CELL)
    arguments = parser.parse_args(argv)
    path = arguments.netlist or os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if not path:
            raise CouplingError("no netlist given and SIGNOFF_NETLIST is not set")
        found = read(path, arguments.cell)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, value in found.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
