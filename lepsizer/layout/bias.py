"""Floorplan of the constant-gm bias.

The NMOS rows stand in a ptap1 ring with a rung between rows, the start-up
devices below the core pair, whose K-times device stands as K PCells around the
unit device, folded into rows of CENTROID_FINGERS fingers a PCell. The PMOS mirror
tree and the start-up pull-up stand above in an ntap1 ring. Right of the rings
runs the channel, and right of it stand the rppd chains and the capacitor."""

from . import passives, rings, rows
from .cell import Cell, kind_of
from .rings import RING_MARGIN, TAP_WIDTH
from .tech import LayoutError

REGION_GAP = 2000


def core_pair(circuit, supplies):
    """(unit, partner): an NMOS diode with its source on a supply, and the NMOS on its gate whose source is no supply."""
    nmos = [device for device in circuit.devices if kind_of(device) == "nmosHV"]
    for unit in nmos:
        drain, gate, source, _ = unit.nets
        if drain != gate or source not in supplies:
            continue
        partners = [device for device in nmos if device is not unit and device.nets[1] == gate
                    and device.nets[2] not in supplies]
        if len(partners) == 1:
            return unit, partners[0]
    raise LayoutError("no core pair: an NMOS diode on a supply and one NMOS on its gate with its source off the supplies")


class Generator(Cell):
    def build(self):
        supplies = (self.substrate, self.well)
        unit, partner = core_pair(self.circuit, supplies)
        core = rows.centroid(unit, partner)
        others = rows.rows_of([device for device in self.circuit.devices if device not in (unit, partner)], supplies)
        self.rows = placed = [*core, *others]
        for row in placed:
            rows.measure(self, row)
        nrows = sorted((row for row in others if row.kind == "nmosHV"), key=lambda row: row.name) + core
        prows = [row for row in others if row.kind == "pmosHV"]
        prows.sort(key=lambda row: (not set(row.columns) & set(core[0].columns), row.name))
        width = max(row.width for row in placed)
        left = RING_MARGIN + TAP_WIDTH

        # regions, right-aligned on the channel
        nwidth = max(row.width for row in nrows)
        # a rung between NMOS rows keeps every point of N+ within LU.b's reach of a tie
        nmos_ring = rings.region(self, "ptap1", self.substrate, nrows, TAP_WIDTH + RING_MARGIN,
                                 left + width - nwidth, nwidth, rungs=True)
        pmos_ring = None
        if prows:
            pwidth = max(row.width for row in prows)
            base = nmos_ring.outer[3] + REGION_GAP + TAP_WIDTH + RING_MARGIN
            pmos_ring = rings.region(self, "ntap1", self.well, prows, base, left + width - pwidth, pwidth)
        self.channel.x = max(ring.outer[2] for ring in (nmos_ring, pmos_ring) if ring) + 1000
        for row in nrows:
            rows.draw(self, row, nmos_ring)
        for row in prows:
            rows.draw(self, row, pmos_ring)

        # passives
        self.chains = passives.chains(self)
        capacitors = [device for device in self.circuit.devices if kind_of(device) == "cmim"]
        led = {net for chain in self.chains for net in [*chain.leads, *(dummy.nets[0] for dummy in chain.dummies)]}
        led |= {net for device in capacitors for net in device.nets}
        nets = list(dict.fromkeys([*self.circuit.ports, *(net for device in self.circuit.devices for net in device.nets)]))
        nets = [net for net in nets if net in self.channel.straps or net in self.circuit.ports or net in led]
        height = (pmos_ring or nmos_ring).outer[3]
        passives.columns(self, self.channel.x + len(nets) * self.p3 + passives.GAP, height, [*self.chains, *capacitors])

        return self.finish(nets, (nmos_ring, pmos_ring), placed)


def generate(circuit, cell, netlist=None):
    return (*Generator(circuit, cell).build(), ())
