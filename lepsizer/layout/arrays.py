"""Matched arrays: interleaved rppd chains in one row with a dummy at each end, and two capacitors in common centroid.

A resistor array holds the chains of equal units. Neighbouring units of one
chain are joined head to head on Metal1, units of a chain that stand apart by
a Metal2 jumper above or below the row. The capacitor array stands its two
capacitors in whole columns, ABBA, inside a ring of dummy units on VSS; the
first one leaves to the north and the second to the south."""

import dataclasses
from collections import defaultdict

from . import rings, tech
from .cell import kind_of
from .passives import capacitor_params, heads, lead, resistor_params, unit_pitch
from .tech import LayoutError, down, up

RING_SPACE = 1500  # rppd outline to the ring opening
LEAD_TRACKS = 8  # Metal2 tracks kept inside the ring for jumpers and leads
CAPACITOR_GAP_X = 3000  # Metal5 plate to plate across columns
CAPACITOR_GAP_Y = 4000  # Metal5 plate to plate along a column, room for the Via4 at its end
STRIP = 2000  # Metal4 strip under a column's end dummy
TOP_STRIP = 4000  # TopMetal2 strip over a column
BUS = 2000


def interleave(counts):
    """Chain index of each position left to right, so that the chains share one centroid.

    Equal even counts stand in ABBA blocks, two odd singles side by side, and
    otherwise the smaller chain stands in the middle of the larger."""
    if len(counts) == 1:
        return [0] * counts[0]
    if len(counts) != 2:
        raise LayoutError(f"{len(counts)} chains of equal units in one row; two are interleaved")
    first, second = counts
    if first == second == 1:
        return [0, 1]
    if first == second and first % 2 == 0:
        return [0, 1, 1, 0] * (first // 2)
    small, large = (0, 1) if first < second else (1, 0)
    if counts[small] % 2 or counts[large] % 2:
        raise LayoutError(f"chains of {first} and {second} units have no common centroid in one row")
    half = counts[large] // 2
    return [large] * half + [small] * counts[small] + [large] * half


@dataclasses.dataclass
class ResistorArray:
    """Chains of equal units in one row. slots, if given, names the (chain, unit) of each slot left to right."""
    chains: list
    dummies: list
    slots: list = None
    order: list = dataclasses.field(default_factory=list)
    ring: object = None
    centres: dict = dataclasses.field(default_factory=dict)  # x of each chain's units, nm
    pitch: int = 0

    @property
    def name(self):
        return "_".join(chain.units[0].name.split("[")[0].lstrip("X") for chain in self.chains)


def resistor_arrays(cell, chains):
    """Chains grouped by unit size, with the dummies of that size."""
    resistors = [device for device in cell.circuit.devices if kind_of(device) == "rppd"]
    dummies = [device for device in resistors if device.nets[0] == device.nets[1]]
    groups = defaultdict(list)
    for chain in chains:
        groups[tuple(sorted(resistor_params(chain.units[0]).items()))].append(chain)
    found = []
    for key, members in groups.items():
        own = [dummy for dummy in dummies if tuple(sorted(resistor_params(dummy).items())) == key]
        if len(own) != 2:
            names = ", ".join(chain.name for chain in members)
            raise LayoutError(f"the row of {names} needs a dummy unit at each end, the netlist gives {len(own)}")
        found.append(ResistorArray(members, own))
    matched = {id(dummy) for array in found for dummy in array.dummies}
    stray = [dummy.name for dummy in dummies if id(dummy) not in matched]
    if stray:
        raise LayoutError(f"dummies {', '.join(stray)} match no row in w, l, b and ps")
    return found


def resistor_size(cell, array):
    """(width, height) of a resistor array with its ring."""
    box = cell.templates["rppd"].bbox({"cell": "rppd", "pcell": resistor_params(array.chains[0].units[0])})
    count = sum(len(chain.units) for chain in array.chains) + 2
    width = (count - 1) * unit_pitch(box) + box[1][0] - box[0][0] + 2 * (RING_SPACE + rings.TAP_WIDTH)
    height = box[1][1] - box[0][1] + 2 * (RING_SPACE + LEAD_TRACKS * cell.p2 + rings.TAP_WIDTH)
    return int(width), int(height)


def resistor_row(cell, array, x0, y0):
    """The array's units left to right from (x0, y0), its jumpers and leads, and a ptap1 ring around it."""
    params = resistor_params(array.chains[0].units[0])
    box = cell.templates["rppd"].bbox({"cell": "rppd", "pcell": params})
    pitch = array.pitch = unit_pitch(box)
    margin = RING_SPACE + rings.TAP_WIDTH
    zone = LEAD_TRACKS * cell.p2
    x = tech.snap(x0 + margin - box[0][0])
    y = tech.snap(up(y0 + margin + zone - box[0][1], cell.p2))

    counts = [len(chain.units) for chain in array.chains]
    if array.slots:
        if sorted(array.slots) != [(index, k) for index, count in enumerate(counts) for k in range(count)]:
            raise LayoutError(f"the slots of the row {array.name} do not hold each unit once")
        array.order = list(array.slots)
    else:
        taken = [0] * len(array.chains)
        array.order = []
        for index in interleave(counts):
            array.order.append((index, taken[index]))
            taken[index] += 1
    position = {(index, k): slot + 1 for slot, (index, k) in enumerate(array.order)}
    sequence = [array.dummies[0]] + [array.chains[index].units[k] for index, k in array.order] + [array.dummies[1]]
    instances = [cell.place("rppd", params, x + slot * pitch, y, device.name) for slot, device in enumerate(sequence)]
    for index, chain in enumerate(array.chains):
        chain.instances = [instances[position[index, k]] for k in range(len(chain.units))]
        xs = [x + position[index, k] * pitch for k in range(len(chain.units))]
        array.centres[chain.name] = sum(xs) / len(xs)

    # jumpers
    skips = {0: [], 1: []}  # by side, bottom 0
    for index, chain in enumerate(array.chains):
        for k in range(len(chain.units) - 1):
            side = 1 if k % 2 == 0 else 0
            here, there = chain.instances[k], chain.instances[k + 1]
            step = position[index, k + 1] - position[index, k]
            if abs(step) == 1:
                a, b = heads(here)[side].xy.ravel(), heads(there)[side].xy.ravel()
                cell.rect("Metal1", (min(a[0], b[0]), a[1], max(a[2], b[2]), a[3]))
            else:
                skips[side].append((heads(here)[side], heads(there)[side], chain.entries[k + 1]))
    for side, jumpers in skips.items():
        levels = []
        for first, second, net in sorted(jumpers, key=lambda item: min(item[0].xy[0][0], item[1].xy[0][0])):
            xa, xb = sorted(int(pin.xy[:, 0].mean()) for pin in (first, second))
            level = next((k for k, end in enumerate(levels) if end + 2 * pitch < xa), len(levels))
            if level == len(levels):
                levels.append(xb)
            levels[level] = xb
            jumper(cell, first, second, net, side, level + 1)

    # leads and dummies
    first, last = cell.outline(instances[0]), cell.outline(instances[-1])
    opening = (first[0] - RING_SPACE, first[1] - RING_SPACE - zone, last[2] + RING_SPACE, last[3] + RING_SPACE + zone)
    ends = []
    for index, chain in enumerate(array.chains):
        for k, (unit, entry, instance) in enumerate(zip(chain.units, chain.entries, chain.instances)):
            far = unit.nets[1] if unit.nets[0] == entry else unit.nets[0]
            bottom, top = heads(instance)
            sides = [(bottom, entry, -1), (top, far, 1)] if k % 2 == 0 else [(bottom, far, -1), (top, entry, 1)]
            ends += [(head, net, direction) for head, net, direction in sides
                     if net in chain.leads and not (net == entry and k > 0)]
    for dummy, instance in zip(array.dummies, (instances[0], instances[-1])):
        ends += list(zip(heads(instance), dummy.nets[:2], (-1, 1)))
    ties = []
    for head, net, direction in ends:
        y = lead(cell, head, net, direction)
        if not opening[1] + 300 <= y <= opening[3] - 300:
            raise LayoutError(f"the lead of {net} in the row {array.name} leaves its ring at y = {y} nm")
        if net == cell.substrate:
            ties.append(y)

    # ring, tied to the dummies' straps where they cross it
    array.ring = rings.ring(cell, "ptap1", opening, cell.substrate, f"ring_{array.name}")
    for y in ties:
        cell.via("Metal1", "Metal2", array.ring.inner[0] - rings.TAP_WIDTH // 2, y)
    return array.ring.outer


def jumper(cell, first, second, net, side, level):
    """Metal2 on the level-th track beyond the heads, Metal1 from each head to it."""
    p2 = cell.p2
    if side:
        y = up(max(first.xy[1][1], second.xy[1][1]) + 300, p2) + (level - 1) * p2
    else:
        y = down(min(first.xy[0][1], second.xy[0][1]) - 300, p2) - (level - 1) * p2
    xs = []
    for head in (first, second):
        x0, y0, x1, y1 = head.xy.ravel()
        centre = (x0 + x1) // 2
        xs.append(centre)
        cell.rect("Metal1", (x0, min(y - 105, y0), x1, max(y + 105, y1)))
        cell.via("Metal1", "Metal2", centre, y)
    half = tech.m2_width() // 2
    cell.rect("Metal2", (min(xs) - 145, y - half, max(xs) + 145, y + half))
    cell.channel.busy[cell.track(y)].append((min(xs) - 200, max(xs) + 200, net))


# Capacitor array

@dataclasses.dataclass
class CapacitorArray:
    first: list
    second: list
    dummies: list
    rows: int
    columns: int
    centres: dict = dataclasses.field(default_factory=dict)  # (x, y) of each capacitor's units, nm
    pitch: tuple = (0, 0)
    centre: tuple = (0, 0)
    outline: tuple = (0, 0, 0, 0)


def capacitor_size(cell, array):
    side = capacitor_side(array.first[0])
    width = (array.columns + 2) * (side + 1200 + CAPACITOR_GAP_X) + 8000
    height = (array.rows + 2) * (side + 1200 + CAPACITOR_GAP_Y) + 2 * (2 * BUS + 6000 + 4 * cell.p2)
    return width, height


def capacitor_side(device):
    side = tech.nm(device.value("w") * 1e6)
    if side != tech.nm(device.value("l") * 1e6):
        raise LayoutError(f"{device.name}: units of the capacitor array are square")
    return side


def capacitor_array(cell, array, x0, y0):
    """Units of two capacitors in columns ABBA inside a ring of dummies; plates to buses beside the array.

    Each column's bottom plates are joined on Metal5 and leave past the end
    dummy on a Metal4 strip, its top plates on a TopMetal2 strip with a TopVia2
    on each unit. The first capacitor's strips run north to its buses, the
    second's south."""
    params = capacitor_params(array.first[0])
    for device in [*array.first, *array.second, *array.dummies]:
        if capacitor_params(device) != params:
            raise LayoutError(f"{device.name} differs from {array.first[0].name}; the array is of equal units")
    side = capacitor_side(array.first[0])
    plate = side + 1200
    px, py = plate + CAPACITOR_GAP_X, plate + CAPACITOR_GAP_Y
    array.pitch = (px, py)
    rows, columns = array.rows, array.columns
    if len(array.first) != len(array.second) or len(array.first) * 2 != rows * columns or columns % 4:
        raise LayoutError(f"{len(array.first)} and {len(array.second)} units fill no {rows} x {columns} grid in ABBA columns")
    ring = 2 * (rows + columns) + 4
    if len(array.dummies) != ring:
        raise LayoutError(f"the ring of a {rows} x {columns} capacitor array takes {ring} dummies, the netlist gives "
                          f"{len(array.dummies)}")
    p2 = cell.p2
    x = tech.snap(x0 + 8000)
    y = tech.snap(y0 + 2 * BUS + 6000 + 4 * p2)

    def corner(i, j):
        return x + i * px, y + j * py

    # units
    pattern = interleave([columns // 2, columns // 2])
    queues = [list(array.first), list(array.second)]
    owner = {}
    xs, ys = defaultdict(list), defaultdict(list)
    for i in range(1, columns + 1):
        for j in range(1, rows + 1):
            which = pattern[i - 1]
            device = queues[which].pop(0)
            owner[i, j] = which
            cx, cy = corner(i, j)
            cell.place("cmim", params, cx, cy, device.name)
            xs[which].append(cx + side / 2)
            ys[which].append(cy + side / 2)
    names = (array.first[0].name.split("[")[0], array.second[0].name.split("[")[0])
    array.centres = {names[k]: (sum(xs[k]) / len(xs[k]), sum(ys[k]) / len(ys[k])) for k in (0, 1)}
    left, bottom = corner(1, 1)
    right, top = corner(columns, rows)
    array.centre = ((left + right + side) / 2, (bottom + top + side) / 2)
    ring_cells = [(i, j) for i in range(columns + 2) for j in range(rows + 2)
                  if i in (0, columns + 1) or j in (0, rows + 1)]
    for (i, j), device in zip(ring_cells, array.dummies):
        cell.place("cmim", params, *corner(i, j), device.name)

    # column plates
    first_top, first_bottom = array.first[0].nets
    second_top, second_bottom = array.second[0].nets
    reach = {}
    for i in range(1, columns + 1):
        cx, _ = corner(i, 1)
        middle = cx + side // 2
        for j in range(1, rows):
            _, cy = corner(i, j)
            cell.rect("Metal5", (cx - 600, cy + side + 600, cx + side + 600, cy + py - 600))
        for j in range(1, rows + 1):
            _, cy = corner(i, j)
            cell.via("TopMetal1", "TopMetal2", middle, cy + side // 2)
        north = owner[i, 1] == 0
        _, end = corner(i, rows if north else 1)
        edge = end + side + 600 if north else end - 600
        direction = 1 if north else -1
        tongue = edge + direction * 2200
        cell.rect("Metal5", (middle - 1000, min(edge, tongue), middle + 1000, max(edge, tongue)))
        via_y = edge + direction * 1100
        cell.via("Metal4", "Metal5", middle, via_y, 2, 2)
        reach[i] = (middle, via_y, direction)

    # dummy ring on VSS
    for i, j in ring_cells:
        for di, dj in ((1, 0), (0, 1)):
            if (i + di, j + dj) not in ring_cells:
                continue
            ax, ay = corner(i, j)
            bx, by = corner(i + di, j + dj)
            if di:
                cell.rect("Metal5", (ax + side + 600, ay - 600, bx - 600, ay + side + 600))
                cell.rect("TopMetal1", (ax + side - 550, ay + 550, bx + 550, ay + side - 550))
            else:
                cell.rect("Metal5", (ax - 600, ay + side + 600, ax + side + 600, by - 600))
                cell.rect("TopMetal1", (ax + 550, ay + side - 550, ax + side - 550, by + 550))

    # buses and their stacks
    stack_x = tech.snap(x - 600 - 4000)
    span = {0: [reach[i][0] for i in reach if owner[i, 1] == 0], 1: [reach[i][0] for i in reach if owner[i, 1] == 1]}
    _, north_edge = corner(1, rows + 1)
    north_edge += side + 600
    _, south_edge = corner(1, 0)
    south_edge -= 600
    for which, direction, edge in ((0, 1, north_edge), (1, -1, south_edge)):
        plate_net, strip_net = ((first_bottom, first_top), (second_bottom, second_top))[which]
        start = edge + direction * (1000 + BUS // 2)
        bus_y = cell.channel.free_track(up(start, p2) if direction > 0 else down(start, p2), direction, stack_x,
                                        plate_net)
        cell.rect("Metal4", (stack_x - 350, bus_y - BUS // 2, max(span[which]) + STRIP // 2, bus_y + BUS // 2))
        cell.via("Metal2", "Metal4", stack_x, bus_y, 2, 2)
        cell.channel.block(bus_y, stack_x)
        cell.channel.strap(plate_net, bus_y, stack_x, 1)
        start = bus_y + direction * (BUS // 2 + 4000)
        top_y = cell.channel.free_track(up(start, p2) if direction > 0 else down(start, p2), direction, stack_x,
                                        strip_net)
        cell.rect("TopMetal2", (stack_x - 1000, top_y - 2000, max(span[which]) + TOP_STRIP // 2, top_y + 2000))
        cell.via("Metal2", "TopMetal2", stack_x, top_y, 2, 2)
        cell.channel.block(top_y, stack_x)
        cell.channel.strap(strip_net, top_y, stack_x, 1)
        for i, (middle, via_y, towards) in reach.items():
            if owner[i, 1] != which:
                continue
            cell.rect("Metal4", (middle - STRIP // 2, min(via_y, bus_y), middle + STRIP // 2, max(via_y, bus_y)))
            _, first_row = corner(i, 1)
            _, last_row = corner(i, rows)
            low, high = first_row + side // 2, last_row + side // 2
            far = top_y + direction * 2000
            cell.rect("TopMetal2", (middle - TOP_STRIP // 2, min(low, high, far), middle + TOP_STRIP // 2,
                                    max(low, high, far)))

    # dummy plates to VSS through tongues on the west side
    for j, layer, top_layer in ((rows // 2, "Metal5", "Metal5"), (rows // 2 + 1, "TopMetal1", "TopMetal1")):
        cx, cy = corner(0, j)
        wanted = cy + side // 2
        ty = cell.channel.free_track(down(wanted, p2), -1, stack_x, cell.substrate)
        cell.via("Metal2", top_layer, stack_x, ty, 2, 2)
        cell.channel.block(ty, stack_x)
        half = 1000 if layer == "TopMetal1" else 400
        edge = cx + (550 if layer == "TopMetal1" else -600)
        cell.rect(layer, (stack_x - 500, ty - half, edge + 10, ty + half))
        if not cy + 550 + half <= ty <= cy + side - 550 - half:
            raise LayoutError(f"the {layer} tongue of the dummy ring misses its plate at y = {ty} nm")
        cell.channel.strap(cell.substrate, ty, stack_x, 1)

    array.outline = (stack_x - 1000, y - (2 * BUS + 6000 + 4 * p2), corner(columns + 1, 0)[0] + side + 600,
                     corner(0, rows + 1)[1] + side + 600 + 2 * BUS + 6000 + 4 * p2)
    return array.outline
