"""rppd resistors and cap_cmim capacitors right of the channel, each terminal on a free Metal2 track into its trunk.

A chain is a row of equal rppd units in series, joined head to head on Metal1,
with a dummy unit at each end whose both terminals are on one rail."""

import dataclasses
from collections import defaultdict

from . import tech
from .cell import kind_of
from .tech import LayoutError, down, nm, rule, up

GAP = 2000


def column(cell, x0, y0):
    """Every resistor, then every capacitor, upward from y0; returns the top."""
    y = y0
    for device in cell.circuit.devices:
        if kind_of(device) == "rppd":
            y = resistor(cell, device, x0, y)[3] + 1000 + GAP
    for device in cell.circuit.devices:
        if kind_of(device) == "cmim":
            y = capacitor(cell, device, x0, y)[3] + GAP
    return y


def resistor_params(device):
    """The rppd PCell's parameters for a netlist device, refused where the PCell would draw it broken."""
    params = {"w": tech.microns(nm(device.value("w") * 1e6)), "l": tech.microns(nm(device.value("l") * 1e6)),
              "b": str(int(device.value("b", 0))), "m": "1"}
    if "ps" in device.params:
        params["ps"] = tech.microns(nm(device.value("ps") * 1e6))
    if int(device.value("m", 1)) != 1:
        raise LayoutError(f"{device.name}: m={device.value('m')} resistors are not drawn; give one PCell's w and l")
    if int(params["b"]) % 2 == 0 and int(params["b"]) and device.value("ps", 0.18e-6) >= 0.4e-6:
        raise LayoutError(f"{device.name}: the rppd PCell draws a broken resistor for an even b with ps of 0.4 um or more")
    return params


def resistor(cell, device, x0, y0):
    """One rppd, its heads strapped to the channel; returns its outline."""
    params = resistor_params(device)
    box = cell.templates["rppd"].bbox({"cell": "rppd", "pcell": params})
    x = tech.snap(x0 + 2000 - box[0][0])
    y = tech.snap(up(y0 + 1000 - box[0][1], cell.p2))
    instance = cell.place("rppd", params, x, y, device.name)
    for head, net, direction in zip(heads(instance), device.nets[:2], (-1, 1)):
        lead(cell, head, net, direction)
    return cell.outline(instance)


def heads(instance):
    """The lower and the upper Metal1 head of a placed rppd."""
    return instance.pins["minus"], instance.pins["plus"]


def lead(cell, head, net, direction):
    """Metal1 from a head down (-1) or up (1) to a free track, and a strap from there into the net's trunk."""
    x0, y0, x1, y1 = head.xy.ravel()
    x = (x0 + x1) // 2
    start = down(y0, cell.p2) if direction < 0 else up(y1, cell.p2)
    y = cell.channel.free_track(start, direction, x, net)
    cell.rect("Metal1", (x0, min(y - 105, y0), x1, max(y + 105, y1)))
    cell.via("Metal1", "Metal2", x, y)
    cell.channel.strap(net, y, x, 1)
    return y


def capacitor_params(device):
    if int(device.value("m", 1)) != 1:
        raise LayoutError(f"{device.name}: m={device.value('m')} capacitors are not drawn; give one PCell's w and l")
    return {"w": tech.microns(nm(device.value("w") * 1e6)), "l": tech.microns(nm(device.value("l") * 1e6)), "m": "1"}


