"""Floorplan of the f0 trim of one integrator.

The gates and code inverters stand one device a row, the NMOS rows in a ptap1 ring
and the PMOS rows in an ntap1 ring beside it, the rows of the two rings taking
turns upward so that the NMOS straps cross the PMOS ring between its rows. Right of
the rings runs the channel, then the segments of their own sizes, the row of equal
units, and Rz with its branches, every resistor hanging from one top line where
the segment nodes, the virtual ground and the branch ends lie."""

import itertools
import math
from collections import defaultdict

from . import arrays, passives, rings, rows, tech
from .cell import Cell, kind_of
from .passives import heads, lead, resistor_params, unit_pitch
from .rings import RING_MARGIN, TAP_WIDTH
from .tech import LayoutError, down, up

REGION_GAP = 2000
GAP = 1000  # between the channel and the resistors, and between the groups of resistors
HEAD_GAP = 1230  # head to head between stacked segments, room for a lead track
MAX_ARRANGEMENTS = 100000


def rppd_box(cell, device):
    return cell.templates["rppd"].bbox({"cell": "rppd", "pcell": resistor_params(device)})


def bridged(circuit, device):
    """True where a transistor's drain and source are the two ends of a resistor."""
    ends = set(device.nets[:2])
    return any(kind_of(other) in ("nmosHV", "pmosHV") and {other.nets[0], other.nets[2]} == ends
               for other in circuit.devices)


def groups_of(chain):
    """Unit indices of each stretch of a chain between two of its leads, in chain order."""
    starts = [k for k in range(len(chain.units)) if k == 0 or chain.entries[k] in chain.leads]
    return [list(range(start, end)) for start, end in zip(starts, [*starts[1:], len(chain.units)])]


def nested(sizes):
    """Group of each slot of a cluster: the last group in the middle, each earlier one split about it."""
    slots = [len(sizes) - 1] * sizes[-1]
    for index in range(len(sizes) - 2, -1, -1):
        half = sizes[index] // 2
        slots = [index] * (sizes[index] - half) + slots + [index] * half
    return slots


def row_slots(chain):
    """(0, unit) of each slot left to right: the segments' units nested in the middle, the fixed part on both sides.

    The fixed part, the longest stretch, enters at the left end, jumps once across
    the segments and meets the first segment at the right end of the cluster. Within
    the cluster each segment takes its slots in the order with the fewest jumps, so
    that where one stretch meets the next the two heads stand side by side."""
    stretches = groups_of(chain)
    fixed = max(range(len(stretches)), key=lambda index: len(stretches[index]))
    if fixed not in (0, len(stretches) - 1):
        raise LayoutError(f"the longest stretch of {chain.name} lies inside the chain; the fixed part is at an end")
    path = [k for stretch in stretches for k in stretch]
    if fixed:
        path, stretches = path[::-1], [stretch[::-1] for stretch in stretches[::-1]]
    segments = stretches[1:]
    total, size = len(path), sum(len(stretch) for stretch in segments)
    if not segments:
        return [(0, k) for k in path]
    left = (total - size) // 2
    cluster = nested([len(stretch) for stretch in segments])
    places = defaultdict(list)
    for offset, index in enumerate(cluster):
        places[index].append(left + offset)
    count = math.prod(math.factorial(len(stretch)) for stretch in segments)
    if count > MAX_ARRANGEMENTS:
        raise LayoutError(f"{count} arrangements of the segments of {chain.name} are too many to compare")

    # the fixed part: the left block rightward, then the right block leftward to the cluster
    width = len(stretches[0])
    fixed_slots = list(range(left)) + list(range(total - 1, left + size - 1, -1))
    best = None
    for orders in itertools.product(*(itertools.permutations(places[index]) for index in range(len(segments)))):
        steps, last = [], fixed_slots[width - 1]
        for order in orders:
            for k, slot in enumerate(order):
                steps.append((k == 0, abs(slot - last)))
                last = slot
        score = (sum(1 for boundary, step in steps if boundary and step > 1),
                 sum(1 for _, step in steps if step > 1), sum(step for _, step in steps))
        if best is None or score < best[0]:
            best = (score, orders)
    slot_of = dict(zip(path[:width], fixed_slots))
    for stretch, order in zip(segments, best[1]):
        slot_of.update(zip(stretch, order))
    return [(0, unit) for unit in sorted(slot_of, key=slot_of.get)]


