"""Layout of the two-stage Miller op-amp, generated from its schematic netlist.

Transistors are grouped into rows by their connections: a pair shares a source
that is no rail, a mirror shares a gate and a rail source. Each row is one
multi-finger PCell with its fingers interleaved and a dummy at each end. laygo2
places the rows, rings, passives and vias on grids and routes the Metal2 straps
and Metal3 trunks; klayout.db draws the PCells and the merged wells."""

import dataclasses
import math
from collections import defaultdict

import numpy as np

from . import draw, tech
from .tech import LayoutError, down, nm, rule, up

MOS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
PASSIVES = {"rppd": "rppd", "cap_cmim": "cmim"}
TERMINALS = {"nmosHV": 4, "pmosHV": 4, "rppd": 3, "cmim": 2}

TAP_WIDTH = 1000  # NBL.a asks 1 um of nBuLay, and ntap1 draws its nBuLay over the whole tap
RING_MARGIN = 1000
REGION_GAP = 2000
DUMMY_GAP = 500
DUMMY_FINGERS = 1
PASSIVE_GAP = 2000
MAX_ROW = 40000


@dataclasses.dataclass
class Row:
    """Transistors in one multi-finger PCell. Lengths in nm; gates and owners by finger, columns left to right."""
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
    x: int = 0
    y: int = 0
    instance: object = None
    dummies: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return "_".join(device.name for device in self.devices) + (f"_{self.part}" if self.part else "")

    @property
    def gate_nets(self):
        return list(dict.fromkeys(self.gates))


# Netlist to rows

def kind_of(device):
    model = device.model.lower()
    kind = MOS.get(model) or PASSIVES.get(model)
    if kind is None:
        known = ", ".join([*MOS, *PASSIVES])
        raise LayoutError(f"{device.name}: no layout for model {device.model} (known: {known})")
    if len(device.nets) != TERMINALS[kind]:
        raise LayoutError(f"{device.name}: {device.model} takes {TERMINALS[kind]} nets, the netlist gives {len(device.nets)}")
    return kind


def fingers(device):
    count = int(device.value("ng", 1)) * int(device.value("m", 1))
    if count < 1:
        raise LayoutError(f"{device.name}: ng and m must be at least 1")
    return count


def finger_width(device):
    width = nm(device.value("w") * 1e6 / int(device.value("ng", 1)))
    if width < rule("Act.a") * 2:
        raise LayoutError(f"{device.name}: finger width {width} nm is below the 0.3 um this generator routes")
    if width % 10:
        raise LayoutError(f"{device.name}: finger width {width} nm is no multiple of 10 nm")
    return width


def rails(circuit):
    """(substrate net, well net): the bulk of every NMOS, and of every PMOS."""
    found = {}
    for kind in MOS.values():
        bulks = {device.nets[3] for device in circuit.devices if kind_of(device) == kind}
        if len(bulks) > 1:
            raise LayoutError(f"the {kind} bulks are on {', '.join(sorted(bulks))}; one well net each is drawn")
        found[kind] = bulks.pop() if bulks else None
    return found["nmosHV"], found["pmosHV"]


def rows_of(circuit):
    """Rows of transistors that share kind, source, length and finger width; on a rail source, also the gate."""
    supplies = set(rails(circuit))
    groups = defaultdict(list)
    for device in circuit.devices:
        kind = kind_of(device)
        if kind not in MOS.values():
            continue
        drain, gate, source, _ = device.nets
        key = (kind, source, nm(device.value("l") * 1e6), finger_width(device))
        groups[key + ((gate,) if source in supplies else ())].append(device)
    rows = []
    for (kind, source, length, finger, *_), devices in groups.items():
        odd = [device for device in devices if fingers(device) % 2]
        for extra in odd[2:]:
            devices.remove(extra)
            rows.append(Row(kind, [extra], source, length, finger))
        if len({device.nets[1] for device in devices}) > 2:
            rows += [Row(kind, [device], source, length, finger) for device in devices]
        else:
            rows.append(Row(kind, devices, source, length, finger))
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


def pcell_params(kind, finger, length, count):
    model = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}[kind]
    return {"model": model, "w": tech.microns(finger * count), "ws": tech.microns(finger),
            "l": tech.microns(length), "ng": str(count), "m": "1"}