def capacitor(cell, device, x0, y0):
    """One cmim: the bottom plate through a Metal5 tongue, the top plate through a TopMetal1 tongue, each down to Metal2.

    Returns its outline."""
    params = capacitor_params(device)
    box = cell.templates["cmim"].bbox({"cell": "cmim", "pcell": params})
    stack_x = tech.snap(x0 + 2000)
    x = tech.snap(stack_x + 3000 - box[0][0])
    y = tech.snap(y0 + 2000 - box[0][1])
    instance = cell.place("cmim", params, x, y, device.name)
    top_net, bottom_net = device.nets
    plate = instance.pins["bottom"].xy.ravel()
    top = instance.pins["top"].xy.ravel()
    channel = cell.channel

    # bottom plate tongue
    ty = channel.free_track(up(plate[1] + 1500, cell.p2), 1, stack_x, bottom_net)
    cell.via("Metal2", "Metal5", stack_x, ty, 2, 2)
    channel.block(ty, stack_x)
    cell.rect("Metal5", (stack_x - 300, ty - 300, plate[0] + 10, ty + 300))
    channel.strap(bottom_net, ty, stack_x, 1)

    # top plate tongue
    ty = channel.free_track(down(top[3] - 2000, cell.p2), -1, stack_x, top_net)
    cell.via("Metal2", "TopMetal1", stack_x, ty, 2, 2)
    channel.block(ty, stack_x)
    half = max(rule("TM1.a"), 1640) // 2 + 10
    cell.rect("TopMetal1", (stack_x - 500, ty - half, top[0] + 1000, ty + half))
    channel.strap(top_net, ty, stack_x, 1)
    return cell.outline(instance)


# Chains

@dataclasses.dataclass
class Chain:
    """Units in series order, entries[k] the net that unit k shares with unit k - 1; leads are the nets that leave the chain."""
    units: list
    entries: list
    dummies: list
    leads: list
    instances: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return f"{self.units[0].name}..{self.units[-1].name}"


def chains(cell):
    """Every rppd of the cell in chains, each with its two dummies. A unit's neighbours share a net that is no rail."""
    resistors = [device for device in cell.circuit.devices if kind_of(device) == "rppd"]
    dummies = [device for device in resistors if device.nets[0] == device.nets[1]]
    result = series(cell, [device for device in resistors if device not in dummies])
    for dummy in dummies:
        fits = [chain for chain in result if resistor_params(chain.units[0]) == resistor_params(dummy)]
        if not fits:
            raise LayoutError(f"dummy {dummy.name} matches no chain in w, l, b and ps")
        max(fits, key=lambda chain: len(common(chain.units[0].name, dummy.name))).dummies.append(dummy)
    for chain in result:
        if len(chain.dummies) != 2:
            raise LayoutError(f"chain {chain.name} needs a dummy unit at each end, the netlist gives {len(chain.dummies)}")
    return result


def series(cell, units, stops=(), outside=()):
    """Resistors in chains of equal straight units, with the nets that leave each chain.

    No chain runs through a net of stops. Nets of outside leave a chain as the nets of other devices do."""
    supplies = {cell.substrate, cell.well}
    by_net = defaultdict(list)
    for unit in units:
        for net in unit.nets[:2]:
            if net not in supplies and net not in stops:
                by_net[net].append(unit)
    for net, members in by_net.items():
        if len(members) > 2:
            raise LayoutError(f"net {net} joins {len(members)} resistors; only chains are drawn")

    found, left = [], list(units)
    while left:
        ends = [unit for unit in left if sum(len(by_net[net]) == 2 for net in unit.nets[:2] if net in by_net) < 2]
        if not ends:
            raise LayoutError(f"resistors {', '.join(unit.name for unit in left)} close a loop")
        unit, entry = ends[0], None
        order, entries = [], []
        while unit:
            if entry is None:
                entry = next((net for net in unit.nets[:2] if len(by_net.get(net, [])) < 2), unit.nets[0])
            order.append(unit)
            entries.append(entry)
            left.remove(unit)
            far = unit.nets[1] if unit.nets[0] == entry else unit.nets[0]
            unit = next((other for other in by_net.get(far, []) if other not in order), None)
            entry = far
        found.append((order, entries))

    result = [Chain(order, entries, [], []) for order, entries in found]
    members = {id(unit) for unit in units}
    for chain in result:
        for unit in chain.units:
            if resistor_params(unit) != resistor_params(chain.units[0]):
                raise LayoutError(f"{unit.name} differs from {chain.units[0].name} in w, l, b or ps; a chain is of equal units")
        if resistor_params(chain.units[0])["b"] != "0":
            raise LayoutError(f"chain {chain.name}: units are drawn straight, with b=0")
        inside = {id(unit) for unit in chain.units}
        others = {net for device in cell.circuit.devices if id(device) not in inside
                  and (id(device) in members or device.nets[0] != device.nets[1]) for net in device.nets}
        nets = dict.fromkeys(net for unit in chain.units for net in unit.nets[:2])
        chain.leads = [net for net in nets if net in supplies or net in cell.circuit.ports or net in others
                       or net in outside]
    return result


