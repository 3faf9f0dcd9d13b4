"""SG13G2 for the layout generators: rules, layers, the kit's PCells, and laygo2 templates and grids.

Rule values come from the kit's KLayout DRC deck and layer numbers from its layer
properties. Outlines and pins of the laygo2 templates are measured on the kit's
own PCells, evaluated in a scratch layout, so a template always agrees with what
the PCell draws."""

import contextlib
import functools
import json
import os
import re
import shutil
import sys
import tempfile

import numpy as np

from .. import kit

UNIT = 0.001
LIBRARY = "SG13_dev"
CUTS = {("GatPoly", "Metal1"): "Cont", ("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}


class LayoutError(RuntimeError):
    pass


def nm(microns):
    return int(round(microns / UNIT))


def snap(value, step=None):
    step = step or rule("grid")
    return int(round(value / step)) * step


def up(value, step):
    return -(-int(value) // step) * step


def down(value, step):
    return (int(value) // step) * step


# Rules and layers

@functools.cache
def rules():
    path = kit.tech() / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise kit.KitError(f"rule values of the DRC deck not found at {path}")
    return json.loads(path.read_text())["drc_rules"]


def rule(name):
    """A rule value in nm, by the name the deck prints (M2.a, Cnt.b, grid)."""
    return nm(_rule(name))


def area_rule(name):
    """An area rule in nm^2 (M1.d)."""
    return int(round(_rule(name) / UNIT**2))


def _rule(name):
    key = re.sub(r"^M[2-5]_", "Mn_", name.replace(".", "_"))  # the deck states Metal2 to Metal5 once, as Mn
    if key not in rules():
        raise LayoutError(f"the DRC deck has no rule {name}")
    return rules()[key]


@functools.cache
def layers():
    path = kit.tech() / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise kit.KitError(f"layer properties not found at {path}")
    pairs = re.findall(r"<name>(\S+?)\.(\w+)</name>\s*<source>(\d+)/(\d+)</source>", path.read_text())
    return {(name, purpose): (int(number), int(datatype)) for name, purpose, number, datatype in pairs}


def layer(name, purpose="drawing"):
    try:
        return layers()[name, purpose]
    except KeyError:
        raise LayoutError(f"the kit has no layer {name}.{purpose}") from None


# The kit's PCells

@contextlib.contextmanager
def _quiet():
    """The PCell library warns on the C++ side, once per PCell, that psutil is missing; pass on everything else."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = [os.dup(1), os.dup(2)]
    with tempfile.TemporaryFile() as caught:
        os.dup2(caught.fileno(), 1)
        os.dup2(caught.fileno(), 2)
        try:
            yield
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for fd, copy in zip((1, 2), saved):
                os.dup2(copy, fd)
                os.close(copy)
            caught.seek(0)
            for line in caught.read().decode(errors="replace").splitlines():
                if "psutil" not in line:
                    print(line, file=sys.stderr)


@contextlib.contextmanager
def private_tempdir():
    """A temporary folder of this process's own for tempfile, removed on leaving.

    The kit's PCell library writes each preprocessed module to a fixed name in
    tempfile's folder and removes it after the import, so two processes that
    load it at once in a shared folder remove each other's files."""
    saved = tempfile.tempdir
    folder = tempfile.mkdtemp(prefix="lepsizer-pcell-")
    tempfile.tempdir = folder
    try:
        yield folder
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(folder)


@functools.cache
def library():
    for path in map(str, kit.klayout_python()):
        if path not in sys.path:
            sys.path.insert(0, path)
    import klayout.db as db
    with private_tempdir(), _quiet():
        import sg13g2_pycell_lib  # noqa: F401  registers the library
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise kit.KitError(f"the kit's PCell library {LIBRARY} did not register")
    return found


def pcell(layout, name, params):
    """A variant of the kit's PCell in layout. Parameters are the PCell's own, sizes as strings such as '2u'."""
    library()
    cell = layout.create_cell(name, LIBRARY, dict(params))
    if cell is None:
        raise LayoutError(f"the kit has no PCell {name}")
    return cell


@functools.cache
def _scratch():
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = UNIT
    return layout


@functools.cache
def _measured(name, frozen):
    """{(layer name, purpose): [boxes in nm]} of one PCell variant."""
    layout = _scratch()
    cell = pcell(layout, name, dict(frozen))
    names = {number: key for key, number in layers().items()}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = names.get((info.layer, info.datatype))
        boxes = [item.shape().bbox().transformed(item.trans()) for item in cell.begin_shapes_rec(index).each()
                 if not item.shape().is_text()] if key else []
        if boxes:
            found[key] = sorted((box.left, box.bottom, box.right, box.top) for box in boxes)
    found["bbox"] = [(cell.bbox().left, cell.bbox().bottom, cell.bbox().right, cell.bbox().top)]
    return found


def measured(name, params):
    return _measured(name, tuple(sorted(params.items())))


def microns(value):
    """A PCell size string: whole nm, no float noise."""
    return f"{round(value / 1000, 3):g}u"


# laygo2 templates

def _pin(box, layer_name, netname):
    from laygo2.object.physical import Pin
    return Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]]), layer=[layer_name, "drawing"], netname=netname)


def _box(boxes):
    return np.array([[min(b[0] for b in boxes), min(b[1] for b in boxes)], [max(b[2] for b in boxes), max(b[3] for b in boxes)]])


