"""Floorplan of the biquad.

The bias and the three op-amps stand in a column at the west, placed as
instances of their own generated layouts. East of them runs the channel, its
trunks in groups: the outputs, then supplies and bias nets, then each op-amp's
virtual grounds, with empty pitches between groups. East of the channel stand
the resistor arrays, each in a ptap1 ring, and the capacitor array last."""

import tempfile
from pathlib import Path

from .. import biquad as circuit_plan
from .. import netlist as reader
from . import arrays, bias, draw, opamp, passives
from .cell import Cell, kind_of
from .tech import LayoutError, up

SUBCELLS = {"opamp": opamp, "bias": bias}
CELL_GAP = 3000
SPACER = 2  # empty trunk pitches between groups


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
        self.placed = []  # (cell name, x, y)

    def build(self):
        with tempfile.TemporaryDirectory() as folder:
            made = self.subcells(Path(folder))
            right = max(box[2] - box[0] for _, _, box, _ in made.values())
            top = self.column(made, right)
            self.channel.x = right + 2000

            # passives
            chains = passives.series(self, [device for device in self.circuit.devices if kind_of(device) == "rppd"
                                            and device.nets[0] != device.nets[1]], stops=self.shared(),
                                     outside=self.shared())
            self.resistor_arrays = arrays.resistor_arrays(self, chains)
            self.capacitor_array, singles = self.capacitors()
            order = self.order(chains, singles)
            x0 = self.channel.x + len(order) * self.p3 + passives.GAP
            self.place_passives(x0, top, singles)

            self.channel.trunks(order)
            layout, cell = draw.layout_of(self.design, self.name)
            import klayout.db as db
            for model, (path, _, _, _) in made.items():
                layout.read(str(path))
                strip_labels(layout, layout.cell(model))
            for model, x, y in self.placed:
                cell.insert(db.CellInstArray(layout.cell(model).cell_index(), db.Trans(x, y)))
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

    def column(self, made, right):
        """The bias, then the op-amps, upward and right-aligned; each port leads up past its cell into a strap."""
        from .tech import m3_width
        order = sorted(self.instances, key=lambda device: (device.model != "bias", device.name))
        y = 0
        half = m3_width() // 2
        for device in order:
            _, pins, box, ports = made[device.model]
            dx, dy = right - box[2], y - box[1]
            self.placed.append((device.model, dx, dy))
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
        return y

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
