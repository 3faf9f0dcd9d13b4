"""What every cell generator draws on: a laygo2 design with the kit's templates, and the netlist's checks.

A floorplan module subclasses Cell and says in build() which rows, rings and
passives go where; rows, rings, channel, passives and wells draw them."""

import numpy as np

from . import channel, draw, tech, wells
from .tech import LayoutError, rule

MOS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
PASSIVES = {"rppd": "rppd", "cap_cmim": "cmim"}
TERMINALS = {"nmosHV": 4, "pmosHV": 4, "rppd": 3, "cmim": 2}


def kind_of(device):
    model = device.model.lower()
    kind = MOS.get(model) or PASSIVES.get(model)
    if kind is None:
        known = ", ".join([*MOS, *PASSIVES])
        raise LayoutError(f"{device.name}: no layout for model {device.model} (known: {known})")
    if len(device.nets) != TERMINALS[kind]:
        raise LayoutError(f"{device.name}: {device.model} takes {TERMINALS[kind]} nets, the netlist gives {len(device.nets)}")
    return kind


def rails(circuit):
    """(substrate net, well net): the bulk of every NMOS, and of every PMOS."""
    found = {}
    for kind in MOS.values():
        bulks = {device.nets[3] for device in circuit.devices if kind_of(device) == kind}
        if len(bulks) > 1:
            raise LayoutError(f"the {kind} bulks are on {', '.join(sorted(bulks))}; one well net each is drawn")
        found[kind] = bulks.pop() if bulks else None
    return found["nmosHV"], found["pmosHV"]


class Cell:
    def __init__(self, circuit, name, instances=()):
        from laygo2.object.database import Design
        if name != circuit.name:
            raise LayoutError(f"the netlist's subcircuit is {circuit.name}, not {name}")
        self.circuit, self.name = circuit, name
        self.design = Design(name=name, libname="lepsizer")
        self.templates = tech.templates()
        self.placement = tech.placement_grid()
        self.channel = channel.Channel(self)
        self.p2, self.p3 = tech.m2_pitch(), tech.m3_pitch()
        self.substrate, self.well = rails(circuit)
        missing = [port for port in circuit.ports if not any(port in device.nets for device in [*circuit.devices, *instances])]
        if missing:
            raise LayoutError(f"ports {', '.join(missing)} reach no device")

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

    def passive_net(self, net):
        return any(net in device.nets[:2] for device in self.circuit.devices if kind_of(device) in PASSIVES.values())

    def finish(self, nets, regions, rows):
        """Trunks for the strapped nets, then the klayout.db cell with its wells and implants."""
        for ring in regions:
            if ring and ring.net in self.circuit.ports and ring.net not in self.channel.straps:
                raise LayoutError(f"the ring net {ring.net} reaches no strap")
        self.channel.trunks([net for net in nets if net is None or net in self.channel.straps])
        layout, top = draw.layout_of(self.design, self.name)
        wells.add(self, top, *regions, rows)
        return layout, top
