"""Floorplan of the biquad.

The bias and the three op-amps stand in a column at the west, placed as
instances of their own generated layouts, and the trim cells west of the op-amps
above the bias, turned so that their ports face east. East of them runs the
channel, its trunks in groups: the outputs, then supplies and bias nets, then
each op-amp's virtual grounds, with empty pitches between groups. East of the
channel stand the resistor arrays, each in a ptap1 ring, and the capacitor array
last."""

import tempfile
from pathlib import Path

from .. import biquad as circuit_plan
from .. import netlist as reader
from . import arrays, bias, draw, opamp, passives, tech, trim
from .cell import Cell, kind_of
from .tech import LayoutError, up

SUBCELLS = {"opamp": opamp, "bias": bias, "trim": trim}
TURNED = ("trim",)  # cells placed turned beside the column, their channel's ports facing east
CELL_GAP = 3000
SPACER = 2  # empty trunk pitches between groups
TRIM_GAP = 2000
LANE_SPACE = 1000  # a turned cell's ports to its first jog lane
STACK_CLEARANCE = 700  # a Metal4 strap to the Metal4 of a via stack in the column


class Generator(Cell):
    def __init__(self, circuit, name, netlist):
        self.instances = [device for device in circuit.devices if device.model in SUBCELLS]
        devices = [device for device in circuit.devices if device not in self.instances]
        super().__init__(reader.Subcircuit(circuit.name, circuit.ports, devices), name, self.instances)
        for port in ("VDD", "VSS"):
            if port not in circuit.ports:
                raise LayoutError(f"the biquad has no port {port}")
        self.substrate, self.well = "VSS", "VDD"
        self.netlist = netlist
        self.placed = []  # (cell name, x, y, turned)

    def build(self):
        with tempfile.TemporaryDirectory() as folder:
            made = self.subcells(Path(folder))
            standing = [device for device in self.instances if device.model not in TURNED]
            right = max(made[device.model][2][2] - made[device.model][2][0] for device in standing)
            self.column(made, right, standing)
            self.channel.x = right + 2000
            self.turned(made, [device for device in self.instances if device.model in TURNED])

            # passives
            chains = passives.series(self, [device for device in self.circuit.devices if kind_of(device) == "rppd"
                                            and device.nets[0] != device.nets[1]], stops=self.shared(),
                                     outside=self.shared())
            self.resistor_arrays = arrays.resistor_arrays(self, chains)
            self.capacitor_array, singles = self.capacitors()
            order = self.order(chains, singles)
            x0 = self.channel.x + len(order) * self.p3 + passives.GAP
            self.place_passives(x0, self.column_top, singles)

            self.channel.trunks(order)
            layout, cell = draw.layout_of(self.design, self.name)
            import klayout.db as db
            for model, (path, _, _, _) in made.items():
                layout.read(str(path))
                strip_labels(layout, layout.cell(model))
            for model, x, y, turned in self.placed:
                transform = db.Trans(1, True, x, y) if turned else db.Trans(x, y)
                cell.insert(db.CellInstArray(layout.cell(model).cell_index(), transform))
        return layout, cell, tuple(made)

    def subcells(self, folder):
        """Each own cell's layout from the same netlist: (GDS, port pins, outline, ports) by cell name."""
        made = {}
        for model in sorted({device.model for device in self.instances}):
            circuit = reader.read(self.netlist, model)
            generator = SUBCELLS[model].Generator(circuit, model)
            layout, top = generator.build()
            box = top.bbox()
            path = folder / f"{model}.gds"
            draw.save(layout, top, path)
            pins = {pin.netname: pin.xy for pin in generator.design.pins.values()}
            made[model] = (path, pins, (box.left, box.bottom, box.right, box.top), circuit.ports)
        return made

    def column(self, made, right, standing):
        """The bias, then the op-amps, upward and right-aligned; each port leads up past its cell into a strap."""
        from .tech import m3_width
        order = sorted(standing, key=lambda device: (device.model != "bias", device.name))
        y = 0
        half = m3_width() // 2
        self.boxes = {}  # placed outline of each standing cell, by instance name
        for device in order:
            _, pins, box, ports = made[device.model]
            dx, dy = right - box[2], y - box[1]
            self.placed.append((device.model, dx, dy, False))
            self.boxes[device.name] = (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
            above = up(box[3] + dy + 1000, self.p2)
            ranked = sorted(ports, key=lambda port: pins[port][0][0])
            for k, port in enumerate(ranked):
                net = device.nets[ports.index(port)]
                (x0, _), (x1, pin_top) = pins[port]
                x = int(x0 + x1) // 2 + dx
                track = above + k * self.p2
                self.rect("Metal3", (x - half, pin_top + dy - 500, x + half, track + 300))
                self.via("Metal2", "Metal3", x, track)
                self.channel.strap(net, track, x, -1)
            y = above + len(ports) * self.p2 + CELL_GAP
        self.column_top = y - CELL_GAP

    def turned(self, made, devices):
        """Turned cells upward from above the bias, west of the op-amps, each port on a Metal4 strap to its trunk.

        A cell is mirrored about the diagonal, so that its channel's ports face east. A
        virtual ground, or an output, crosses the column over its own op-amp only, where
        it couples to its own nets; a port that faces some other part of the column
        jogs there on a Metal3 lane between the cell and the column."""
        if not devices:
            return
        low = max(box[3] for name, box in self.boxes.items() if self.model_of(name) == "bias") + 1000
        east = min(box[0] for name, box in self.boxes.items() if self.model_of(name) != "bias")
        homes = self.homes()
        keep_out = self.stacks(made)
        lanes = max(len(made[device.model][3]) for device in devices)
        east -= LANE_SPACE + lanes * self.p3 + 1000
        y = low
        for device in sorted(devices, key=lambda device: device.name):
            _, pins, box, ports = made[device.model]
            dx, dy = east - box[3], up(y - box[0], tech.rule("grid"))
            self.placed.append((device.model, dx, dy, True))
            used = []
            jogs = []
            for port in sorted(ports, key=lambda port: pins[port][0][0]):
                net = device.nets[ports.index(port)]
                (x0, y0), (x1, y1) = pins[port]
                pin_y, pin_x = int(x0 + x1) // 2 + dy, int(y1) + dx
                window = homes.get(net)
                if (window is None or window[0] <= pin_y <= window[1]) and not blocked(pin_y, keep_out):
                    self.via("Metal3", "Metal4", pin_x - 250, pin_y)
                    self.channel.strap_over(net, pin_y, pin_x - 250)
                    used.append(pin_y)
                else:
                    jogs.append((net, pin_x, pin_y, window))
            self.jog(jogs, east, used, keep_out)
            y = box[2] + dy + TRIM_GAP
        if y - TRIM_GAP > self.column_top:
            raise LayoutError(f"the turned cells reach y = {y - TRIM_GAP} nm, over the column's top at "
                              f"{self.column_top} nm")

    def jog(self, jogs, east, used, keep_out):
        """Ports led on Metal3 lanes east of their cell to a track in their window, then on Metal4 to the trunk.

        Lanes of ports that jog upward are taken from the top port down, and downward
        from the bottom up, so no lane crosses the lead of another."""
        half = tech.m3_width() // 2
        upward = sorted((item for item in jogs if item[3] is None or item[2] < item[3][0]), key=lambda item: -item[2])
        downward = sorted((item for item in jogs if item not in upward), key=lambda item: item[2])
        for k, (net, pin_x, pin_y, window) in enumerate([*upward, *downward]):
            lane = east + LANE_SPACE + k * self.p3
            target = track_in(window, pin_y, used, keep_out, self.p2)
            used.append(target)
            self.rect("Metal3", (pin_x - 500, pin_y - half, lane + half, pin_y + half))
            self.rect("Metal3", (lane - half, min(pin_y, target) - half, lane + half, max(pin_y, target) + half))
            self.via("Metal3", "Metal4", lane, target)
            self.channel.strap_over(net, target, lane)

    def model_of(self, name):
        return next(device.model for device in self.instances if device.name == name)

    def homes(self):
        """(bottom, top) of the op-amp over which each virtual ground and each output may cross the column."""
        found = {}
        margin = 1000
        for device in self.instances:
            if device.model != "opamp":
                continue
            box = self.boxes[device.name]
            window = (box[1] + margin, box[3] - margin)
            _, _, plus, minus, output, _ = device.nets
            found[output] = window
            found[minus] = window
            for other in self.instances:
                if other.model in TURNED and minus in other.nets:
                    for net in other.nets:
                        if net not in found and net not in ("VDD", "VSS") and net not in self.circuit.ports:
                            found[net] = window
        return found

    def stacks(self, made):
        """(bottom, top) of the Metal4 of each placed standing cell, widened by the clearance a strap keeps."""
        import klayout.db as db
        found = []
        for model, x, y, turned in self.placed:
            if turned:
                continue
            layout = db.Layout()
            layout.read(str(made[model][0]))
            index = layout.find_layer(*tech.layer("Metal4"))
            if index is None:
                continue
            for shape in layout.top_cell().begin_shapes_rec(index).each():
                box = shape.shape().bbox().transformed(shape.trans())
                found.append((box.bottom + y - STACK_CLEARANCE, box.top + y + STACK_CLEARANCE))
        return found

    def shared(self):
        """Nets that no chain runs through: ports and the nets of the own cells and the capacitors."""
        nets = set(self.circuit.ports)
        nets |= {net for device in self.instances for net in device.nets}
        nets |= {net for device in self.circuit.devices if kind_of(device) == "cmim" for net in device.nets}
        return nets

    def capacitors(self):
        """The integrators' capacitors as one array with its dummies, and every other capacitor alone."""
        capacitors = [device for device in self.circuit.devices if kind_of(device) == "cmim"]
        by_name = {}
        for device in capacitors:
            by_name.setdefault(device.name[1:].split("[")[0].upper(), []).append(device)
        first, second = by_name.get("C1"), by_name.get("C2")
        dummies = [device for device in capacitors if device.nets[0] == device.nets[1]]
        if not first or not second:
            raise LayoutError("the biquad needs C1 and C2 for its capacitor array")
        rows, columns = circuit_plan.capacitor_grid(len(first))
        array = arrays.CapacitorArray(first, second, dummies, rows, columns)
        singles = [device for device in capacitors if device not in (*first, *second, *dummies)]
        return array, singles

    def order(self, chains, singles):
        """Trunks west to east: outputs, supplies and bias nets, then each op-amp's virtual grounds."""
        outputs = [port for port in self.circuit.ports if port not in ("VDD", "VSS")]
        bias_nets = [net for device in self.instances if device.model == "bias" for net in device.nets]
        supplies = [net for net in ["VDD", "VSS", *bias_nets] if net not in outputs]
        groups = []
        for device in sorted((device for device in self.instances if device.model == "opamp"),
                             key=lambda device: device.name):
            _, _, plus, minus, output, _ = device.nets
            group = [net for net in (plus, minus) if net not in supplies and net not in outputs]
            for chain in chains:
                if len(chain.units) == 1 and minus in chain.leads:
                    group += [net for net in chain.leads if net != minus]
            for other in self.instances:
                if other.model in TURNED and minus in other.nets:
                    group += [net for net in other.nets if net not in (*supplies, *outputs, *group)]
            groups.append(group)
        order = outputs + [None] * SPACER + list(dict.fromkeys(supplies))
        for group in groups:
            order += [None] * SPACER + group
        known = set(order)
        nets = [net for device in [*self.circuit.devices, *self.instances] for net in device.nets]
        extra = [net for net in dict.fromkeys(nets) if net not in known and self.led(net, chains, singles)]
        if extra:
            raise LayoutError(f"nets {', '.join(extra)} belong to no group of trunks")
        return order

    def led(self, net, chains, singles):
        return (any(net in device.nets for device in self.instances)
                or any(net in chain.leads for chain in chains)
                or any(net in device.nets for device in singles)
                or any(net in device.nets for device in [*self.capacitor_array.first, *self.capacitor_array.second]))

    def place_passives(self, x0, height, singles):
        """Resistor arrays and lone capacitors in columns, tallest first, then the capacitor array."""
        items = [(arrays.resistor_size(self, array), array) for array in self.resistor_arrays]
        items += [(passives.extent(self, device), device) for device in singles]
        array_size = arrays.capacitor_size(self, self.capacitor_array)
        height = max(height, array_size[1], *(size[1] for size, _ in items))
        columns = []  # x, filled, width
        for (width, tall), item in sorted(items, key=lambda entry: -entry[0][1]):
            column = next((column for column in columns if column[1] + tall <= height), None)
            if column is None:
                column = [columns[-1][0] + columns[-1][2] + passives.GAP if columns else x0, 0, 0]
                columns.append(column)
            if isinstance(item, arrays.ResistorArray):
                arrays.resistor_row(self, item, column[0], column[1])
            else:
                passives.capacitor(self, item, column[0], column[1])
            column[1] += tall + passives.GAP
            column[2] = max(column[2], width)
        x = columns[-1][0] + columns[-1][2] + passives.GAP if columns else x0
        arrays.capacitor_array(self, self.capacitor_array, x, 0)


def blocked(y, keep_out):
    return any(low <= y <= high for low, high in keep_out)


def track_in(window, near, used, keep_out, pitch):
    """The Metal2-grid track nearest near within window, clear of keep_out and half a micron from every used y."""
    low, high = window if window else (near - 50 * pitch, near + 50 * pitch)
    tracks = sorted(range(up(low, pitch), high + 1, pitch), key=lambda y: abs(y - near))
    for y in tracks:
        if not blocked(y, keep_out) and all(abs(y - other) >= 500 for other in used):
            return y
    raise LayoutError(f"no free track for a strap between y = {low} and {high} nm")


def strip_labels(layout, cell):
    """Texts and pin shapes off an own cell placed in the biquad, whose port names would repeat once flattened."""
    from . import tech
    pins = {number for (name, purpose), number in tech.layers().items() if purpose in ("pin", "text")}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.shapes(index)
        if (info.layer, info.datatype) in pins:
            shapes.clear()
            continue
        for shape in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(shape)


def generate(circuit, cell, netlist=None):
    if netlist is None:
        raise LayoutError("the biquad's floorplan reads its own cells from the netlist")
    return Generator(circuit, cell, netlist).build()