def common(first, second):
    """The common start of two instance names, without the array index."""
    first, second = first.split("[")[0], second.split("[")[0]
    size = next((k for k, (a, b) in enumerate(zip(first, second)) if a != b), min(len(first), len(second)))
    return first[:size]


def chain_row(cell, chain, x0, y0):
    """A chain as a row of units left to right, a dummy at each end.

    Unit k takes its entry head at the bottom for even k, at the top for odd k, so
    each shared net is one Metal1 jumper between neighbouring heads."""
    params = resistor_params(chain.units[0])
    box = cell.templates["rppd"].bbox({"cell": "rppd", "pcell": params})
    pitch = unit_pitch(box)
    x = tech.snap(x0 - box[0][0])
    y = tech.snap(up(y0 + 1000 - box[0][1], cell.p2))
    sequence = [chain.dummies[0], *chain.units, chain.dummies[1]]
    chain.instances = [cell.place("rppd", params, x + k * pitch, y, device.name) for k, device in enumerate(sequence)]
    placed = chain.instances[1:-1]

    # dummies
    for dummy, instance in zip(chain.dummies, (chain.instances[0], chain.instances[-1])):
        for head, net, direction in zip(heads(instance), dummy.nets[:2], (-1, 1)):
            lead(cell, head, net, direction)

    # units, jumpers, and a lead where a net leaves the chain
    for k, (unit, entry, instance) in enumerate(zip(chain.units, chain.entries, placed)):
        far = unit.nets[1] if unit.nets[0] == entry else unit.nets[0]
        bottom, top = heads(instance)
        ends = [(bottom, entry, -1), (top, far, 1)] if k % 2 == 0 else [(bottom, far, -1), (top, entry, 1)]
        for head, net, direction in ends:
            jumpered = net == entry and k > 0  # led from the previous unit's head
            if net in chain.leads and not jumpered:
                lead(cell, head, net, direction)
        if k + 1 < len(placed):
            side = 1 if k % 2 == 0 else 0
            here, there = heads(instance)[side].xy.ravel(), heads(placed[k + 1])[side].xy.ravel()
            cell.rect("Metal1", (here[0], here[1], there[2], there[3]))


def unit_pitch(box):
    return up(int(box[1][0] - box[0][0]) + rule("Sal.b"), rule("grid"))  # SalBlock to SalBlock


def extent(cell, item):
    """(width, height) that chain_row takes for a chain, or capacitor for a cmim, from its (x0, y0)."""
    if isinstance(item, Chain):
        box = cell.templates["rppd"].bbox({"cell": "rppd", "pcell": resistor_params(item.units[0])})
        width, height = (len(item.units) + 1) * unit_pitch(box) + box[1][0] - box[0][0], box[1][1] - box[0][1]
        return int(width), int(1000 + cell.p2 + height)
    box = cell.templates["cmim"].bbox({"cell": "cmim", "pcell": capacitor_params(item)})
    return int(5000 + box[1][0] - box[0][0]), int(2000 + box[1][1] - box[0][1])


def columns(cell, x0, height, items):
    """Chains and capacitors in columns from x0, tallest first, each into the first column with room below height."""
    sizes = {id(item): extent(cell, item) for item in items}
    height = max([height, *(size[1] for size in sizes.values())])
    placed = []  # x, filled height, width
    for item in sorted(items, key=lambda item: -sizes[id(item)][1]):
        width, tall = sizes[id(item)]
        column = next((column for column in placed if column[1] + tall <= height), None)
        if column is None:
            column = [placed[-1][0] + placed[-1][2] + GAP if placed else x0, 0, 0]
            placed.append(column)
        if isinstance(item, Chain):
            chain_row(cell, item, column[0], column[1])
        else:
            capacitor(cell, item, column[0], column[1])
        column[1] += tall + GAP
        column[2] = max(column[2], width)