def _mos_pins(params):
    """Source/drain columns sd0..sdN on Metal1 and gates g0..gN-1 on GatPoly, left to right."""
    shapes = measured(params["cell"], params["pcell"])
    active = _box(shapes["Activ", "drawing"])
    columns = [box for box in shapes["Metal1", "drawing"] if box[1] <= active[0][1] and box[3] >= active[1][1]]
    gates = shapes["GatPoly", "drawing"]
    pins = {f"sd{k}": _pin(box, "Metal1", f"sd{k}") for k, box in enumerate(sorted(columns))}
    pins |= {f"g{k}": _pin(box, "GatPoly", f"g{k}") for k, box in enumerate(sorted(gates))}
    return pins


def _tap_pins(params):
    shapes = measured(params["cell"], params["pcell"])
    return {"tie": _pin(shapes["Metal1", "pin"][0], "Metal1", "tie"),
            "active": _pin(shapes["Activ", "drawing"][0], "Activ", "active")}


def _resistor_pins(params):
    """The two Metal1 heads, lower first."""
    shapes = measured(params["cell"], params["pcell"])
    heads = sorted(shapes["Metal1", "pin"], key=lambda box: (box[1], box[0]))
    return {"minus": _pin(heads[0], "Metal1", "minus"), "plus": _pin(heads[-1], "Metal1", "plus")}


def _capacitor_pins(params):
    shapes = measured(params["cell"], params["pcell"])
    return {"top": _pin(shapes["TopMetal1", "drawing"][0], "TopMetal1", "top"),
            "bottom": _pin(shapes["Metal5", "drawing"][0], "Metal5", "bottom"),
            "mim": _pin(shapes["MIM", "drawing"][0], "MIM", "mim")}


def _via_pins(params):
    shapes = measured("via_stack", params["pcell"])
    names = [params["pcell"]["b_layer"], params["pcell"]["t_layer"]]
    return {name: _pin(_box(shapes[name, "drawing"]).ravel(), name, name) for name in names}


PIN_FUNCTIONS = {"nmosHV": _mos_pins, "pmosHV": _mos_pins, "ptap1": _tap_pins, "ntap1": _tap_pins,
                 "rppd": _resistor_pins, "cmim": _capacitor_pins, "via_stack": _via_pins}


@functools.cache
def templates():
    """laygo2 templates of the kit's PCells. Their params are {'cell': PCell name, 'pcell': PCell parameters}."""
    from laygo2.object.database import TemplateLibrary
    from laygo2.object.template import ParameterizedInstanceTemplate

    found = TemplateLibrary(name="sg13g2_templates")
    for name, pins in PIN_FUNCTIONS.items():
        def outline(params, name=name):
            shapes = measured(name, params["pcell"])
            return _box(shapes["bbox"])
        found.append(ParameterizedInstanceTemplate(libname=LIBRARY, cellname=name, bbox_func=outline, pins_func=pins))
    for bottom, top in CUTS:
        found.append(via_template(bottom, top))
    return found


def via_template(bottom, top, columns=1, rows=1):
    """A via stack as a fixed laygo2 template, so a routing grid's viamap can hold it."""
    from laygo2.object.template import NativeInstanceTemplate
    params = via_params(bottom, top, columns, rows)
    shapes = measured("via_stack", params)
    return NativeInstanceTemplate(libname=LIBRARY, cellname=f"via_{bottom}_{top}_{columns}x{rows}",
                                  bbox=_box(shapes["bbox"]), pins=_via_pins({"pcell": params}))


def via_params(bottom, top, columns=1, rows=1):
    return {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
            "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}


# laygo2 grids

def placement_grid():
    """Every instance origin sits on the manufacturing grid."""
    from laygo2.object.grid import OneDimGrid, PlacementGrid
    step = rule("grid")
    return PlacementGrid(name="placement", vgrid=OneDimGrid(name="placement_x", scope=[0, step], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, step], elements=[0]))


def m2_width():
    return rule("M2.a")  # as tall as the Metal2 of a one-cut via stack


def m2_pitch():
    return rule("M2.a") + rule("M2.b")


def m3_width():
    """As wide as the Metal3 of a one-cut Via2 stack, so a via adds no notch to a trunk."""
    return up(_box(measured("via_stack", via_params("Metal2", "Metal3"))["Metal3", "drawing"])[1][0] * 2, rule("grid"))


def m3_pitch():
    return m3_width() + rule("M3.b")


def track_grid(name, vertical, horizontal, vpitch, hpitch, vwidth, hwidth, via, xoffset=0, yoffset=0, hextension=None):
    """A laygo2 routing grid of one vertical and one horizontal layer, periodic, with one via template at each crossing."""
    from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, RoutingGrid

    def layers_of(name_, purpose):
        return CircularMapping([[name_, purpose]], dtype=object)

    via_half = via.bbox()[1]
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, vpitch], elements=[xoffset % vpitch]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, hpitch], elements=[yoffset % hpitch]),
        vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([int(via_half[1])]),
        hextension=CircularMapping([int(via_half[0]) if hextension is None else hextension]),
        vextension0=CircularMapping([0]), hextension0=CircularMapping([0]),
        vlayer=layers_of(vertical, "drawing"), hlayer=layers_of(horizontal, "drawing"),
        pin_vlayer=layers_of(vertical, "pin"), pin_hlayer=layers_of(horizontal, "pin"),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="horizontal")


def channel_grid():
    """Metal2 straps across, Metal3 trunks up and down, Via2 where they meet."""
    return track_grid("channel", "Metal3", "Metal2", m3_pitch(), m2_pitch(), m3_width(), m2_width(),
                      via_template("Metal2", "Metal3"))


def column_grid(name, first, pitch, bottom="Metal1"):
    """Via1 (or a poly contact stacked with Via1) on a device's columns or gates, onto the Metal2 tracks."""
    return track_grid(name, bottom, "Metal2", pitch, m2_pitch(), rule("Cnt.a"), m2_width(),
                      via_template(bottom, "Metal2"), xoffset=first)
