"""Floorplan of the two-stage Miller op-amp.

The NMOS rows stand in a ptap1 ring, bias rows below the pair, and the PMOS rows
above in an ntap1 ring, the mirror load nearest the pair. The channel runs right
of the rings, the nulling resistor and the Miller capacitor right of the channel."""

from . import passives, rings, rows
from .cell import Cell
from .rings import RING_MARGIN, TAP_WIDTH
from .tech import LayoutError

REGION_GAP = 2000


class Generator(Cell):
    def build(self):
        self.rows = placed = rows.rows_of(self.circuit.devices, (self.substrate, self.well))
        if not placed:
            raise LayoutError("the netlist holds no transistor")
        for row in placed:
            rows.measure(self, row)
        supplies = (self.substrate, self.well)
        nrows = [row for row in placed if row.kind == "nmosHV"]
        prows = [row for row in placed if row.kind == "pmosHV"]
        nrows.sort(key=lambda row: (row.source not in supplies, row.name))
        loads = {net for row in nrows if row.source not in supplies for net in row.columns}
        prows.sort(key=lambda row: (not set(row.columns) & loads, row.name))
        width = max(row.width for row in placed)
        left = RING_MARGIN + TAP_WIDTH

        nmos_ring = pmos_ring = None
        if nrows:
            nmos_ring = rings.region(self, "ptap1", self.substrate, nrows, TAP_WIDTH + RING_MARGIN, left, width)
        if prows:
            base = (nmos_ring.outer[3] if nmos_ring else 0) + REGION_GAP + TAP_WIDTH + RING_MARGIN
            pmos_ring = rings.region(self, "ntap1", self.well, prows, base, left, width)
        self.channel.x = max(ring.outer[2] for ring in (nmos_ring, pmos_ring) if ring) + 1000
        for row in nrows:
            rows.draw(self, row, nmos_ring)
        for row in prows:
            rows.draw(self, row, pmos_ring)

        nets = list(dict.fromkeys([*self.circuit.ports, *(net for device in self.circuit.devices for net in device.nets)]))
        nets = [net for net in nets if net in self.channel.straps or net in self.circuit.ports or self.passive_net(net)]
        passives.column(self, self.channel.x + len(nets) * self.p3 + passives.GAP, 0)
        return self.finish(nets, (nmos_ring, pmos_ring), placed)


def generate(circuit, cell, netlist=None):
    return (*Generator(circuit, cell).build(), ())
