"""Transistor rows: grouping from the netlist, finger order, and drawing with straps, gate bars and end dummies.

A row is one multi-finger PCell, or several PCells side by side when its devices
share no diffusion. Its columns are strapped on Metal2 tracks over the Activ,
one track per net, and its gates joined per net by a poly bar above or below."""

import dataclasses
from collections import defaultdict

from . import tech
from .cell import MOS, kind_of
from .tech import LayoutError, down, nm, rule, up

GAP = 500  # Activ to Activ between the PCells of a row
UNDER = 400  # Activ to the first track under a narrow row
DUMMY_FINGERS = 1
MAX_ROW = 40000
CENTROID_FINGERS = 8  # of one PCell in a common-centroid row
# a finger width off the 10 nm grid is drawn rounded onto it while w moves by no more than this share
WIDTH_TOLERANCE = 0.002


@dataclasses.dataclass
class Row:
    """Transistors in one row. Lengths in nm; gates and owners by finger, columns left to right.

    segments holds the finger count of each PCell, left to right; empty means one
    PCell for the whole row."""
    kind: str
    devices: list
    source: str
    length: int
    finger: int
    counts: dict = dataclasses.field(default_factory=dict)
    part: int = 0
    gates: list = dataclasses.field(default_factory=list)
    owners: list = dataclasses.field(default_factory=list)
    columns: list = dataclasses.field(default_factory=list)
    segments: list = dataclasses.field(default_factory=list)
    under_tracks: dict = dataclasses.field(default_factory=dict)
    x: int = 0
    y: int = 0
    instances: list = dataclasses.field(default_factory=list)
    dummies: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return "_".join(device.name for device in self.devices) + (f"_{self.part}" if self.part else "")

    @property
    def gate_nets(self):
        return list(dict.fromkeys(self.gates))


# Netlist to rows

def fingers(device):
    count = int(device.value("ng", 1)) * int(device.value("m", 1))
    if count < 1:
        raise LayoutError(f"{device.name}: ng and m must be at least 1")
    return count


def finger_width(device):
    exact = device.value("w") * 1e9 / int(device.value("ng", 1))
    width = tech.snap(exact, 10)
    if width < rule("Act.a") * 2:
        raise LayoutError(f"{device.name}: finger width {width} nm is below the 0.3 um this generator routes")
    if abs(width - exact) > WIDTH_TOLERANCE * exact:
        raise LayoutError(f"{device.name}: finger width {exact:.1f} nm is no multiple of 10 nm, and rounding it "
                          f"would move w by more than {WIDTH_TOLERANCE:.1%}")
    return width


def rows_of(devices, supplies):
    """Rows of transistors that share kind, source, length and finger width; on a supply source, also the gate."""
    groups = defaultdict(list)
    for device in devices:
        kind = kind_of(device)
        if kind not in MOS.values():
            continue
        drain, gate, source, _ = device.nets
        key = (kind, source, nm(device.value("l") * 1e6), finger_width(device))
        groups[key + ((gate,) if source in supplies else ())].append(device)
    rows = []
    for (kind, source, length, finger, *_), members in groups.items():
        odd = [device for device in members if fingers(device) % 2]
        for extra in odd[2:]:
            members.remove(extra)
            rows.append(Row(kind, [extra], source, length, finger))
        if len({device.nets[1] for device in members}) > 2:
            rows += [Row(kind, [device], source, length, finger) for device in members]
        else:
            rows.append(Row(kind, members, source, length, finger))
    for row in rows:
        row.counts = {device.name: fingers(device) for device in row.devices}
    longest = max([MAX_ROW, *(span(row) for row in rows if row.source not in supplies)])
    rows = [part for row in rows for part in fold(row, longest)]
    for row in rows:
        arrange(row)
    return rows


def span(row):
    """Rough Activ length of a row: a column and two gate-to-contact spaces per finger."""
    return sum(row.counts.values()) * (row.length + 380)