class Generator(Cell):
    def build(self):
        supplies = (self.substrate, self.well)
        resistors = [device for device in self.circuit.devices if kind_of(device) == "rppd"]
        dummies = [device for device in resistors if device.nets[0] == device.nets[1]]
        if not dummies:
            raise LayoutError("the trim's row of equal units needs its dummies; the netlist gives none")
        unit = resistor_params(dummies[0])
        units = [device for device in resistors if device not in dummies and resistor_params(device) == unit]
        chains = passives.series(self, units)
        if len(chains) != 1:
            raise LayoutError(f"the equal units form {len(chains)} chains; the trim's row is one chain")
        self.chain = chain = chains[0]
        self.start, self.tail = self.segments([device for device in resistors if device not in (*dummies, *units)])
        self.branches = [device for device in resistors if device not in (*dummies, *units, *self.tail)]
        self.common = self.branch_end()

        # nodes that the gates short keep their straps a track apart
        self.channel.apart = set(self.nodes())

        # transistors, the PMOS rows folded to the longest NMOS row so the two rings are about as wide
        placed = rows.rows_of(self.circuit.devices, supplies)
        longest = max([0, *(rows.span(row) for row in placed if row.kind == "nmosHV")])
        self.rows = placed = [part for row in placed for part in (rows.fold(row, longest) if longest else [row])]
        for row in placed:
            rows.arrange(row)
            rows.measure(self, row)
        widths = {kind: max([0, *(row.width for row in placed if row.kind == kind)]) for kind in ("nmosHV", "pmosHV")}
        if not all(widths.values()):
            raise LayoutError("the trim's gates need NMOS and PMOS rows")
        order = self.row_order(placed)
        left = RING_MARGIN + TAP_WIDTH
        lefts = {"nmosHV": left, "pmosHV": left + widths["nmosHV"] + 2 * (RING_MARGIN + TAP_WIDTH) + REGION_GAP}
        self.channel.x = lefts["pmosHV"] + widths["pmosHV"] + RING_MARGIN + TAP_WIDTH + 1000

        # the top line: over the rows, and high enough for the tallest resistor to hang from it
        bottom = TAP_WIDTH + RING_MARGIN
        top = self.stack(order, bottom, lefts, widths)
        tallest = max(height(self, device) for device in [*self.branches, *units, *self.tail])
        self.line = up(max(top + 2 * self.p2, bottom + tallest + 8 * self.p2), self.p2)
        if self.line > top + 2 * self.p2:
            top = self.stack(order, bottom + down(self.line - top - 2 * self.p2, self.p2), lefts, widths)

        trunks = self.trunk_order()
        self.channel.plan(trunks)

        # rings and rows
        regions = []
        for kind, tap, net in (("nmosHV", "ptap1", self.substrate), ("pmosHV", "ntap1", self.well)):
            box = (lefts[kind] - RING_MARGIN, bottom - RING_MARGIN, lefts[kind] + widths[kind] + RING_MARGIN,
                   top + RING_MARGIN)
            regions.append(rings.ring(self, tap, box, net))
        for row in placed:
            rows.draw(self, row, regions[row.kind == "pmosHV"])

        # resistors
        x = self.column(self.channel.x + len(trunks) * self.p3 + GAP)
        self.array = arrays.resistor_arrays(self, [chain])[0]
        self.array.slots = row_slots(chain)
        box = rppd_box(self, chain.units[0])
        y = down(self.line - height(self, chain.units[0]) + 790, self.p2)
        zone = arrays.RING_SPACE + rings.TAP_WIDTH + arrays.LEAD_TRACKS * self.p2
        outline = arrays.resistor_row(self, self.array, x, y - zone + int(box[0][1]))
        self.hang(outline[2] + GAP)

        missing = sorted(set(self.channel.straps) - set(trunks))
        if missing:
            raise LayoutError(f"nets {', '.join(missing)} belong to no group of trunks")
        return self.finish(trunks, regions, placed)

    def segments(self, others):
        """(first net, resistors): the resistors of other sizes that continue the chain from one end, each across a gate."""
        best = (None, [])
        for start in (self.chain.entries[0], far_end(self.chain)):
            net, tail = start, []
            while True:
                found = [device for device in others if net in device.nets[:2] and device not in tail
                         and bridged(self.circuit, device)]
                if len(found) != 1:
                    break
                tail.append(found[0])
                net = other_end(found[0], net)
            if len(tail) > len(best[1]):
                best = (start, tail)
        return best

    def tail_nets(self):
        """(bottom net, top net) of each segment of the tail, from the chain's end upward."""
        pairs, net = [], self.start
        for device in self.tail:
            pairs.append((net, other_end(device, net)))
            net = pairs[-1][1]
        return pairs

    def virtual(self):
        """The far end of the trim's series path, where the branches start."""
        return self.tail_nets()[-1][1] if self.tail else self.start

    def branch_end(self):
        """The net that every branch resistor shares, which stands at the bottom of the branches."""
        if not self.branches:
            return None
        shared = set(self.branches[0].nets[:2])
        for device in self.branches[1:]:
            shared &= set(device.nets[:2])
        if len(shared) != 1:
            raise LayoutError(f"the resistors {', '.join(device.name for device in self.branches)} share no one net")
        return shared.pop()

    def tail_places(self, line):
        """(device, origin y, bottom net, top net) of each tail segment, stacked down from line, the last one on top."""
        found, top = [], line
        for device, (low, high) in zip(self.tail[::-1], self.tail_nets()[::-1]):
            y = tech.snap(top - height(self, device) + 790)
            found.append((device, y, low, high))
            top = y - 430 - HEAD_GAP
        return found

    def row_order(self, placed):
        """Rows from the top down: the gates across segments in series order, the branch gates, the rest.

        A node early in the series path weighs most in the model's error, and the row
        of equal units holds those nodes at the top line, so their gates stand highest.
        An NMOS row and the PMOS row of the same nets stand next to each other."""
        supplies = {self.substrate, self.well}
        position = {net: k for k, net in enumerate(self.nodes())}
        pairs = defaultdict(list)
        for row in placed:
            pairs[frozenset(row.columns) - supplies].append(row)

        def rank(key):
            if key <= set(position):
                return 0, min(position[net] for net in key), sorted(key)
            return (1 if key & set(position) else 2), 0, sorted(key)

        order = []
        for key in sorted(pairs, key=rank):
            order += sorted(pairs[key], key=lambda row: (row.kind != "nmosHV", row.name))
        return order

    def stack(self, order, bottom, lefts, widths):
        """Rows upward from bottom in the reverse of order, each in its ring's column; returns the top."""
        y = bottom
        for row in order[::-1]:
            row.x = tech.snap(lefts[row.kind] + (widths[row.kind] - row.width) // 2 + rows.GAP + row.dummy_width)
            row.y = rows.fit(self, row, y)
            y = row.top + 2 * self.p2
        return y - 2 * self.p2

    def nodes(self):
        """The nodes of the series path that gates join, from the fixed part's end to the virtual ground."""
        entry = self.chain.entries[0] if self.chain.entries[0] in self.circuit.ports else far_end(self.chain)
        path = [net for net in self.chain.leads if net != entry]
        if far_end(self.chain) == entry:
            path = path[::-1]
        return list(dict.fromkeys([*path, *(net for pair in self.tail_nets() for net in pair)]))

    def trunk_order(self):
        """Trunks west to east: the chain's entry, the segment and branch nodes, the supplies and gate nets, the branches' end.

        The nodes that the gates short stand beside the rings, an empty pitch between two
        of them, so that their straps from the rows are the shortest and their trunks
        couple least. The entry, an op-amp's output, and the branches' end, its virtual
        ground, stand at the two ends of the channel."""
        entries = [net for net in (self.chain.entries[0], far_end(self.chain)) if net in self.circuit.ports]
        if len(entries) != 1:
            raise LayoutError(f"the chain {self.chain.name} needs one end on a port, it has {len(entries)}")
        gates = sorted({device.nets[1] for device in self.circuit.devices if kind_of(device) in ("nmosHV", "pmosHV")},
                       key=lambda net: (net not in self.circuit.ports, net))
        spaced = [item for net in self.nodes() for item in (net, None)]
        branch = [net for device in self.branches for net in device.nets[:2] if net not in (*self.nodes(), self.common)]
        return [entries[0], None, *spaced, *dict.fromkeys(branch), None, self.well, *gates, None, self.substrate, None,
                self.common]

    def column(self, x0):
        """The segments of their own sizes stacked down from the top line, heads joined; returns the next free x."""
        if not self.tail:
            return x0
        x = tech.snap(x0 + 200)
        above, right = None, x0
        for device, y, low, high in self.tail_places(self.line):
            instance = self.place("rppd", resistor_params(device), x, y, device.name)
            bottom_head, top_head = heads(instance)
            if above is None:
                lead(self, top_head, high, 1)
            else:
                a, b = top_head.xy.ravel(), above.xy.ravel()
                self.rect("Metal1", (a[0], a[1], a[2], b[3]))
            lead(self, bottom_head, low, -1)
            above = bottom_head
            right = max(right, self.outline(instance)[2])
        return right + GAP

    def hang(self, x0):
        """Rz and its branches left to right, each hanging from the top line with its own end up."""
        x = x0
        for device in sorted(self.branches, key=lambda device: (self.virtual() not in device.nets, device.name)):
            box = rppd_box(self, device)
            y = tech.snap(self.line - height(self, device) + 790)
            instance = self.place("rppd", resistor_params(device), tech.snap(x - box[0][0]), y, device.name)
            bottom_head, top_head = heads(instance)
            lead(self, top_head, other_end(device, self.common), 1)
            lead(self, bottom_head, self.common, -1)
            x += unit_pitch(box)


def height(cell, device):
    box = rppd_box(cell, device)
    return int(box[1][1] - box[0][1])


def other_end(device, net):
    return device.nets[1] if device.nets[0] == net else device.nets[0]


def far_end(chain):
    return other_end(chain.units[-1], chain.entries[-1])


def generate(circuit, cell, netlist=None):
    return (*Generator(circuit, cell).build(), ())
