"""Layout generators for the biquad's cells on SG13G2, one floorplan module per cell."""

import importlib

from .. import kit
from ..netlist import NetlistError
from .tech import LayoutError

CELLS = {"opamp": "opamp", "bias": "bias", "trim": "trim", "biquad": "biquad"}  # cell, floorplan module


def main(cell, netlist, gds):
    """Write the layout of cell from its schematic netlist to gds: (top cell, width um, height um). No gds on any error."""
    from .. import netlist as reader
    from . import draw
    if cell not in CELLS:
        raise LayoutError(f"no generator for cell {cell} (cells: {', '.join(CELLS)})")
    kit.tech()
    circuit = reader.read(netlist, cell)
    floorplan = importlib.import_module(f"{__name__}.{CELLS[cell]}")
    layout, top, keep = floorplan.generate(circuit, cell, netlist)
    draw.save(layout, top, gds, keep)
    box = top.dbbox()
    return top.name, box.width(), box.height()


__all__ = ["main", "LayoutError", "NetlistError", "CELLS"]
