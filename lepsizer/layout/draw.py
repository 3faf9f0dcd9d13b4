"""From a laygo2 design to GDS through klayout.db: PCells, wires, pins and the merged implant and well layers."""

import os
from pathlib import Path

import numpy as np

from . import tech

ORIENTATIONS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
                "MX": (0, True), "MY": (2, True)}


def layout_of(design, top_name):
    """klayout.db layout of a laygo2 design. Instances become the kit's PCells, rects boxes, pins labels.

    laygo2 writes a PCell instance as a name only; the geometry comes from the
    kit's PCell code, which runs in klayout.db."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = tech.UNIT
    top = layout.create_cell(top_name)
    variants = {}
    for instance in design.instances.values():
        if instance.cellname.startswith("via_"):
            _, bottom, top_layer, counts = instance.cellname.split("_")
            name, params = "via_stack", tech.via_params(bottom, top_layer, *map(int, counts.split("x")))
        else:
            name, params = instance.cellname, instance.params["pcell"]
        key = (name, tuple(sorted(params.items())))
        if key not in variants:
            variants[key] = tech.pcell(layout, name, params)
        rotation, mirror = ORIENTATIONS[instance.transform]
        x, y = (int(value) for value in instance.xy)
        top.insert(db.CellInstArray(variants[key].cell_index(), db.Trans(rotation, mirror, x, y)))
    for rect in design.rects.values():
        top.shapes(index(layout, *rect.layer)).insert(box_of(rect))
    for pin in design.pins.values():
        box = box_of(pin)
        top.shapes(index(layout, pin.layer[0], "pin")).insert(box)
        top.shapes(index(layout, pin.layer[0], "text")).insert(db.Text(pin.netname, db.Trans(box.center().x, box.center().y)))
    return layout, top


def box_of(shape):
    import klayout.db as db
    xy = np.sort(np.asarray(shape.xy), axis=0)
    hext = int(getattr(shape, "hextension", 0) or 0)
    vext = int(getattr(shape, "vextension", 0) or 0)
    return db.Box(int(xy[0][0]) - hext, int(xy[0][1]) - vext, int(xy[1][0]) + hext, int(xy[1][1]) + vext)


def index(layout, name, purpose="drawing"):
    return layout.layer(*tech.layer(name, purpose))


def plain_names(layout, top, prefix, keep=()):
    """Subcells named PREFIX_PCELL_N. Library variants carry names such as nmosHV$3.

    Cells named in keep, and every cell under them, keep their names."""
    kept = set()
    for name in keep:
        cell = layout.cell(name)
        if cell is not None:
            kept |= {cell.cell_index(), *cell.called_cells()}
    counts = {}
    for index_ in sorted(top.called_cells()):
        if index_ in kept:
            continue
        cell = layout.cell(index_)
        base = cell.name.split("$")[0]
        counts[base] = counts.get(base, 0) + 1
        cell.name = f"{prefix}_{base}_{counts[base]}"


def save(layout, top, path, keep=()):
    """Write to a temporary name beside the target and rename, so a failed run leaves no GDS."""
    import klayout.db as db
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.add_cell(top.cell_index())
    partial = path.with_name(f".{path.name}.{os.getpid()}.part")
    try:
        layout.write(str(partial), options)
        plain = db.Layout()
        plain.read(str(partial))
        cell = plain.cell(top.name)
        plain_names(plain, cell, top.name, keep)
        options.clear_cells()
        options.add_cell(cell.cell_index())
        plain.write(str(partial), options)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