# Generator

class Generator:
    def __init__(self, circuit, name):
        from laygo2.object.database import Design
        self.circuit, self.name = circuit, name
        self.design = Design(name=name, libname="lepsizer")
        self.templates = tech.templates()
        self.placement = tech.placement_grid()
        self.channel = tech.channel_grid()
        self.p2, self.p3 = tech.m2_pitch(), tech.m3_pitch()
        self.substrate, self.well = rails(circuit)
        self.straps = defaultdict(list)  # track y and start x, by net
        self.busy = defaultdict(list)  # taken spans, by track
        for device in circuit.devices:
            kind_of(device)
        missing = [port for port in circuit.ports if not any(port in device.nets for device in circuit.devices)]
        if missing:
            raise LayoutError(f"ports {', '.join(missing)} reach no device")

    # laygo2 helpers

    def place(self, cell, params, x, y, name):
        template = self.templates[cell]
        instance = template.generate(name=name, params={"cell": cell, "pcell": params})
        step = rule("grid")
        if x % step or y % step:
            raise LayoutError(f"{name} lands off the {step} nm grid at ({x}, {y})")
        self.design.place(inst=instance, grid=self.placement, mn=[x // step, y // step])
        return instance

    def outline(self, instance):
        """(x0, y0, x1, y1) of a placed PCell. laygo2's own bbox starts at the origin, these outlines need not."""
        box = self.templates[instance.cellname].bbox(instance.params) + np.asarray(instance.xy)
        return tuple(int(value) for value in box.ravel())

    def rect(self, layer_name, box, purpose="drawing"):
        from laygo2.object.physical import Rect
        x0, y0, x1, y1 = (int(value) for value in box)
        self.design.append(Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]),
                                layer=[layer_name, purpose]))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        template = tech.via_template(bottom, top, columns, rows)
        instance = template.generate()
        instance.xy = np.array([x, y])
        self.design.append(instance)
        return instance

    def track(self, y):
        return y // self.p2

    def strap(self, net, y, x, side):
        """A Metal2 strap on a track from x to the net's trunk, coming from the rows (side -1) or the passives (1)."""
        self.straps[net].append((y, x))
        span = (x, math.inf) if side < 0 else (self.channel_x, x)
        self.busy[self.track(y)].append((*span, net))

    def free(self, y, x0, x1, net):
        gap = rule("M2.b") + 290
        return all(other == net or x1 + gap <= a or b + gap <= x0 for a, b, other in self.busy[self.track(y)])

    # Rows

    def build_rows(self, rows):
        for row in rows:
            params = pcell_params(row.kind, row.finger, row.length, len(row.gates))
            dummy = pcell_params(row.kind, row.finger, row.length, DUMMY_FINGERS)
            row.params, row.dummy_params = params, dummy
            pins = self.templates[row.kind].pins({"cell": row.kind, "pcell": params})
            row.active_width = self.active_width(row.kind, params)
            row.pitch = int(pins["sd1"].xy[0][0] - pins["sd0"].xy[0][0])
            row.dummy_width = self.active_width(row.kind, dummy)
            row.width = row.active_width + 2 * (DUMMY_GAP + row.dummy_width)

    def active_width(self, kind, params):
        box = tech.measured(kind, params)["Activ", "drawing"]
        return max(b[2] for b in box) - min(b[0] for b in box)

    def stack(self, rows, bottom, x0, width):
        """Place rows upward from bottom; returns the top of the last one."""
        y = bottom
        for row in rows:
            row.x = tech.snap(x0 + (width - row.width) // 2 + DUMMY_GAP + row.dummy_width)
            row.y = self.fit(row, y)
            y = row.top + 2 * self.p2
        return y

    def fit(self, row, floor):
        """Activ bottom of a row so that its lowest feature clears floor, with a Metal2 track just inside the Activ."""
        y = up(floor + 700 + 105, self.p2) - 105
        while True:
            self.tracks_of(row, y)
            if row.bottom >= floor:
                return y
            y += self.p2

    def tracks_of(self, row, y):
        """Metal2 tracks of a row with its Activ bottom at y: gate tracks above and below, straps over the Activ."""
        clear = 150 + rule("Gat.b") + rule("Gat.c")  # a bar clears the poly ends of the other net's gates
        top_gate = up(y + row.finger + clear, self.p2)
        bottom_gate = down(y - clear, self.p2)
        nets = list(dict.fromkeys(row.columns))
        inside = list(range(up(y + 105, self.p2), down(y + row.finger - 105, self.p2) + 1, self.p2))
        if len(inside) < len(nets):
            raise LayoutError(f"row {row.name}: a finger of {row.finger} nm holds {len(inside)} Metal2 straps, "
                              f"{len(nets)} nets need one each")
        spread = [inside[round(k * (len(inside) - 1) / max(len(nets) - 1, 1))] for k in range(len(nets))]
        if len(nets) == 1:
            spread = [inside[len(inside) // 2]]
        row.strap_tracks = dict(zip(nets, spread))
        row.gate_tracks = {row.gate_nets[0]: top_gate}
        if len(row.gate_nets) > 1:
            row.gate_tracks[row.gate_nets[1]] = bottom_gate
        row.top = top_gate + 150
        row.bottom = (bottom_gate - 150) if len(row.gate_nets) > 1 else y - rule("Gat.c") - 400

    def draw_row(self, row, ring):
        row.instance = self.place(row.kind, row.params, row.x, row.y, row.name)
        pins = row.instance.pins
        columns = [pins[f"sd{k}"] for k in range(len(row.columns))]
        gates = [pins[f"g{k}"] for k in range(len(row.gates))]
        centre = [int((pin.xy[0][0] + pin.xy[1][0]) // 2) for pin in columns]

        # source and drain straps
        grid = tech.column_grid(f"{row.name}_sd", centre[0], row.pitch)
        first = centre[0] // row.pitch
        for net, y in row.strap_tracks.items():
            picks = [k for k, column in enumerate(row.columns) if column == net]
            n = self.track(y)
            for k in picks:
                self.design.append(grid.via(mn=[first + k, n]))
            self.strap(net, y, centre[picks[0]], -1)
            if net == ring.net:
                self.via("Metal1", "Metal2", ring.right_centre, y)

        # gate bars
        gate_centre = [int((pin.xy[0][0] + pin.xy[1][0]) // 2) for pin in gates]
        ggrid = tech.column_grid(f"{row.name}_g", gate_centre[0], row.pitch, bottom="GatPoly")
        gfirst = gate_centre[0] // row.pitch
        for net, y in row.gate_tracks.items():
            picks = [k for k, gate in enumerate(row.gates) if gate == net]
            for k in picks:
                x0, _, x1, _ = gates[k].xy.ravel()
                self.rect("GatPoly", (x0, row.y + row.finger // 2, x1, y))
                self.design.append(ggrid.via(mn=[gfirst + k, self.track(y)]))
            left, right = gate_centre[picks[0]], gate_centre[picks[-1]]
            self.rect("GatPoly", (left - 150, y - 150, right + 150, y + 150))
            self.rect("Metal1", (left - 145, y - 105, right + 145, y + 105))
            self.strap(net, y, left, -1)

        # dummies
        for side in (-1, 1):
            if side < 0:
                x = row.x - DUMMY_GAP - row.dummy_width
            else:
                x = row.x + row.active_width + DUMMY_GAP
            dummy = self.place(row.kind, row.dummy_params, x, row.y, f"{row.name}_dummy{'LR'[side > 0]}")
            row.dummies.append(dummy)
            self.tie_dummy(row, dummy, ring, side)

    def tie_dummy(self, row, dummy, ring, side):
        pins = dummy.pins
        y = row.gate_tracks[row.gate_nets[0]]
        columns = [pins[f"sd{k}"] for k in range(DUMMY_FINGERS + 1)]
        gates = [pins[f"g{k}"] for k in range(DUMMY_FINGERS)]
        for gate in gates:
            x0, _, x1, _ = gate.xy.ravel()
            self.rect("GatPoly", (x0, row.y + row.finger // 2, x1, y))
            self.via("GatPoly", "Metal1", (x0 + x1) // 2, y)
        xs = [int(value) for gate in gates for value in gate.xy[:, 0]]
        self.rect("GatPoly", (min(xs), y - 150, max(xs), y + 150))
        for column in columns:
            x0, y0, x1, y1 = column.xy.ravel()
            self.rect("Metal1", (x0, y1 - 200, x1, y))
        inner = columns[-1] if side < 0 else columns[0]
        outer_edge = ring.left_inner if side < 0 else ring.right_inner
        reach = inner.xy[1][0] if side < 0 else inner.xy[0][0]
        self.rect("Metal1", (outer_edge + 300 * side, y - 105, reach, y + 105))

    # Rings

    def ring(self, cell, box, net):
        """A tap ring of four PCell pieces around box (x0, y0, x1, y1), the inner opening."""
        pitch = rule("Cnt.a") + rule("Cnt.b")
        x0, y0, x1, y1 = box
        count = math.ceil((y1 - y0 - 20) / pitch)
        height = count * pitch + 20  # contacts of a side piece sit 0.1 um from its ends, 0.18 um from the crosspieces' ones
        x0, x1 = tech.snap(x0), tech.snap(x1)
        y0 = tech.snap(y0)
        y1 = y0 + height
        t = TAP_WIDTH
        width = x1 - x0 + 2 * t
        pieces = [(x0 - t, y0 - t, width, t), (x0 - t, y1, width, t), (x0 - t, y0, t, height), (x1, y0, t, height)]
        for k, (x, y, w, l) in enumerate(pieces):
            self.place(cell, {"w": tech.microns(w), "l": tech.microns(l)}, x, y, f"{cell}_{net}_{k}")
        inset = 80
        for x in (x0 - t, x1):
            self.rect("Metal1", (x + inset, y0 - t + 500, x + t - inset, y0 + 500))
            self.rect("Metal1", (x + inset, y1 - 500, x + t - inset, y1 + t - 500))
        return Ring(net, (x0 - t, y0 - t, x1 + t, y1 + t), (x0, y0, x1, y1))

    # Channel

    def trunks(self, order):
        from laygo2.object.physical import Pin
        first = up(self.channel_x, self.p3) // self.p3
        top = max(y for pieces in self.straps.values() for y, _ in pieces)
        self.trunk_x = {}
        for k, net in enumerate(order):
            pieces = self.straps.get(net, [])
            if not pieces:
                raise LayoutError(f"net {net} has nothing to connect")
            m = first + k
            x = m * self.p3
            self.trunk_x[net] = x
            ys = [y for y, _ in pieces]
            high = top + 2 * self.p2 if net in self.circuit.ports else max(ys)
            if len(pieces) > 1 or net in self.circuit.ports:
                wire = self.channel.route(mn=[[m, self.track(min(ys))], [m, self.track(high)]])
                self.design.append(wire)
            for y, _ in pieces:
                self.design.append(self.channel.via(mn=[m, self.track(y)]))
            if net in self.circuit.ports:
                half = tech.m3_width() // 2
                self.design.append(Pin(xy=np.array([[x - half, high - 500], [x + half, high]]),
                                       layer=["Metal3", "pin"], netname=net))
        half = tech.m2_width() // 2
        for net, pieces in self.straps.items():
            x = self.trunk_x[net]
            for y, start in pieces:
                self.rect("Metal2", (min(start, x) - 145, y - half, max(start, x) + 145, y + half))

    # Passives

    def passives(self, x0, y0):
        """The Miller capacitor and the nulling resistor, right of the channel, joined to it on free tracks."""
        y = y0
        for device in self.circuit.devices:
            kind = kind_of(device)
            if kind == "rppd":
                y = self.resistor(device, x0, y) + PASSIVE_GAP
        for device in self.circuit.devices:
            kind = kind_of(device)
            if kind == "cmim":
                y = self.capacitor(device, x0, y) + PASSIVE_GAP
        return y

    def resistor(self, device, x0, y0):
        params = {"w": tech.microns(nm(device.value("w") * 1e6)), "l": tech.microns(nm(device.value("l") * 1e6)),
                  "b": str(int(device.value("b", 0))), "m": "1"}
        if "ps" in device.params:
            params["ps"] = tech.microns(nm(device.value("ps") * 1e6))
        if int(device.value("m", 1)) != 1:
            raise LayoutError(f"{device.name}: m={device.value('m')} resistors are not drawn; give one PCell's w and l")
        if int(params["b"]) % 2 == 0 and int(params["b"]) and device.value("ps", 0.18e-6) >= 0.4e-6:
            raise LayoutError(f"{device.name}: the rppd PCell draws a broken resistor for an even b with ps of 0.4 um or more")
        template = self.templates["rppd"]
        box = template.bbox({"cell": "rppd", "pcell": params})
        x = tech.snap(x0 + 2000 - box[0][0])
        y = tech.snap(up(y0 + 1000 - box[0][1], self.p2))
        instance = self.place("rppd", params, x, y, device.name)
        heads = [instance.pins["minus"], instance.pins["plus"]]
        nets = device.nets[:2]
        for head, net, direction in zip(heads, nets, (-1, 1)):
            hx0, hy0, hx1, hy1 = head.xy.ravel()
            cx = (hx0 + hx1) // 2
            start = down(hy0, self.p2) if direction < 0 else up(hy1, self.p2)
            ty = self.free_track(start, direction, self.channel_x, cx, net)
            self.rect("Metal1", (hx0, min(ty - 105, hy0), hx1, max(ty + 105, hy1)))
            self.via("Metal1", "Metal2", cx, ty)
            self.strap(net, ty, cx, 1)
        return self.outline(instance)[3] + 1000

    def capacitor(self, device, x0, y0):
        params = {"w": tech.microns(nm(device.value("w") * 1e6)), "l": tech.microns(nm(device.value("l") * 1e6)), "m": "1"}
        if int(device.value("m", 1)) != 1:
            raise LayoutError(f"{device.name}: m={device.value('m')} capacitors are not drawn; give one PCell's w and l")
        template = self.templates["cmim"]
        box = template.bbox({"cell": "cmim", "pcell": params})
        stack_x = tech.snap(x0 + 2000)
        x = tech.snap(stack_x + 3000 - box[0][0])
        y = tech.snap(y0 + 2000 - box[0][1])
        instance = self.place("cmim", params, x, y, device.name)
        top_net, bottom_net = device.nets
        plate = instance.pins["bottom"].xy.ravel()
        top = instance.pins["top"].xy.ravel()
        # bottom plate tongue
        ty = self.free_track(up(plate[1] + 1500, self.p2), 1, self.channel_x, stack_x, bottom_net)
        self.via("Metal2", "Metal5", stack_x, ty, 2, 2)
        self.block(ty, stack_x)
        self.rect("Metal5", (stack_x - 300, ty - 300, plate[0] + 10, ty + 300))
        self.strap(bottom_net, ty, stack_x, 1)
        # top plate tongue
        ty = self.free_track(down(top[3] - 2000, self.p2), -1, self.channel_x, stack_x, top_net)
        self.via("Metal2", "TopMetal1", stack_x, ty, 2, 2)
        self.block(ty, stack_x)
        half = max(rule("TM1.a"), 1640) // 2 + 10
        self.rect("TopMetal1", (stack_x - 500, ty - half, top[0] + 1000, ty + half))
        self.strap(top_net, ty, stack_x, 1)
        return self.outline(instance)[3]

    def block(self, y, x):
        for side in (-1, 1):
            self.busy[self.track(y) + side].append((x - 400, x + 400, "stack"))

    def free_track(self, y, direction, x0, x1, net):
        for _ in range(200):
            # a 2x2 stack's Metal2 reaches into the tracks beside its own
            if self.free(y, min(x0, x1), max(x0, x1), net) and all(
                    self.free(y + side * self.p2, x1 - 400, x1 + 400, "stack") for side in (-1, 1)):
                return y
            y += direction * self.p2
        raise LayoutError(f"no free Metal2 track for {net}")

    # Wells and implants

    def wells(self, top, nmos_ring, pmos_ring, rows):
        """One NWell, one ThickGateOx and one pSD per PMOS row, drawn by klayout.db.

        Each PCell draws these layers around itself only, and the gaps between
        neighbours would break spacing and notch rules. laygo2 has no boolean
        operations to merge them."""
        import klayout.db as db
        layout = top.layout()
        grow = rule("NW.e1")  # NWell past a tie in ThickGateOx
        if pmos_ring:
            x0, y0, x1, y1 = pmos_ring.outer
            top.shapes(draw.index(layout, "NWell")).insert(db.Box(x0 - grow, y0 - grow, x1 + grow, y1 + grow))
        boxes = [ring.outer for ring in (nmos_ring, pmos_ring) if ring]
        oxide = grow + rule("TGO.a")
        x0, y0 = (min(box[k] for box in boxes) - oxide for k in (0, 1))
        x1, y1 = (max(box[k] for box in boxes) + oxide for k in (2, 3))
        top.shapes(draw.index(layout, "ThickGateOx")).insert(db.Box(x0, y0, x1, y1))
        implant = draw.index(layout, "pSD")
        for row in rows:
            if row.kind != "pmosHV":
                continue
            found = db.Region()
            for instance in [row.instance, *row.dummies]:
                found += db.Region(db.Box(*self.outline(instance)))
            box = found.bbox()
            top.shapes(implant).insert(db.Box(box.left + 440, box.bottom + 220, box.right - 440, box.top - 220))

    # Whole cell

    def build(self):
        self.rows = rows = rows_of(self.circuit)
        if not rows:
            raise LayoutError("the netlist holds no transistor")
        self.build_rows(rows)
        nrows = [row for row in rows if row.kind == "nmosHV"]
        prows = [row for row in rows if row.kind == "pmosHV"]
        nrows.sort(key=lambda row: (row.source not in (self.substrate, self.well), row.name))
        loads = {net for row in nrows if row.source not in (self.substrate, self.well) for net in row.columns}
        prows.sort(key=lambda row: (not set(row.columns) & loads, row.name))
        width = max(row.width for row in rows)
        left = RING_MARGIN + TAP_WIDTH

        bottom = TAP_WIDTH + RING_MARGIN
        top = self.stack(nrows, bottom, left, width) if nrows else bottom
        nmos_box = (left - RING_MARGIN, bottom - RING_MARGIN, left + width + RING_MARGIN, top + RING_MARGIN)
        nmos_ring = self.ring("ptap1", nmos_box, self.substrate) if nrows else None
        pmos_ring = None
        if prows:
            base = (nmos_ring.outer[3] if nmos_ring else 0) + REGION_GAP + TAP_WIDTH + RING_MARGIN
            ptop = self.stack(prows, base, left, width)
            pmos_box = (left - RING_MARGIN, base - RING_MARGIN, left + width + RING_MARGIN, ptop + RING_MARGIN)
            pmos_ring = self.ring("ntap1", pmos_box, self.well)
        self.channel_x = max(ring.outer[2] for ring in (nmos_ring, pmos_ring) if ring) + 1000
        for row in nrows:
            self.draw_row(row, nmos_ring)
        for row in prows:
            self.draw_row(row, pmos_ring)

        nets = list(dict.fromkeys([*self.circuit.ports, *(net for device in self.circuit.devices for net in device.nets)]))
        nets = [net for net in nets if net in self.straps or net in self.circuit.ports or self.passive_net(net)]
        passive_x = self.channel_x + len(nets) * self.p3 + PASSIVE_GAP
        self.passives(passive_x, 0)
        order = [net for net in nets if net in self.straps]
        for ring in (nmos_ring, pmos_ring):
            if ring and ring.net in self.circuit.ports and ring.net not in self.straps:
                raise LayoutError(f"the ring net {ring.net} reaches no strap")
        self.trunks(order)
        layout, top_cell = draw.layout_of(self.design, self.name)
        self.wells(top_cell, nmos_ring, pmos_ring, rows)
        return layout, top_cell

    def passive_net(self, net):
        return any(net in device.nets[:2] for device in self.circuit.devices if kind_of(device) in PASSIVES.values())


@dataclasses.dataclass
class Ring:
    net: str
    outer: tuple
    inner: tuple

    @property
    def left_inner(self):
        return self.inner[0]

    @property
    def right_inner(self):
        return self.inner[2]

    @property
    def right_centre(self):
        return self.inner[2] + TAP_WIDTH // 2


def generate(circuit, cell):
    if cell != circuit.name:
        raise LayoutError(f"the netlist's subcircuit is {circuit.name}, not {cell}")
    return Generator(circuit, cell).build()
