"""The project's own layout rules, checked on the flattened top cell of a GDS.

python -m lepsizer.rules RULE GDS [GDS ...] [--cell NAME]

Each rule is one function that takes a GDS path and returns a result, and one
subcommand that prints it and exits 1 on any failure. Beside the guard rings we
measure how close a layout comes to two of the kit's rules, LU.b and the
wide-metal spacing rules, and print the margin to each."""

import argparse
import dataclasses
import heapq
import math
import sys
from pathlib import Path

import numpy as np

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

def read(path, cell=None):
    """The layout and the named cell, or its only top cell; RuleError otherwise."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise RuleError(f"{path} holds no cell {cell}")
        return layout, found
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, the rules need exactly one")
    return layout, tops[0]


def read_drawn(path, cell=None):
    """As read, and a cell without shapes is refused."""
    layout, top = read(path, cell)
    if top.bbox().empty():
        raise RuleError(f"cell {top.name} of {path} is empty")
    return layout, top


def flat(layout, top, name, purpose="drawing"):
    """Every shape of a kit layer under the top cell, merged."""
    import klayout.db as db
    number, datatype = tech.layer(name, purpose)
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

def guard_ring(path, cell=None):
    """Every MOS device in a closed ring of ties of its own kind.

    A device is an Activ island with GatPoly on it. A PMOS lies in NWell under pSD
    and needs a closed ntap1 ring in its own NWell. An NMOS lies outside NWell and
    off pSD and needs a closed ptap1 ring. A tie is Activ with no GatPoly, ptap1
    where pSD covers it outside NWell, ntap1 where it is in NWell without pSD.
    A layout with no MOS device passes with 0 nmos and 0 pmos."""
    import klayout.db as db
    layout, top = read(path, cell)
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


# Substrate-tie distance

LATCHUP_TIE_DISTANCE = 20.0  # LU.b, um
TOLERANCE = 0.005  # um, of the farthest point's distance


@dataclasses.dataclass
class TieDistance:
    cell: str
    areas: int
    farthest: float | None
    place: tuple | None

    @property
    def margin(self):
        return None if self.farthest is None else LATCHUP_TIE_DISTANCE - self.farthest

    @property
    def passed(self):
        return self.farthest is None or self.margin >= 0

    def lines(self):
        head = f"latchup_tie_distance {self.cell}:"
        if self.farthest is None:
            return [f"{head} no N+ area outside NWell"]
        return [f"{head} {self.areas} N+ areas, farthest point {self.farthest:.3f} um from a substrate tie "
                f"at ({self.place[0]:.2f}, {self.place[1]:.2f}) um, margin {self.margin:+.3f} um "
                f"to {LATCHUP_TIE_DISTANCE:g} um"]

    def failure_lines(self):
        if self.passed:
            return []
        return [f"latchup_tie_distance {self.cell}: N+ at ({self.place[0]:.2f}, {self.place[1]:.2f}) um "
                f"is {self.farthest:.3f} um from a substrate tie, past {LATCHUP_TIE_DISTANCE:g} um"]


def _segments(region):
    return np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()], dtype=float)


def _distances(points, segments):
    """Distance from every point to every segment, points by rows."""
    start, direction = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    offset = points[:, None, :] - start[None, :, :]
    t = np.clip((offset * direction[None]).sum(axis=2) / length[None], 0.0, 1.0)
    gap = offset - t[..., None] * direction[None]
    return np.sqrt((gap ** 2).sum(axis=2))


def _clip(points, axis, value, below):
    """A convex polygon cut by the line coordinate[axis] = value, keeping one side."""
    kept = []
    for index, point in enumerate(points):
        following = points[(index + 1) % len(points)]
        inside = point[axis] <= value if below else point[axis] >= value
        inside_next = following[axis] <= value if below else following[axis] >= value
        if inside:
            kept.append(point)
        if inside != inside_next:
            t = (value - point[axis]) / (following[axis] - point[axis])
            kept.append(point + t * (following - point))
    return np.array(kept)


def _is_box(points):
    return len(points) == 4 and len(set(points[:, 0])) == 2 and len(set(points[:, 1])) == 2


def _quarters(points):
    low, high = points.min(axis=0), points.max(axis=0)
    middle = (low + high) / 2
    if _is_box(points):
        xs, ys = (low[0], middle[0], high[0]), (low[1], middle[1], high[1])
        return [np.array([(xs[i], ys[j]), (xs[i + 1], ys[j]), (xs[i + 1], ys[j + 1]), (xs[i], ys[j + 1])])
                for i in (0, 1) for j in (0, 1)]
    pieces = []
    for left in (True, False):
        half = _clip(points, 0, middle[0], left)
        if len(half) < 3:
            continue
        for bottom in (True, False):
            quarter = _clip(half, 1, middle[1], bottom)
            if len(quarter) >= 3 and np.ptp(quarter, axis=0).min() > 0:
                pieces.append(quarter)
    return pieces


def farthest_point(areas, ties, unit):
    """The point of areas farthest from ties, and its distance, both in um.

    Branch and bound over convex pieces of the areas. The distance to one tie
    segment is convex, so over a piece it peaks at a vertex, and no point of the
    piece lies farther from the ties than the least of those peaks. Pieces are
    quartered until no bound exceeds the best distance found by TOLERANCE."""
    import klayout.db as db
    segments = _segments(ties)
    tolerance = TOLERANCE / unit
    best, place, queue, order = -1.0, None, [], 0

    def push(points, nearby):
        nonlocal best, place, order
        probes = np.vstack([points.mean(axis=0), points])
        distances = _distances(probes, nearby)
        nearest = distances.min(axis=1)
        top = int(nearest.argmax())
        if nearest[top] > best:
            best, place = float(nearest[top]), probes[top]
        bound = distances[1:].max(axis=0).min()
        if bound > best + tolerance:
            heapq.heappush(queue, (-bound, order, points, nearby))
            order += 1

    for polygon in areas.each():
        box = polygon.bbox()
        corner = np.array([[box.left, box.bottom], [box.right, box.top]], dtype=float)
        bound = _distances(corner.mean(axis=0)[None], segments).min() + np.hypot(*(corner[1] - corner[0])) / 2
        # only ties within the bound can be nearest to a point of this area
        below = np.minimum(segments[:, [0, 1]], segments[:, [2, 3]])
        above = np.maximum(segments[:, [0, 1]], segments[:, [2, 3]])
        gap = np.maximum(np.maximum(corner[0] - above, below - corner[1]), 0.0)
        nearby = segments[np.hypot(gap[:, 0], gap[:, 1]) <= bound + 1]
        for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
            push(np.array([(point.x, point.y) for point in piece.each_point_hull()], dtype=float), nearby)

    while queue:
        bound, _, points, nearby = heapq.heappop(queue)
        if -bound <= best + tolerance:
            break
        for quarter in _quarters(points):
            push(quarter, nearby)
    return best * unit, (place[0] * unit, place[1] * unit)


def latchup_tie_distance(path, cell=None):
    """Every point of N+ Activ outside NWell within 20 um of a substrate tie (LU.b).

    N+ is Activ under neither pSD nor nSD.block, and a substrate tie is Activ
    under pSD, both outside NWell and PWell.block, as the kit's deck derives them.
    The kit passes an N+ area when any of it lies within reach of a tie. We
    measure the farthest point of each area, which is the stricter reading."""
    layout, top = read_drawn(path, cell)
    activ, implant = flat(layout, top, "Activ"), flat(layout, top, "pSD")
    excluded = flat(layout, top, "NWell") + flat(layout, top, "PWell", "block")
    n_plus = (activ - implant - flat(layout, top, "nSD", "block") - excluded).merged()
    ties = ((activ & implant) - excluded).merged()
    if ties.is_empty():
        raise RuleError(f"cell {top.name} of {path} has no substrate tie")
    if n_plus.is_empty():
        return TieDistance(top.name, 0, None, None)
    distance_um, place = farthest_point(n_plus, ties, layout.dbu)
    return TieDistance(top.name, n_plus.count(), distance_um, place)


# Wide-metal spacing

@dataclasses.dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float  # a line wider than this, um
    run: float  # over a parallel run longer than this, um
    space: float  # needs at least this space, um


WIDE_METAL_RULES = (
    WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *(WideRule(f"M{level}.{suffix}", f"Metal{level}", width, run, space)
      for level in range(2, 6) for suffix, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))),
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)
HORIZON = 2.0  # um searched beyond each rule's space


@dataclasses.dataclass
class WideSpace:
    rule: WideRule
    drawn: bool
    wide: bool = False
    space: float | None = None
    place: tuple | None = None

    @property
    def margin(self):
        return None if self.space is None else self.space - self.rule.space

    @property
    def passed(self):
        return self.space is None or self.margin >= 0

    def line(self, cell):
        head = f"wide_metal_spacing {cell} {self.rule.name}:"
        if not self.drawn:
            return f"{head} no {self.rule.layer}"
        if not self.wide:
            return f"{head} no {self.rule.layer} line wider than {self.rule.width:g} um"
        if self.space is None:
            return (f"{head} no space under {self.rule.space + HORIZON:g} um beside a line wider than "
                    f"{self.rule.width:g} um over a run past {self.rule.run:g} um")
        return (f"{head} least space {self.space:.3f} um at ({self.place[0]:.2f}, {self.place[1]:.2f}) um, "
                f"margin {self.margin:+.3f} um to {self.rule.space:g} um")


@dataclasses.dataclass
class WideMetal:
    cell: str
    spaces: list

    @property
    def passed(self):
        return all(space.passed for space in self.spaces)

    def lines(self):
        return [space.line(self.cell) for space in self.spaces]

    def failure_lines(self):
        return [f"{space.line(self.cell)}, rule broken" for space in self.spaces if not space.passed]


def wide_space(metal, rule, unit):
    """The least space beside a line wider than rule.width over a run past rule.run.

    Returns (wide, space in um, place), space and place None where no such space
    lies within HORIZON of the rule."""
    import klayout.db as db
    half = int(round(rule.width / 2 / unit))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return False, None, None
    reach = int(round((rule.space + HORIZON) / unit))
    run = int(round(rule.run / unit)) + 1
    # Where the neighbour is wide too, its own edge shields it from the two-layer
    # check, so the space between wide lines is measured on the wide layer alone.
    beside = metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None, run, None)
    between = wide.space_check(reach, False, db.Metrics.Euclidian, None, run, None)
    least = min([*beside.each(), *between.each()], key=lambda pair: pair.distance(), default=None)
    if least is None:
        return True, None, None
    centre = least.bbox().center()
    return True, least.distance() * unit, (centre.x * unit, centre.y * unit)


def wide_metal_spacing(path, cell=None):
    """Space beside wide lines over long parallel runs on Metal1 to Metal5 and TopMetal2 (Mn.e, Mn.f, TM2.bR).

    A line is wide where the metal survives shrinking by half the width and
    growing back, and a space counts only over a projection past the run, as in
    the kit's deck. Unlike the deck, we also measure between two wide lines.
    Each rule reports its least space."""
    layout, top = read_drawn(path, cell)
    spaces = []
    for rule in WIDE_METAL_RULES:
        metal = flat(layout, top, rule.layer)
        if metal.is_empty():
            spaces.append(WideSpace(rule, False))
            continue
        spaces.append(WideSpace(rule, True, *wide_space(metal, rule, layout.dbu)))
    return WideMetal(top.name, spaces)


# Command line

RULES = {"guard_ring": guard_ring, "latchup_tie_distance": latchup_tie_distance,
         "wide_metal_spacing": wide_metal_spacing}


def run(names, paths, cell=None):
    """Each named rule on each file, printed; True when every one ran and passed."""
    passed = True
    for path in paths:
        for name in names:
            try:
                result = RULES[name](path, cell)
            except (RuleError, tech.LayoutError, kit.KitError) as error:
                print(f"{name}: {error}", file=sys.stderr)
                passed = False
                continue
            for line in result.lines():
                print(line)
            for line in result.failure_lines():
                print(line, file=sys.stderr)
            passed = passed and result.passed
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lepsizer.rules", description="Check the project's own layout rules.")
    commands = parser.add_subparsers(dest="rule", required=True)
    for name, function in [*RULES.items(), ("all", None)]:
        command = commands.add_parser(name, help="every rule" if function is None else function.__doc__.splitlines()[0])
        command.add_argument("gds", nargs="+")
        command.add_argument("--cell", help="the cell to check, by default the file's only top cell")
    args = parser.parse_args(argv)
    names = list(RULES) if args.rule == "all" else [args.rule]
    return 0 if run(names, args.gds, args.cell) else 1


if __name__ == "__main__":
    sys.exit(main())
