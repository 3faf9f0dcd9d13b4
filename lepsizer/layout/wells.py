"""One NWell, one ThickGateOx and one pSD per PMOS row, drawn by klayout.db.

Each PCell draws these layers around itself only, and the gaps between
neighbours would break spacing and notch rules. laygo2 has no boolean
operations to merge them."""

from . import draw
from .tech import rule


def add(cell, top, nmos_ring, pmos_ring, rows):
    """The merged layers of a cell with its rings and rows, into the klayout.db top cell."""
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
        for instance in [*row.instances, *row.dummies]:
            found += db.Region(db.Box(*cell.outline(instance)))
        box = found.bbox()
        top.shapes(implant).insert(db.Box(box.left + 440, box.bottom + 220, box.right - 440, box.top - 220))
