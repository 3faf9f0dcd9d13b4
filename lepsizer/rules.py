"""The project's own layout rules, checked on the flattened top cell of a GDS.

python -m lepsizer.rules guard_ring GDS [GDS ...]

Each rule is one function that takes a GDS path and returns a result, and one
subcommand that prints it and exits 1 on any failure."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from . import kit
from .layout import tech


class RuleError(RuntimeError):
    pass


@dataclasses.dataclass
class Device:
    kind: str
    position: tuple
    distance: float | None = None
    cause: str = ""

    def where(self):
        return f"({self.position[0]:.2f}, {self.position[1]:.2f}) um"


@dataclasses.dataclass
class GuardRing:
    cell: str
    nmos: int
    pmos: int
    worst: Device | None
    failures: list

    @property
    def passed(self):
        return not self.failures

    def lines(self):
        state = "all in closed rings" if self.passed else f"{len(self.failures)} not in closed rings"
        line = f"guard_ring {self.cell}: {self.nmos} nmos, {self.pmos} pmos, {state}"
        if self.worst:
            line += f"; worst {self.worst.kind} at {self.worst.where()}, {self.worst.distance:.2f} um from its ring"
        return [line]

    def failure_lines(self):
        return [f"guard_ring {self.cell}: {device.kind} at {device.where()}: {device.cause}" for device in self.failures]


# Reading

def read(path):
    """The layout and its only top cell, or RuleError."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, the rules need exactly one")
    return layout, tops[0]


def flat(layout, top, name):
    """Every shape of a kit layer under the top cell, merged."""
    import klayout.db as db
    number, datatype = tech.layer(name)
    found = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == (number, datatype):
            found += db.Region(top.begin_shapes_rec(index))
    return found.merged()


# Distances

def _segment_distance(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length))
    return math.hypot(point[0] - start[0] - t * dx, point[1] - start[1] - t * dy)


def distance(first, second):
    """Least edge-to-edge distance between two polygons that do not cross, in database units."""
    def segments(polygon):
        return [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in polygon.each_edge()]

    best = math.inf
    for a in segments(first):
        for b in segments(second):
            best = min(best, _segment_distance(a[0], *b), _segment_distance(a[1], *b),
                       _segment_distance(b[0], *a), _segment_distance(b[1], *a))
    return best


# Guard ring

def guard_ring(path):
    """Every MOS device in a closed ring of ties of its own kind.

    A device is an Activ island with GatPoly on it. A PMOS lies in NWell under pSD
    and needs a closed ntap1 ring in its own NWell. An NMOS lies outside NWell and
    off pSD and needs a closed ptap1 ring. A tie is Activ with no GatPoly, ptap1
    where pSD covers it outside NWell, ntap1 where it is in NWell without pSD.
    A layout with no MOS device passes with 0 nmos and 0 pmos."""
    import klayout.db as db
    layout, top = read(path)
    activ, gate = flat(layout, top, "Activ"), flat(layout, top, "GatPoly")
    implant, well = flat(layout, top, "pSD"), flat(layout, top, "NWell")

    # Devices and ties
    devices = activ.interacting(activ & gate)
    ties = activ - devices
    ptap = (ties & implant) - well
    ntap = (ties & well) - implant
    n_plus = ties - implant

    # Rings and their openings
    def rings(region):
        return [(ring, db.Region(ring).holes()) for ring in region.merged().each()]

    kinds = {"ptap1": rings(ptap), "ntap1": rings(ntap), "n_plus": rings(n_plus)}

    def enclosing(kind, island):
        return [ring for ring, holes in kinds[kind] if not island.inside(holes).is_empty()]

    counts = {"nmos": 0, "pmos": 0}
    checked, failures = [], []
    for polygon in devices.each():
        island = db.Region(polygon)
        box = polygon.bbox()
        position = (box.center().x * layout.dbu, box.center().y * layout.dbu)
        in_well, off_well = not island.inside(well).is_empty(), (island & well).is_empty()
        under_implant, off_implant = not island.inside(implant).is_empty(), (island & implant).is_empty()
        if in_well and under_implant:
            kind, own, other = "pmos", "ntap1", "ptap1"
            own_well = well.interacting(island)
            found = [ring for ring in enclosing(own, island) if not db.Region(ring).inside(own_well).is_empty()]
        elif off_well and off_implant:
            kind, own, other = "nmos", "ptap1", "ntap1"
            found = enclosing(own, island)
        else:
            failures.append(Device("mos", position, cause="neither NMOS nor PMOS, NWell or pSD covers part of it"))
            continue
        counts[kind] += 1

        if found:
            checked.append(Device(kind, position, min(distance(polygon, ring) for ring in found) * layout.dbu))
            continue
        if kind == "pmos" and enclosing("ntap1", island):
            cause = "its ntap1 ring is not in the device's NWell"
        elif kind == "pmos" and enclosing("n_plus", island):
            cause = "its ntap1 ring is not all in NWell"
        elif enclosing(other, island):
            cause = f"in a {other} ring, needs {own}"
        else:
            cause = f"in no closed {own} ring"
        failures.append(Device(kind, position, cause=cause))

    worst = max(checked, key=lambda device: device.distance, default=None)
    return GuardRing(top.name, counts["nmos"], counts["pmos"], worst, failures)


# Command line

RULES = {"guard_ring": guard_ring}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lepsizer.rules", description="Check the project's own layout rules.")
    commands = parser.add_subparsers(dest="rule", required=True)
    for name, function in RULES.items():
        command = commands.add_parser(name, help=function.__doc__.splitlines()[0])
        command.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    passed = True
    for path in args.gds:
        try:
            result = RULES[args.rule](path)
        except (RuleError, tech.LayoutError, kit.KitError) as error:
            print(f"{args.rule}: {error}", file=sys.stderr)
            passed = False
            continue
        for line in result.lines():
            print(line)
        for line in result.failure_lines():
            print(line, file=sys.stderr)
        passed = passed and result.passed
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