def fold(row, longest):
    """A row longer than longest, as k equal rows, each with 1/k of every device's fingers."""
    if span(row) <= longest:
        return [row]
    for parts in range(2, min(row.counts.values()) + 1):
        counts = {name: count // parts for name, count in row.counts.items()}
        if any(count % parts for count in row.counts.values()) or sum(count % 2 for count in counts.values()) > 2:
            continue
        folded = [dataclasses.replace(row, counts=dict(counts), part=number + 1) for number in range(parts)]
        if span(folded[0]) <= longest:
            return folded
    return [row]


def arrange(row):
    """Finger and column order: two fingers around each drain, sources shared, a lone finger at each end.

    Units are mirrored about the row's middle, so two devices of equal even unit
    count get one centroid."""
    units = {name: count // 2 for name, count in row.counts.items()}
    lone = [device for device in row.devices if row.counts[device.name] % 2]
    pending = {name: count // 2 for name, count in units.items()}
    names, half, forward = list(units), [], True
    while any(pending.values()):
        for name in (names if forward else names[::-1]):
            if pending[name]:
                half.append(name)
                pending[name] -= 1
        forward = not forward
    middle = [name for name, count in units.items() if count % 2]
    by_name = {device.name: device for device in row.devices}
    row.gates, row.owners, row.columns = [], [], []

    def finger(device, count=1):
        row.gates.extend([device.nets[1]] * count)
        row.owners.extend([device.name] * count)

    if lone:
        row.columns.append(lone[0].nets[0])
        finger(lone[0])
    row.columns.append(row.source)
    for name in half + middle + half[::-1]:
        finger(by_name[name], 2)
        row.columns += [by_name[name].nets[0], row.source]
    if len(lone) > 1:
        finger(lone[1])
        row.columns.append(lone[1].nets[0])


def centroid(unit, partner):
    """The K units of partner around unit, one PCell of unit's fingers each, as K / 2, unit, K / 2.

    A unit of more than CENTROID_FINGERS fingers is folded into equal rows of that
    pattern, each with an even share of the fingers. The PCells share no diffusion,
    since the sources of unit and partner differ."""
    def shape(device):
        return kind_of(device), nm(device.value("l") * 1e6), finger_width(device), device.nets[1]

    kind, length, finger, _ = shape(unit)
    count = fingers(unit)
    if shape(partner) != shape(unit):
        raise LayoutError(f"{partner.name} is no copy of {unit.name}: kind, l, finger width and gate net must agree")
    ratio, rest = divmod(fingers(partner), count)
    if rest or ratio < 2 or ratio % 2:
        raise LayoutError(f"{partner.name}: {fingers(partner)} fingers are no even multiple of the {count} of {unit.name}, "
                          "so the two have no common centroid in one row")
    parts = -(-count // CENTROID_FINGERS)
    share, rest = divmod(count, parts)
    if rest or share % 2:
        raise LayoutError(f"{unit.name}: {count} fingers do not fold into {parts} rows of an even count")
    order = [partner] * (ratio // 2) + [unit] + [partner] * (ratio // 2)
    rows = []
    for part in range(parts):
        row = Row(kind, [unit, partner], unit.nets[2], length, finger, part=part + 1 if parts > 1 else 0)
        row.counts = {unit.name: share, partner.name: ratio * share}
        row.segments = [share] * len(order)
        for k, device in enumerate(order):
            drain, gate, source, _ = device.nets
            columns = [drain if j % 2 else source for j in range(share + 1)]
            row.columns += columns[::-1] if k > len(order) // 2 else columns  # mirrored right half
            row.gates += [gate] * share
            row.owners += [device.name] * share
        rows.append(row)
    return rows


def pcell_params(kind, finger, length, count):
    model = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}[kind]
    return {"model": model, "w": tech.microns(finger * count), "ws": tech.microns(finger),
            "l": tech.microns(length), "ng": str(count), "m": "1"}


def centroids(row):
    """Mean gate x of each device of a drawn row, in nm."""
    centres = defaultdict(list)
    for pin, owner in zip(row.gate_pins, row.owners):
        centres[owner].append(float(pin.xy[:, 0].mean()))
    return {owner: sum(xs) / len(xs) for owner, xs in centres.items()}


# Rows on a cell

def measure(cell, row):
    """PCell parameters, Activ widths and the column pitch of a row and its dummies."""
    segments = row.segments or [len(row.gates)]
    row.params = [pcell_params(row.kind, row.finger, row.length, count) for count in segments]
    row.dummy_params = pcell_params(row.kind, row.finger, row.length, DUMMY_FINGERS)
    pins = cell.templates[row.kind].pins({"cell": row.kind, "pcell": row.params[0]})
    row.pitch = int(pins["sd1"].xy[0][0] - pins["sd0"].xy[0][0])
    row.offsets, x = [], 0
    for params in row.params:
        row.offsets.append(x)
        x += active_width(row.kind, params) + GAP
    row.active_width = x - GAP
    row.dummy_width = active_width(row.kind, row.dummy_params)
    row.width = row.active_width + 2 * (GAP + row.dummy_width)


def active_width(kind, params):
    box = tech.measured(kind, params)["Activ", "drawing"]
    return max(b[2] for b in box) - min(b[0] for b in box)


def stack(cell, rows, bottom, x0, width, spacing=None):
    """Place rows upward from bottom, each centred on width and spacing apart; returns the top of the stack."""
    y = bottom
    for row in rows:
        row.x = tech.snap(x0 + (width - row.width) // 2 + GAP + row.dummy_width)
        row.y = fit(cell, row, y)
        y = row.top + (2 * cell.p2 if spacing is None else spacing)
    return rows[-1].top + 2 * cell.p2


def fit(cell, row, floor):
    """Activ bottom of a row so that its lowest feature clears floor, with a Metal2 track just inside the Activ."""
    y = up(floor + 700 + 105, cell.p2) - 105
    while True:
        tracks_of(cell, row, y)
        if row.bottom >= floor:
            return y
        y += cell.p2


def tracks_of(cell, row, y):
    """Metal2 tracks of a row with its Activ bottom at y: gate tracks above and below, straps over the Activ."""
    p2 = cell.p2
    clear = 150 + rule("Gat.b") + rule("Gat.c")  # a bar clears the poly ends of the other net's gates
    top_gate = up(y + row.finger + clear, p2)
    bottom_gate = down(y - clear, p2)
    nets = list(dict.fromkeys(row.columns))
    inside = list(range(up(y + 105, p2), down(y + row.finger - 105, p2) + 1, p2))
    # under a narrow finger with one gate net, the nets of the left columns take tracks below the Activ;
    # so do they where the cell keeps two of the row's nets a track apart and the finger has no room for that
    room = len(inside)
    if len(row.gate_nets) == 1 and sum(net in cell.channel.apart for net in nets) > 1:
        room = (len(inside) + 1) // 2
    under = []
    if room < len(nets):
        if len(row.gate_nets) > 1 or not inside:
            raise LayoutError(f"row {row.name}: a finger of {row.finger} nm holds {len(inside)} Metal2 straps, "
                              f"{len(nets)} nets need one each")
        under, nets = nets[:len(nets) - room], nets[len(nets) - room:]
    spread = [inside[round(k * (len(inside) - 1) / max(len(nets) - 1, 1))] for k in range(len(nets))]
    if len(nets) == 1:
        spread = [inside[len(inside) // 2]]
    row.strap_tracks = dict(zip(nets, spread))
    row.under_tracks = {net: down(y - UNDER, p2) - k * p2 for k, net in enumerate(under)}
    row.gate_tracks = {row.gate_nets[0]: top_gate}
    if len(row.gate_nets) > 1:
        row.gate_tracks[row.gate_nets[1]] = bottom_gate
    row.top = top_gate + 150
    row.bottom = (bottom_gate - 150) if len(row.gate_nets) > 1 else y - rule("Gat.c") - 400
    if under:
        row.bottom = min(row.under_tracks.values()) - 150


def draw(cell, row, ring):
    """The row's PCells, straps into the channel, gate bars, and a dummy at each end tied to the ring."""
    segments = row.segments or [len(row.gates)]
    several = len(segments) > 1
    row.instances, row.column_pins, row.gate_pins = [], [], []
    column_vias, gate_vias = [], []
    for k, (params, offset, count) in enumerate(zip(row.params, row.offsets, segments)):
        name = f"{row.name}_{k}" if several else row.name
        instance = cell.place(row.kind, params, row.x + offset, row.y, name)
        row.instances.append(instance)
        columns = [instance.pins[f"sd{j}"] for j in range(count + 1)]
        gates = [instance.pins[f"g{j}"] for j in range(count)]
        column_vias += vias_of(f"{name}_sd", columns, row.pitch, "Metal1")
        gate_vias += vias_of(f"{name}_g", gates, row.pitch, "GatPoly")
        row.column_pins += columns
        row.gate_pins += gates
    if len(row.column_pins) != len(row.columns):
        raise LayoutError(f"row {row.name}: {len(row.columns)} columns, its PCells draw {len(row.column_pins)}")
    centre = [middle(pin) for pin in row.column_pins]

    # source and drain straps
    for net, y in row.strap_tracks.items():
        picks = [k for k, column in enumerate(row.columns) if column == net]
        n = cell.track(y)
        for k in picks:
            grid, m = column_vias[k]
            cell.design.append(grid.via(mn=[m, n]))
        cell.channel.strap(net, y, centre[picks[0]], -1)
        if net == ring.net:
            cell.via("Metal1", "Metal2", ring.right_centre, y)
    for net, y in row.under_tracks.items():
        picks = [k for k, column in enumerate(row.columns) if column == net]
        for k in picks:
            x0, y0, x1, _ = row.column_pins[k].xy.ravel()
            cell.rect("Metal1", (x0, y, x1, y0 + 100))
            cell.via("Metal1", "Metal2", centre[k], y)
        cell.channel.strap(net, y, centre[picks[0]], -1)
        if net == ring.net:
            cell.via("Metal1", "Metal2", ring.right_centre, y)

    # gate bars
    gate_centre = [middle(pin) for pin in row.gate_pins]
    for net, y in row.gate_tracks.items():
        picks = [k for k, gate in enumerate(row.gates) if gate == net]
        for k in picks:
            x0, _, x1, _ = row.gate_pins[k].xy.ravel()
            cell.rect("GatPoly", (x0, row.y + row.finger // 2, x1, y))
            grid, m = gate_vias[k]
            cell.design.append(grid.via(mn=[m, cell.track(y)]))
        left, right = gate_centre[picks[0]], gate_centre[picks[-1]]
        cell.rect("GatPoly", (left - 150, y - 150, right + 150, y + 150))
        short = max(0, up(-(-tech.area_rule("M1.d") // 210), 10) - (right - left + 290))  # a lone gate's bar keeps M1.d
        cell.rect("Metal1", (left - 145 - short // 2, y - 105, right + 145 + short - short // 2, y + 105))
        cell.channel.strap(net, y, left, -1)

    # dummies
    row.dummies = []
    for side in (-1, 1):
        if side < 0:
            x = row.x - GAP - row.dummy_width
        else:
            x = row.x + row.active_width + GAP
        dummy = cell.place(row.kind, row.dummy_params, x, row.y, f"{row.name}_dummy{'LR'[side > 0]}")
        row.dummies.append(dummy)
        tie_dummy(cell, row, dummy, ring, side)


def middle(pin):
    return int((pin.xy[0][0] + pin.xy[1][0]) // 2)


def vias_of(name, pins, pitch, bottom):
    """(grid, column) of each pin on a column grid of one PCell, onto the Metal2 tracks."""
    first = middle(pins[0])
    grid = tech.column_grid(name, first, pitch, bottom=bottom)
    return [(grid, first // pitch + k) for k in range(len(pins))]


def tie_dummy(cell, row, dummy, ring, side):
    """Gate, drain and source of a dummy on Metal1 to the ring, over the top gate track."""
    pins = dummy.pins
    y = row.gate_tracks[row.gate_nets[0]]
    columns = [pins[f"sd{k}"] for k in range(DUMMY_FINGERS + 1)]
    gates = [pins[f"g{k}"] for k in range(DUMMY_FINGERS)]
    for gate in gates:
        x0, _, x1, _ = gate.xy.ravel()
        cell.rect("GatPoly", (x0, row.y + row.finger // 2, x1, y))
        cell.via("GatPoly", "Metal1", (x0 + x1) // 2, y)
    xs = [int(value) for gate in gates for value in gate.xy[:, 0]]
    cell.rect("GatPoly", (min(xs), y - 150, max(xs), y + 150))
    for column in columns:
        x0, y0, x1, y1 = column.xy.ravel()
        cell.rect("Metal1", (x0, y1 - 200, x1, y))
    inner = columns[-1] if side < 0 else columns[0]
    outer_edge = ring.left_inner if side < 0 else ring.right_inner
    reach = inner.xy[1][0] if side < 0 else inner.xy[0][0]
    cell.rect("Metal1", (outer_edge + 300 * side, y - 105, reach, y + 105))
